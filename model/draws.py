# Mismatch draws
#
#   unit(code) = main (1 + e / sqrt(126)) + sum(bit_g(code) * group_g (1 + e_g / sqrt(area_g))) + rest(code)
#   binary_j   = binary_j (1 + e_j / sqrt(2^j)),   e ~ N(0, sigma_cell)
# A stack of n cells in series acts as one cell n times as long, so it has the area of n cells.
import dataclasses
import hashlib

import numpy as np

from model import calibration, dynamics, sequencer, sine_sfdr, spectrum, transfer

DRAWS = 1000
UNIT_CELLS = 126
TRIM_GROUP_AREA = (4, 2, 1, 2)
BINARY_CELLS = tuple(1 << bit for bit in range(transfer.BITS))
EXTRA_CELLS = 1
HALF_STEP_AREA = 8
KEEPALIVE_AREA = 4
# The sequencer's records through the model are shorter than the 2^18 samples that hold the codes alone,
# because the DAC's own spurs stand well above the table's.
SEQUENCER_SAMPLES = 1 << 14
SEQUENCER_CYCLES = 40
SEQUENCER_POINTS = 1 << 24


@dataclasses.dataclass
class Parameters:
    unit_codes: np.ndarray          # A, 7 units x 16 trim codes
    binaries: np.ndarray            # A, bits 0 to 6
    extra_lsb: float                # A
    half_step: float                # A
    keepalive: float                # A
    r_out: float                    # ohm, at full scale
    v_ref: float                    # V, output voltage of the full-scale measurement
    step_charge: dynamics.StepCharge
    cell_sigma: float               # relative
    load_ohm: float
    load_mismatch_sigma: float      # relative
    offset_sigma_v: float
    noise_v: float
    load_mismatch_mean: float = 0.0
    offset_mean_v: float = 0.0

    def check(self):
        self.unit_codes = np.asarray(self.unit_codes, dtype=float)
        self.binaries = np.asarray(self.binaries, dtype=float)
        if self.unit_codes.shape != (transfer.UNITS, calibration.TRIM_CODES):
            raise ValueError(f"unit_codes must be {transfer.UNITS} x {calibration.TRIM_CODES}, "
                             f"got {self.unit_codes.shape}")
        if self.binaries.shape != (transfer.BITS,):
            raise ValueError(f"binaries must hold {transfer.BITS} currents")
        for name in ("r_out", "load_ohm"):
            if not getattr(self, name) > 0:
                raise ValueError(f"{name} must be positive, got {getattr(self, name)}")
        for name in ("cell_sigma", "load_mismatch_sigma", "offset_sigma_v", "noise_v"):
            if not getattr(self, name) >= 0:
                raise ValueError(f"{name} must not be negative, got {getattr(self, name)}")
        if not np.all(self.unit_codes > 0) or not np.all(self.binaries > 0):
            raise ValueError("every segment must carry current")
        return self


def generator(corner, seed):
    digest = hashlib.sha256(f"{corner}:{seed}".encode()).digest()
    return np.random.default_rng(int.from_bytes(digest[:8], "little"))


def split_trim(unit_codes):
    """Main part at code 0, the four trim groups, and what the groups do not add up to."""
    main = unit_codes[:, 0]
    groups = np.stack([unit_codes[:, 1 << bit] - main for bit in range(4)], axis=-1)
    bits = (np.arange(calibration.TRIM_CODES)[:, None] >> np.arange(4)) & 1
    rest = unit_codes - main[:, None] - groups @ bits.T
    return main, groups, bits, rest


def draw_segments(params, rng, count):
    """count mismatch draws of every segment: units by code, binaries, extra LSB, half-step, keep-alive."""
    sigma = params.cell_sigma
    main, groups, bits, rest = split_trim(params.unit_codes)
    main_draw = main * (1 + sigma / np.sqrt(UNIT_CELLS) * rng.standard_normal((count, transfer.UNITS)))
    group_sigma = sigma / np.sqrt(np.array(TRIM_GROUP_AREA))
    group_draw = groups * (1 + group_sigma * rng.standard_normal((count, transfer.UNITS, 4)))
    units = main_draw[..., None] + group_draw @ bits.T + rest
    binary_sigma = sigma / np.sqrt(np.array(BINARY_CELLS))
    binaries = params.binaries * (1 + binary_sigma * rng.standard_normal((count, transfer.BITS)))
    extra = params.extra_lsb * (1 + sigma / np.sqrt(EXTRA_CELLS) * rng.standard_normal(count))
    half = params.half_step * (1 + sigma / np.sqrt(HALF_STEP_AREA) * rng.standard_normal(count))
    keep = params.keepalive * (1 + sigma / np.sqrt(KEEPALIVE_AREA) * rng.standard_normal(count))
    return units, binaries, extra, half, keep


