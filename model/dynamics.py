# Step charge of the output path
#
#   Q(a -> b) = -(H_rise(b) - H_rise(a))          rising step, code a < b
#             = -(H_fall(b) - H_fall(a))          falling step, code a > b
#   pin(k)    = I(c_k) + Q(c_{k-1} -> c_k) / T
#   load(k)   = pin(k) - (tau_load / T) (I(c_k) - I(c_{k-1}))
#
# pin(k) and load(k) are the mean IOUT and load currents over sample k of period T. H_rise and H_fall are
# charges, piecewise linear in the code between the knots, with H(0) = 0. A segment of w codes that
# switches on at code c so takes about H_rise'(c) w from IOUT, and gives back H_fall'(c) w when it switches
# off: the output cascode's source node moves with its gate-source voltage, whose slope against the
# current is steepest near code 0, and the falling step recovers more slowly than the rising one. The
# charge holds the switch gates' feed-through and the drain_hold loops' response too, and whatever of the
# falling-step tail lands in the sample of the step.
import dataclasses

import numpy as np

KNOTS = (0, 1, 2, 4, 8, 16, 32, 64, 128, 256, 384, 512, 640, 768, 896, 1023)


def hats(codes, knots=KNOTS):
    """Weights of the knots (columns) that interpolate linearly at each code (rows)."""
    codes = np.asarray(codes, dtype=float)
    knots = np.asarray(knots, dtype=float)
    if np.any(codes < knots[0]) or np.any(codes > knots[-1]):
        raise ValueError(f"a code lies outside {knots[0]:g} to {knots[-1]:g}")
    identity = np.eye(knots.size)
    return np.stack([np.interp(codes, knots, identity[index]) for index in range(knots.size)], axis=-1)


def steps(codes, periodic):
    """Previous and present code of every sample; the first sample follows the last one if periodic."""
    codes = np.asarray(codes)
    if codes.ndim != 1 or codes.size < 2:
        raise ValueError("a code sequence needs at least two samples")
    previous = np.roll(codes, 1) if periodic else np.concatenate([codes[:1], codes[:-1]])
    return previous, codes


def design(previous, present, knots=KNOTS):
    """Columns of H_rise and H_fall at the knots after the first, one row a sample."""
    previous, present = np.asarray(previous), np.asarray(present)
    change = hats(present, knots)[:, 1:] - hats(previous, knots)[:, 1:]
    rising = (present > previous)[:, None]
    falling = (present < previous)[:, None]
    return -np.hstack([change * rising, change * falling])


@dataclasses.dataclass(frozen=True)
class StepCharge:
    rise: np.ndarray               # C, H_rise at the knots
    fall: np.ndarray               # C, H_fall at the knots
    knots: tuple = KNOTS

    def charge(self, previous, present):
        """Q of each step in coulombs."""
        return design(previous, present, self.knots) @ np.concatenate([self.rise[1:], self.fall[1:]])


def fit(codes, charges, knots=KNOTS):
    """H_rise and H_fall by least squares from the charge measured in each sample of a code sequence.

    charges(k) = (pin(k) - I(c_k)) T for the steps of the sequence. A sample that repeats its code is left out,
    because the model gives it no charge. Every knot must sit inside a rising and a falling step, or the
    sequence cannot fix it and the fit fails.
    """
    codes, charges = np.asarray(codes), np.asarray(charges, dtype=float)
    if codes.shape != charges.shape:
        raise ValueError(f"{charges.size} charges for {codes.size} codes")
    if not np.all(np.isfinite(charges)):
        raise ValueError("a charge is not finite")
    previous, present = steps(codes, periodic=False)
    moved = present != previous
    matrix = design(previous[moved], present[moved], knots)
    solution, _, rank, _ = np.linalg.lstsq(matrix, charges[moved], rcond=None)
    if rank < matrix.shape[1]:
        raise ValueError(f"the sequence fixes {rank} of the {matrix.shape[1]} knot charges; every knot needs a "
                         "rising and a falling step across it")
    residue = charges[moved] - matrix @ solution
    count = len(knots) - 1
    rise = np.concatenate([[0.0], solution[:count]])
    fall = np.concatenate([[0.0], solution[count:]])
    return StepCharge(rise, fall, tuple(knots)), residue


def averages(currents, codes, step_charge, tau_load_s, period_s, periodic=True):
    """Mean pin and load current of each sample of a code sequence.

    currents holds the settled current of every code on its last axis, so a stack of mismatch draws works at
    once. period_s is one period or one a sample. A periodic sequence takes its first step from its last code.
    """
    currents = np.asarray(currents, dtype=float)
    period_s = np.asarray(period_s, dtype=float)
    previous, present = steps(codes, periodic)
    if np.any(present >= currents.shape[-1]) or np.any(present < 0):
        raise ValueError("a code has no current")
    if not np.all(period_s > 0) or not tau_load_s >= 0:
        raise ValueError("the period must be positive and the load time constant must not be negative")
    settled = currents[..., present]
    pin = settled + step_charge.charge(previous, present) / period_s
    load = pin - tau_load_s / period_s * (settled - currents[..., previous])
    return pin, load
