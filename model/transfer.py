# Transfer curve and linearity
#
#   m        = code >> 7                                 MSB units on (thermometer)
#   S(code)  = I_keep + sum(unit[k], k < m) + sum(bit_j(code) * binary[j])
#   I(code)  = S(code) * (1 + (V(code) - V_ref) / (I_fs * R_out)),   V(code) = V_return - R_load * I(code)
#   step     = (I(1023) - I(0)) / 1023
#   DNL(c)   = (I(c) - I(c - 1)) / step - 1,   INL(c) = (I(c) - I(0) - c * step) / step
import numpy as np

CODES = 1024
UNITS = 7
BITS = 7
UNIT_CODE = 1 << BITS
LOAD_OHM = 1e3
LOAD_F = 5e-12
LOAD_TAU_S = LOAD_OHM * LOAD_F
RETURN_V = 2.0

CODE = np.arange(CODES)
UNITS_ON = CODE >> BITS
BIT_ON = (CODE[:, None] >> np.arange(BITS)) & 1


def static_sum(units, binaries, keepalive):
    """Sum of the segments steered to the output at every code, in amperes."""
    units = np.asarray(units, dtype=float)
    binaries = np.asarray(binaries, dtype=float)
    if units.shape[-1] != UNITS or binaries.shape[-1] != BITS:
        raise ValueError(f"expected {UNITS} units and {BITS} binary sources, got {units.shape[-1]} and "
                         f"{binaries.shape[-1]}")
    unit_sums = np.concatenate([np.zeros(units.shape[:-1] + (1,)), np.cumsum(units, axis=-1)], axis=-1)
    msb = np.take(unit_sums, UNITS_ON, axis=-1)
    lsb = binaries @ BIT_ON.T
    return np.asarray(keepalive, dtype=float)[..., None] + msb + lsb


def with_output_resistance(sums, r_out, v_ref, load_ohm=LOAD_OHM, return_v=RETURN_V):
    """Current into the load at every code, the output conductance scaled with the current."""
    sums = np.asarray(sums, dtype=float)
    if not r_out > 0:
        raise ValueError(f"output resistance must be positive, got {r_out}")
    full_scale = sums[..., -1:]
    gain = 1.0 / (full_scale * r_out)

    # solve I = S * (1 + (return - R * I - V_ref) * gain) for I
    return sums * (1 + (return_v - v_ref) * gain) / (1 + sums * load_ohm * gain)


def linearity(currents):
    """DNL and INL against the endpoint line, in average steps. Works on the last axis."""
    currents = np.asarray(currents, dtype=float)
    if currents.shape[-1] < 2:
        raise ValueError("a transfer curve needs at least two codes")
    if not np.all(np.isfinite(currents)):
        raise ValueError("the transfer curve holds a value that is not finite")
    codes = np.arange(currents.shape[-1])
    step = (currents[..., -1:] - currents[..., :1]) / (currents.shape[-1] - 1)
    if np.any(step == 0):
        raise ValueError("the end codes carry the same current")
    dnl = np.diff(currents, axis=-1) / step - 1
    inl = (currents - currents[..., :1] - codes * step) / step
    return dnl, inl


def worst(values):
    """Largest magnitude on the last axis."""
    return np.max(np.abs(values), axis=-1)
