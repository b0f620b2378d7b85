#!/usr/bin/env python3
# Spectrum of the transistor sine
import argparse
import os
import pathlib
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import spectrum  # noqa: E402

RECORD_START_NS = 4150.0
PERIOD_NS = 100.0
SETTLED_NS = 20.0
LAST_SPUR_BIN = 99

# Settled codes further than this from the applied codes mean that the windows miss the record.
ALIGNMENT_LSB = 4.0


def read_waveform(path):
    """Time and load current from the deck's wrdata file, with a header line of vector names."""
    times, values = [], []
    with open(path) as handle:
        lines = handle.read().splitlines()
    if not lines or lines[0].split() != ["time", "load_current"]:
        raise ValueError(f"{path}: the first line must name the vectors time and load_current")
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        if len(words) != 2:
            raise ValueError(f"{path}:{number}: expected a time and a current, got {line!r}")
        try:
            time, value = float(words[0]), float(words[1])
        except ValueError:
            raise ValueError(f"{path}:{number}: {line!r} is not two numbers") from None
        times.append(time)
        values.append(value)
    times, values = np.array(times), np.array(values)
    if times.size < 2 or not np.all(np.isfinite(values)) or np.any(np.diff(times) <= 0):
        raise ValueError(f"{path}: the time column must rise and every current must be finite")
    return times, values


def window_average(times, values, start, stop):
    """Mean of a piecewise-linear waveform from start to stop, as ngspice's meas avg takes it."""
    if not times[0] <= start < stop <= times[-1]:
        raise ValueError(f"the waveform ({times[0]:.4g} to {times[-1]:.4g} s) does not cover {start:.6g} to {stop:.6g} s")
    inside = (times > start) & (times < stop)
    t = np.concatenate(([start], times[inside], [stop]))
    v = np.interp(t, times, values)
    return float(np.sum((v[1:] + v[:-1]) * np.diff(t)) / 2 / (stop - start))


def period_values(times, values, start, period, count, window=None):
    """Mean over each period, or over the last `window` seconds of each period."""
    window = period if window is None else window
    if not 0 < window <= period:
        raise ValueError("the window must lie within the period")
    ends = start + period * (np.arange(count) + 1)
    return np.array([window_average(times, values, end - window, end) for end in ends])


def average_codes(record, codes):
    """Each period's mean current as a code, on the straight line fitted through the record against the applied codes."""
    record, codes = np.asarray(record, dtype=float), np.asarray(codes, dtype=float)
    if record.shape != codes.shape:
        raise ValueError(f"{record.size} values for {codes.size} codes")
    gain, offset = np.polyfit(codes, record, 1)
    if not gain > 0:
        raise ValueError("the current does not rise with the code")
    return (record - offset) / gain, gain


def sfdr(record, fundamental_bin=1, last_bin=LAST_SPUR_BIN):
    """SFDR in dBc of a coherent record of one sine period, and the bin of the largest spur."""
    record = np.asarray(record, dtype=float)
    if record.ndim != 1 or record.size != spectrum.SAMPLES:
        raise ValueError(f"the record holds {record.size} samples, not {spectrum.SAMPLES}")
    magnitude = np.abs(np.fft.rfft(record))
    spurs = magnitude[fundamental_bin + 1:last_bin + 1]
    worst = int(np.argmax(spurs))
    if not magnitude[fundamental_bin] > 0 or not magnitude[fundamental_bin] > spurs[worst]:
        raise ValueError("the fundamental is not the largest tone of the record")
    return 20 * np.log10(magnitude[fundamental_bin] / spurs[worst]), worst + fundamental_bin + 1


def level_dbc(record):
    """Every bin from 1 to half the sample rate in dB against the fundamental in bin 1."""
    magnitude = np.abs(np.fft.rfft(np.asarray(record, dtype=float)))[1:]
    return 20 * np.log10(np.maximum(magnitude, 1e-30) / magnitude[0])


def commit():
    try:
        result = subprocess.run(["git", "-C", str(ROOT), "describe", "--always", "--dirty", "--abbrev=7"],
                                capture_output=True, text=True, check=True)
        return result.stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown commit"