def curve(params, units_by_code, trims, binaries, keepalive):
    units = calibration.unit_currents(units_by_code, trims)
    sums = transfer.static_sum(units, binaries, keepalive)
    return transfer.with_output_resistance(sums, params.r_out, params.v_ref)


def record_averages(currents, step_charge, record):
    """Mean load current of each sample of a record, for every curve on the first axes."""
    _, load = dynamics.averages(currents, record.codes(), step_charge, transfer.LOAD_TAU_S, 1 / spectrum.SAMPLE_RATE)
    return load


def record_sfdr(currents, step_charge):
    """{record name: SFDR of the sample averages} for every curve on the first axes."""
    return {record.name: spectrum.sfdr_of_records(record_averages(currents, step_charge, record), record.cycles)
            for record in spectrum.RECORDS}


@dataclasses.dataclass
class Result:
    dnl: np.ndarray
    inl: np.ndarray
    dnl_untrimmed: np.ndarray
    inl_untrimmed: np.ndarray
    sfdr_db: dict                   # record name: SFDR of each draw
    trims: np.ndarray
    trimmed: np.ndarray             # A, calibrated current of every code of each draw


def run(params, rng, count=DRAWS):
    params.check()
    units, binaries, extra, half, keep = draw_segments(params, rng, count)
    loads = params.load_mismatch_mean + params.load_mismatch_sigma * rng.standard_normal(count)
    offsets = params.offset_mean_v + params.offset_sigma_v * rng.standard_normal(count)
    preset = calibration.preset_trims(transfer.UNITS)

    trims = np.zeros((count, transfer.UNITS), dtype=int)
    trimmed = np.zeros((count, transfer.CODES))
    untrimmed = np.zeros((count, transfer.CODES))
    for draw in range(count):
        comparator = calibration.SenseComparator(params.load_ohm, loads[draw], offsets[draw], params.noise_v, rng)
        reference = binaries[draw].sum() + extra[draw] + half[draw]
        stored, _ = calibration.calibrate_units(units[draw], reference, comparator)
        trims[draw] = stored
        trimmed[draw] = curve(params, units[draw], stored, binaries[draw], keep[draw])
        untrimmed[draw] = curve(params, units[draw], preset, binaries[draw], keep[draw])

    dnl, inl = transfer.linearity(trimmed)
    dnl_u, inl_u = transfer.linearity(untrimmed)
    return Result(transfer.worst(dnl), transfer.worst(inl), transfer.worst(dnl_u), transfer.worst(inl_u),
                  record_sfdr(trimmed, params.step_charge), trims, trimmed)


def sequencer_plan(khz, draws):
    """Samples and draws of the sequencer's record at a frequency: at least SEQUENCER_CYCLES periods, and no more
    than SEQUENCER_POINTS samples over all the draws it takes."""
    samples = SEQUENCER_SAMPLES
    while samples * khz * 1e3 / spectrum.SAMPLE_RATE < SEQUENCER_CYCLES:
        samples *= 2
    return samples, min(draws, max(1, SEQUENCER_POINTS // samples))


def sequencer_sfdr(currents, step_charge, frequencies_khz=sine_sfdr.FREQUENCIES_KHZ):
    """{kHz: SFDR of each curve taken} of the sequencer's full-scale codes through the DAC, from the load averages.

    The records start at phase zero and are not coherent, so each is measured as model/sine_sfdr.py measures the
    codes, with its window. The slow sines need long records, so they take the first draws only.
    """
    currents = np.atleast_2d(currents)
    figures = {}
    for khz in frequencies_khz:
        samples, count = sequencer_plan(khz, currents.shape[0])
        codes = sequencer.record(sequencer.frequency_word(khz * 1e3), 0, samples)
        _, load = dynamics.averages(currents[:count], codes, step_charge, transfer.LOAD_TAU_S,
                                    1 / spectrum.SAMPLE_RATE, periodic=False)
        figures[khz] = np.array([sine_sfdr.sfdr(record) for record in load])
    return figures
