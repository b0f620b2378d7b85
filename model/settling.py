# Step response of the output
#
#   tau      = (t(0.1 %) - t(10 %)) / ln(100)      last times the error leaves each band after a rising step
#   tail(t)  = (V(t_fall + t) - V_zero) + (V(t_rise + t) - V_full)
# The output pole gives the same error after either step with opposite signs, so the sum keeps only what
# the falling step adds, the recharge of OUTS through the output cascode.
import math

import numpy as np


def read_waveform(path, columns=2):
    """ngspice wrdata output: a time column before every vector. Returns time and the vectors."""
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            words = line.split()
            if not words:
                continue
            if len(words) != 2 * columns:
                raise ValueError(f"{path}:{number}: expected {2 * columns} columns, got {len(words)}")
            try:
                rows.append([float(word) for word in words])
            except ValueError:
                raise ValueError(f"{path}:{number}: not a number in {line.strip()!r}") from None
    if len(rows) < 10:
        raise ValueError(f"{path}: {len(rows)} time points are too few for a step response")
    data = np.array(rows)
    time = data[:, 0]
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: a value is not finite")
    if np.any(data[:, 2::2] != time[:, None]):
        raise ValueError(f"{path}: the time columns differ")
    if np.any(np.diff(time) <= 0):
        raise ValueError(f"{path}: time does not rise")
    return time, [data[:, 2 * index + 1] for index in range(columns)]


def last_exit(time, error, band):
    """Last time |error| is above band, interpolated to the crossing."""
    outside = np.flatnonzero(np.abs(error) > band)
    if outside.size == 0:
        raise ValueError("the error never leaves the band")
    last = outside[-1]
    if last + 1 >= time.size:
        raise ValueError("the error is still outside the band at the end of the window")
    a, b = abs(error[last]), abs(error[last + 1])
    return time[last] + (time[last + 1] - time[last]) * (a - band) / (a - b)


def time_constant(time, value, step_s, end_s, final):
    """Time constant of a step applied at step_s, from the window up to end_s."""
    before = value[time <= step_s]
    if before.size == 0:
        raise ValueError("no point before the step")
    window = (time >= step_s) & (time <= end_s)
    t, error = time[window], value[window] - final
    size = before[-1] - final
    if size == 0:
        raise ValueError("the step has no size")
    t10 = last_exit(t, error, 0.1 * abs(size))
    t001 = last_exit(t, error, 0.001 * abs(size))
    if not t001 > t10:
        raise ValueError("the error band crossings are out of order")
    return (t001 - t10) / math.log(100)


def tail(time, signal, rise_s, fall_s, low, high, delays_s):
    """What the falling step leaves beyond the mirror image of the rising one, at each delay. low and high
    are the settled values before the rising and after it."""
    delays_s = np.asarray(delays_s, dtype=float)
    if not rise_s < fall_s:
        raise ValueError("the rising step must come first")
    if fall_s + delays_s[-1] > time[-1] or rise_s + delays_s[-1] > fall_s:
        raise ValueError("the record does not hold the last tail point after both steps")
    falling = np.interp(fall_s + delays_s, time, signal) - low
    rising = np.interp(rise_s + delays_s, time, signal) - high
    return falling + rising
