# Calibration of the MSB units
#
#   reference        = sum(binary) + extra LSB + half-step cell          (all on DMPB)
#   V(SB) - V(SA)    = R (1 + d/2) I_A - R (1 - d/2) I_B                 d: load mismatch
#   decision         = V(SB) - V(SA) - offset + noise > 0                high when load A carries more
#   pass A: unit on load A, reference on load B; pass B exchanges them
import numpy as np

from model.search import PRESET, calibrate

TRIM_CODES = 16


class SenseComparator:
    """The StrongARM and its two sense loads, in currents."""

    def __init__(self, load_ohm, load_mismatch, offset_v, noise_v, rng=None):
        if not load_ohm > 0:
            raise ValueError(f"sense load must be positive, got {load_ohm}")
        if noise_v < 0:
            raise ValueError("noise must not be negative")
        if noise_v > 0 and rng is None:
            raise ValueError("a noisy comparator needs a random generator")
        self.load_a = load_ohm * (1 + load_mismatch / 2)
        self.load_b = load_ohm * (1 - load_mismatch / 2)
        self.offset_v = offset_v
        self.noise_v = noise_v
        self.rng = rng

    def input_v(self, current_a, current_b):
        return self.load_a * current_a - self.load_b * current_b

    def decide(self, current_a, current_b):
        noise = self.rng.normal(0.0, self.noise_v) if self.noise_v > 0 else 0.0
        return self.input_v(current_a, current_b) - self.offset_v + noise > 0


def unit_decision(unit_by_code, reference, comparator):
    """decision(code, swap) of search.py for one unit: the cross switch puts the unit on load A in pass A
    and on load B in pass B."""
    unit_by_code = np.asarray(unit_by_code, dtype=float)
    if unit_by_code.shape != (TRIM_CODES,):
        raise ValueError(f"a unit needs its current at all {TRIM_CODES} trim codes")

    def decision(code, swap):
        unit = unit_by_code[code]
        if swap:
            return comparator.decide(reference, unit)
        return comparator.decide(unit, reference)
    return decision


def calibrate_units(units_by_code, reference, comparator):
    """Stored trim code of every unit, with both pass codes."""
    results = [calibrate(unit_decision(unit, reference, comparator)) for unit in units_by_code]
    return [stored for stored, _, _ in results], results


def unit_currents(units_by_code, trims):
    return np.array([unit[trim] for unit, trim in zip(units_by_code, trims)])


def preset_trims(count):
    return [PRESET] * count