def plot(path, average, settled, label):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    bins = np.arange(1, spectrum.SAMPLES // 2 + 1)
    figure, axes = plt.subplots(figsize=(6.4, 3.6))
    axes.plot(bins, level_dbc(average), "o", markersize=3, label="average over each period")
    axes.plot(bins, level_dbc(settled), "x", markersize=3, label=f"last {SETTLED_NS:g} ns of each period")
    axes.set_xlabel("harmonic of 50 kHz")
    axes.set_ylabel("dBc")
    axes.set_ylim(-130, 5)
    axes.set_xlim(0, spectrum.SAMPLES // 2 + 1)
    axes.grid(True, alpha=0.3)
    axes.legend(loc="upper right", fontsize=8)
    axes.set_title(label, fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)


def main(argv):
    parser = argparse.ArgumentParser(description="SFDR of the transistor sine from the deck's load current")
    parser.add_argument("waveform", nargs="?", help="wrdata file (default $SIGNOFF_DIR/sine.txt)")
    parser.add_argument("--plot", help="PNG to write (default sine_spectrum.png beside the waveform)")
    args = parser.parse_args(argv[1:])

    # find the run's waveform
    if args.waveform:
        path = pathlib.Path(args.waveform)
    elif os.environ.get("SIGNOFF_DIR"):
        path = pathlib.Path(os.environ["SIGNOFF_DIR"]) / "sine.txt"
    else:
        print("sine: no waveform given and SIGNOFF_DIR is unset", file=sys.stderr)
        return 1
    codes = spectrum.sine_codes()

    # period means and settled values
    try:
        print(f"sine: reading {path}")
        times, current = read_waveform(path)
        start, period = RECORD_START_NS * 1e-9, PERIOD_NS * 1e-9
        average = period_values(times, current, start, period, codes.size)
        settled = period_values(times, current, start, period, codes.size, SETTLED_NS * 1e-9)
        average_code, step = average_codes(average, codes)
        settled_code, _ = average_codes(settled, codes)
        if np.max(np.abs(settled_code - codes)) > ALIGNMENT_LSB:
            raise ValueError(f"a settled value lies over {ALIGNMENT_LSB:g} LSB from its code, so the record is "
                             "misaligned or is not the sine")
        sfdr_average, bin_average = sfdr(average)
        sfdr_settled, bin_settled = sfdr(settled)
    except (OSError, ValueError) as error:
        print(f"sine: {error}", file=sys.stderr)
        return 1

    # figures
    worst_average = int(np.argmax(np.abs(average_code - codes)))
    worst_settled = int(np.argmax(np.abs(settled_code - codes)))
    print(f"sine: {times.size} points, step {step * 1e9:.3f} nA a code")
    print(f"sine: period average off its code by up to {average_code[worst_average] - codes[worst_average]:+.3f} LSB "
          f"(sample {worst_average}, code {codes[worst_average]})")
    print(f"sine: settled value off its code by up to {settled_code[worst_settled] - codes[worst_settled]:+.3f} LSB "
          f"(sample {worst_settled}, code {codes[worst_settled]})")
    print(f"sine: SFDR {sfdr_average:.2f} dBc from the period averages, largest spur at harmonic {bin_average}")
    print(f"sine: SFDR {sfdr_settled:.2f} dBc from the last {SETTLED_NS:g} ns of each period, "
          f"largest spur at harmonic {bin_settled}")
    print(f"sfdr_average_dbc = {sfdr_average:.3f}")
    print(f"sfdr_settled_dbc = {sfdr_settled:.3f}")

    # spectrum plot, named after the run
    picture = pathlib.Path(args.plot) if args.plot else path.with_name("sine_spectrum.png")
    corner = os.environ.get("SIGNOFF_CORNER", "corner not given")
    label = (f"{corner}: SFDR {sfdr_average:.1f} dBc (averages), {sfdr_settled:.1f} dBc (settled)\n"
             f"run {path.parent}, {commit()}")
    try:
        plot(picture, average, settled, label)
    except (ImportError, OSError) as error:
        print(f"sine: no plot: {error}", file=sys.stderr)
        return 1
    print(f"sine: spectrum plot written to {picture}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
