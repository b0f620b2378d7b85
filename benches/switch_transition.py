#!/usr/bin/env python3
# Switch transitions of all fourteen segments
#
#   t_edge     = time at which the segment's T input crosses VDDA/2
#   settled(t) = |v_rise(t) - VDDA(t)| <= 50 mV and |v_fall(t) - VLOW(t)| <= 50 mV
#   transition = first instant after which settled(t) holds to the end of the edge's window, less t_edge
#   crossing   = v_rise = v_fall, the first meeting of the two gates after t_edge
#   margin     = crossing - off level, where the off level is the gate voltage at which a copy of the
#                segment's switch, source at the settled common node, passes 1% of the segment's current
# The rising gate is GO when T rises and GD when T falls. Each edge's window ends at the next edge of T.
import os
import pathlib
import sys

import numpy as np

BAND_V = 0.05
SEGMENTS = [(f"unit{k}", f"tm{k}", f"xdrv.xunit{k}", f"offm{k}") for k in range(7)]
SEGMENTS += [(f"bit{k}", f"tb{k}", f"xdrv.xbit{k}", f"offb{k}") for k in range(7)]


class WaveError(ValueError):
    pass


def read_wave(path):
    """Columns of an ngspice wrdata file written with wr_vecnames and wr_singlescale."""
    path = pathlib.Path(path)
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise WaveError(f"{path.name} holds no data")
    names = [name.lower() for name in lines[0]]
    rows = []
    for number, fields in enumerate(lines[1:], 2):
        if len(fields) != len(names):
            raise WaveError(f"{path.name}:{number}: {len(fields)} fields, expected {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise WaveError(f"{path.name}:{number}: a field is not a number") from None
    data = np.array(rows)
    if not np.all(np.diff(data[:, 0]) > 0):
        raise WaveError(f"{path.name}: time does not increase")
    return {name: data[:, index] for index, name in enumerate(names)}


def column(wave, node):
    """A node's column. signoff writes an extracted block's inner node xdrv.x1.n as xdrv.x1_n."""
    instance, _, inner = node.partition(".")
    for name in (f"v({node})", f"v({instance}.{inner.replace('.', '_')})"):
        if name in wave:
            return wave[name]
    raise WaveError(f"no column v({node}) in the waveform file")


def crossings(time, signal, level):
    """Interpolated times at which signal passes level, each with +1 for rising and -1 for falling."""
    above = signal > level
    found = []
    for index in np.nonzero(above[1:] != above[:-1])[0]:
        fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
        when = time[index] + fraction * (time[index + 1] - time[index])
        found.append((when, 1 if above[index + 1] else -1))
    return found


def edges(time, t_input, vdda):
    """The one rising and the one falling edge of a T input, at half the supply."""
    found = crossings(time, t_input - 0.5 * vdda, 0.0)
    rising = [when for when, sense in found if sense > 0]
    falling = [when for when, sense in found if sense < 0]
    if len(rising) != 1 or len(falling) != 1:
        raise WaveError(f"expected one rising and one falling T edge, found {len(rising)} and {len(falling)}")
    return rising[0], falling[0]


def transition(time, rise, fall, vdda, vlow, start, stop):
    """Time from start until both gates stay within the band of VDDA and VLOW up to stop."""
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 3:
        raise WaveError("the edge's window holds too few samples")
    error = np.maximum(np.abs(rise - vdda), np.abs(fall - vlow)) - BAND_V
    window = np.nonzero(inside)[0]
    if error[window[-1]] > 0:
        raise WaveError(f"the gates are not settled at the end of the window ({stop * 1e9:.1f} ns)")
    outside = window[error[window] > 0]
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    fraction = error[last] / (error[last] - error[last + 1])
    return time[last] + fraction * (time[last + 1] - time[last]) - start


def crossing(time, rise, fall, start, stop):
    """Voltage and time of the first meeting of the rising and the falling gate after start."""
    inside = (time >= start) & (time <= stop)
    index = np.nonzero(inside)[0]
    difference = rise[index] - fall[index]
    if difference[0] >= 0:
        raise WaveError("the rising gate is not below the falling gate at the edge")
    turns = np.nonzero(difference >= 0)[0]
    if len(turns) == 0:
        raise WaveError("the gates never cross")
    after = index[turns[0]]
    before = after - 1
    span = (rise[after] - fall[after]) - (rise[before] - fall[before])
    fraction = (fall[before] - rise[before]) / span
    when = time[before] + fraction * (time[after] - time[before])
    level = rise[before] + fraction * (rise[after] - rise[before])
    return level, when


def measure(wave):
    time = wave["time"]
    vdda = column(wave, "vdda")
    vlow = column(wave, "vlow")
    results = []
    for name, t_node, driver, off_node in SEGMENTS:
        go = column(wave, f"{driver}.go")
        gd = column(wave, f"{driver}.gd")
        off_level = column(wave, off_node)[0]
        rise_edge, fall_edge = edges(time, column(wave, t_node), vdda)
        if fall_edge < rise_edge:
            raise WaveError(f"{name}: T falls before it rises")
        for direction, start, stop, rise, fall in (
            ("rising", rise_edge, fall_edge, go, gd),
            ("falling", fall_edge, time[-1], gd, go),
        ):
            settle = transition(time, rise, fall, vdda, vlow, start, stop)
            level, _ = crossing(time, rise, fall, start, stop)
            results.append((name, direction, settle, level, level - off_level))
    return results


def main(argv):
    if len(argv) > 1:
        path = pathlib.Path(argv[1])
    else:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            print("switch_transition: no file given and SIGNOFF_DIR is unset", file=sys.stderr)
            return 1
        path = pathlib.Path(folder) / "switch_transition_wave.txt"
    try:
        wave = read_wave(path)
        results = measure(wave)
    except (OSError, WaveError) as error:
        print(f"switch_transition: {error}", file=sys.stderr)
        return 1
    vlow = column(wave, "vlow")
    print(f"switch_transition: VLOW at {vlow[0]:.3f} V, rises by up to {(vlow.max() - vlow[0]) * 1e3:.0f} mV")

    # print each segment and edge
    for name, direction, settle, level, margin in results:
        print(f"switch_transition: {name:5s} T {direction:7s} settled {settle * 1e9:6.3f} ns, "
              f"gates cross at {level:.3f} V, {margin * 1e3:+.0f} mV over the off level")

    slowest = max(results, key=lambda row: row[2])
    lowest = min(results, key=lambda row: row[3])
    tightest = min(results, key=lambda row: row[4])
    print(f"switch_transition: slowest {slowest[0]} T {slowest[1]}, lowest crossing {lowest[0]} T {lowest[1]}, "
          f"least margin {tightest[0]} T {tightest[1]}")
    print(f"transition_ns = {slowest[2] * 1e9:.4f}")
    print(f"crossing_min_v = {lowest[3]:.4f}")
    print(f"crossing_margin_v = {tightest[4]:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
