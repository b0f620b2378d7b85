# Spectra of coherent sine records
#
#   code(k)  = round(511.5 + 511.5 sin(2 pi m k / N)),   m whole periods in N samples at 10 MS/s
#   SFDR     = 20 log10(|X(m)| / max |X(j)|),   j = 1 .. N/2 - 1, j != m
#   avg(k)   = a code(k) + b code(k-1) + c + r(k)           two-tap fit, r the residue
import dataclasses

import numpy as np

SAMPLE_RATE = 10e6
SAMPLES = 200
FULL_SCALE_CODE = 1023
HARMONICS = range(2, 8)


@dataclasses.dataclass(frozen=True)
class Record:
    name: str
    samples: int
    cycles: int

    @property
    def frequency_hz(self):
        return SAMPLE_RATE * self.cycles / self.samples

    def codes(self):
        return sine_codes(self.samples, cycles=self.cycles)


# the records of make sine: 50 kHz, 234.4 kHz and 1.016 MHz
RECORDS = (Record("sine", 200, 1), Record("sine_234k", 128, 3), Record("sine_1m", 128, 13))


def sine_codes(samples=SAMPLES, full_scale=FULL_SCALE_CODE, cycles=1):
    """Whole periods of a full-scale sine, so the record is coherent and every tone falls on a bin."""
    phase = 2 * np.pi * cycles * np.arange(samples) / samples
    middle = full_scale / 2
    return np.rint(middle + middle * np.sin(phase)).astype(int)


def sfdr_of_records(records, fundamental_bin):
    """SFDR in dBc of each record on the last axis, as sfdr() takes it."""
    records = np.asarray(records, dtype=float)
    bins = spur_bins(records.shape[-1], fundamental_bin)
    magnitude = np.abs(np.fft.rfft(records, axis=-1))
    fundamental = magnitude[..., fundamental_bin]
    if np.any(fundamental <= 0):
        raise ValueError("the fundamental is empty")
    return 20 * np.log10(fundamental / np.maximum(magnitude[..., bins].max(axis=-1), 1e-300))


def spur_bins(samples, fundamental_bin):
    """Bins 1 to samples/2 - 1 without the fundamental. DC and the bin at half the sample rate are left out."""
    if not 0 < fundamental_bin < samples // 2:
        raise ValueError(f"bin {fundamental_bin} is not a tone of a {samples}-sample record")
    return [index for index in range(1, samples // 2) if index != fundamental_bin]


def harmonic_bin(harmonic, fundamental_bin, samples):
    """Bin that harmonic h of a tone in bin m falls in, folded about half the sample rate: h m mod N, or N less it."""
    folded = harmonic * fundamental_bin % samples
    return min(folded, samples - folded)


def harmonic_at(index, fundamental_bin, samples):
    """Lowest harmonic from 2 that falls in a bin, or None."""
    return next((harmonic for harmonic in range(2, samples + 1)
                 if harmonic_bin(harmonic, fundamental_bin, samples) == index), None)


def sfdr(record, fundamental_bin=1, samples=SAMPLES):
    """SFDR in dBc of a coherent record, and the bin of its largest spur.

        SFDR = 20 log10(|X(m)| / max |X(k)|),   k = 1 .. N/2 - 1, k != m
    """
    record = np.asarray(record, dtype=float)
    if record.ndim != 1 or record.size != samples:
        raise ValueError(f"the record holds {record.size} samples, not {samples}")
    bins = spur_bins(samples, fundamental_bin)
    magnitude = np.abs(np.fft.rfft(record))
    spurs = magnitude[bins]
    worst = int(np.argmax(spurs))
    if not magnitude[fundamental_bin] > 0 or not magnitude[fundamental_bin] > spurs[worst]:
        raise ValueError("the fundamental is not the largest tone of the record")
    return 20 * np.log10(magnitude[fundamental_bin] / spurs[worst]), bins[worst]


@dataclasses.dataclass(frozen=True)
class Residue:
    current_tap: float
    previous_tap: float
    offset: float
    lsb: float
    error: np.ndarray
    rms_lsb: float
    levels_dbc: dict
    harmonic: int
    dbc: float


def residue(average, codes, fundamental_bin):
    """Period averages less their best two-tap linear response to the codes, over a periodic record.

        avg(k) = a code(k) + b code(k-1) + c + r(k),   code(-1) = code(N-1), a, b, c by least squares
        LSB    = a + b
        rms    = sqrt(mean r(k)^2) / LSB
        dBc    = max over h = 2 .. 7 of 20 log10(|R(h m)| / |AVG(m)|),   bins folded about N/2

    A delay and a pole that settle within a sample are linear in the codes and leave r at zero, so r holds
    what depends nonlinearly on the code or on the step.
    """
    average, codes = np.asarray(average, dtype=float), np.asarray(codes, dtype=float)
    if average.ndim != 1 or average.shape != codes.shape:
        raise ValueError(f"{average.size} values for {codes.size} codes")
    if not np.all(np.isfinite(average)):
        raise ValueError("the record holds a value that is not finite")
    samples = average.size
    if not 0 < fundamental_bin < samples // 2:
        raise ValueError(f"bin {fundamental_bin} is not a tone of a {samples}-sample record")
    bins = {harmonic: harmonic_bin(harmonic, fundamental_bin, samples) for harmonic in HARMONICS}
    for harmonic, index in bins.items():
        if index in (0, fundamental_bin, samples // 2):
            raise ValueError(f"harmonic {harmonic} of bin {fundamental_bin} falls in bin {index} of a {samples}-sample "
                             "record, so the record cannot show it")

    # fit the two taps and the offset
    design = np.column_stack([codes, np.roll(codes, 1), np.ones(samples)])
    taps, _, rank, _ = np.linalg.lstsq(design, average, rcond=None)
    if rank < 3:
        raise ValueError("the codes do not fix two taps and an offset")
    current_tap, previous_tap, offset = (float(tap) for tap in taps)
    lsb = current_tap + previous_tap
    if not lsb > 0:
        raise ValueError(f"the current does not rise with the code (a + b = {lsb:.4g}), so the codes do not "
                         "belong to this record or run in the other order")

    # check the alignment
    # Two taps fit any phase of a sine, so a record a sample early or late still fits, but only with the
    # previous code weighing about as much as the whole step. A settled response leaves it a small part.
    if not abs(previous_tap) < lsb / 2:
        raise ValueError(f"the previous code weighs {previous_tap / lsb:.3g} of the step (a = {current_tap:.4g}, "
                         f"b = {previous_tap:.4g}), so the record is misaligned with its codes")
    error = average - design @ taps

    # harmonics of the residue against the averages' fundamental
    fundamental = np.abs(np.fft.rfft(average))[fundamental_bin]
    magnitude = np.abs(np.fft.rfft(error))
    levels = {harmonic: 20 * np.log10(max(magnitude[index], 1e-300) / fundamental) for harmonic, index in bins.items()}
    worst = max(levels, key=levels.get)
    return Residue(current_tap, previous_tap, offset, lsb, error, float(np.sqrt(np.mean(error ** 2)) / lsb),
                   levels, worst, levels[worst])
