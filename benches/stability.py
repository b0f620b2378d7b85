#!/usr/bin/env python3
# Loop margins by double injection
#
#   Tv = -v(driven node) / v(amplifier input)          series voltage injected
#   Ti = i(into driven node) / i(into amplifier input)  shunt current injected
#   T  = (Tv Ti - 1) / (Tv + Ti + 2)
#   phase margin = 180 deg + arg T where |T| falls through 1, worst crossing
#   gain margin  = -20 log10 |T| where arg T passes -180 deg, worst crossing
import math
import os
import sys

import numpy as np

# must match the lists of benches/stability.sp
CODES = (0, 1, 2, 3, 7, 15, 31, 512, 1023)
DUMP_CODES = (0, 512, 1023)
SIDES = ("outs", "dmpm", "dmpb")
LOOP_NAMES = {"outs": "output", "dmpm": "MSB dump", "dmpb": "binary dump"}


def read_loop(path):
    rows = []
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if not lines:
        raise ValueError(f"{path}: empty")
    header, body = lines[0], lines[1:]
    if header != ["frequency", "tv", "tv", "ti", "ti"]:
        raise ValueError(f"{path}: unexpected header {' '.join(header)!r}")
    for number, fields in enumerate(body, 2):
        if len(fields) != 5:
            raise ValueError(f"{path}:{number}: expected 5 columns, got {len(fields)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise ValueError(f"{path}:{number}: not a number in {' '.join(fields)!r}") from None
    if len(rows) < 10:
        raise ValueError(f"{path}: only {len(rows)} frequencies")
    data = np.array(rows)
    frequency = data[:, 0]
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise ValueError(f"{path}: frequencies do not rise")
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: a value is not finite")
    tv = data[:, 1] + 1j * data[:, 2]
    ti = data[:, 3] + 1j * data[:, 4]
    return frequency, tv, ti


def combine(tv, ti):
    return (tv * ti - 1) / (tv + ti + 2)


def unwrapped_phase_deg(loop):
    phase = np.unwrap(np.angle(loop))
    # the lowest frequency sets the branch, within (-180, 180] degrees
    phase -= 2 * math.pi * math.floor((phase[0] + math.pi) / (2 * math.pi))
    return np.degrees(phase)


def crossings(x, values, level, falling_only):
    # each crossing of level, with the fraction of the interval at which it lies
    found = []
    for index in range(len(values) - 1):
        low, high = values[index], values[index + 1]
        falls = low >= level > high
        rises = low < level <= high
        if falls or (rises and not falling_only):
            found.append((index, (level - low) / (high - low)))
    return found


def interpolate(x, index, fraction):
    return x[index] + fraction * (x[index + 1] - x[index])


def margins(frequency, loop):
    log_f = np.log10(frequency)
    magnitude_db = 20 * np.log10(np.abs(loop))
    phase = unwrapped_phase_deg(loop)
    unity = crossings(log_f, magnitude_db, 0.0, falling_only=True)
    if not unity:
        where = "above" if magnitude_db[-1] >= 0 else "below"
        raise ValueError(f"the loop gain stays {where} unity over the whole sweep")
    phase_margin, f_unity = min(
        (180 + interpolate(phase, index, fraction), 10 ** interpolate(log_f, index, fraction))
        for index, fraction in unity)
    gain_margin = None
    for index, fraction in crossings(log_f, phase, -180.0, falling_only=False):
        margin = -interpolate(magnitude_db, index, fraction)
        gain_margin = margin if gain_margin is None else min(gain_margin, margin)
    return phase_margin, f_unity, gain_margin, magnitude_db[0]


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("stability: no folder given and SIGNOFF_DIR is unset", file=sys.stderr)
        return 1
    results = {}
    try:
        for code in CODES:
            for side in SIDES if code in DUMP_CODES else SIDES[:1]:
                path = os.path.join(folder, f"stability_{code}_{side}.txt")
                frequency, tv, ti = read_loop(path)
                try:
                    results[code, side] = margins(frequency, combine(tv, ti))
                except ValueError as error:
                    raise ValueError(f"{path}: {error}") from None
    except (OSError, ValueError) as error:
        print(f"stability: {error}", file=sys.stderr)
        return 1

    # one line a loop
    for (code, side), (phase_margin, f_unity, gain_margin, dc_db) in results.items():
        gain_text = "no phase crossover in the sweep" if gain_margin is None else f"gain margin {gain_margin:.1f} dB"
        print(f"stability: code {code:4d}, {LOOP_NAMES[side]:11s} loop: low-frequency gain {dc_db:.1f} dB, "
              f"crossing {f_unity / 1e6:.1f} MHz, phase margin {phase_margin:.1f} deg, {gain_text}")

    # worst of every loop and code
    worst_phase = min(results, key=lambda key: results[key][0])
    with_crossover = [key for key in results if results[key][2] is not None]
    if not with_crossover:
        print("stability: no loop reaches -180 degrees in the sweep, so no gain margin is read", file=sys.stderr)
        return 1
    worst_gain = min(with_crossover, key=lambda key: results[key][2])
    print(f"stability: worst phase margin in the {LOOP_NAMES[worst_phase[1]]} loop at code {worst_phase[0]}")
    print(f"stability: worst gain margin in the {LOOP_NAMES[worst_gain[1]]} loop at code {worst_gain[0]}")
    print(f"phase_margin_deg = {results[worst_phase][0]:.2f}")
    print(f"gain_margin_db = {results[worst_gain][2]:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
