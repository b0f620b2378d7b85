#!/usr/bin/env python3
# Spectrum and dynamic error of the transistor sine
import argparse
import os
import pathlib
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.append(str(ROOT / "benches"))

import sine_deck  # noqa: E402
from model import spectrum  # noqa: E402
from model.spectrum import HARMONICS, Residue, harmonic_at, harmonic_bin, residue, sfdr, spur_bins  # noqa: E402,F401

RECORD_START_NS = sine_deck.RECORD_START
PERIOD_NS = sine_deck.PERIOD
SETTLED_NS = 20.0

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
    # clip to the waveform's ends
    # A window that ends on the run's last time can overshoot it by a rounding error, so ends within a
    # femtosecond are moved onto the waveform.
    if abs(start - times[0]) < 1e-15:
        start = times[0]
    if abs(stop - times[-1]) < 1e-15:
        stop = times[-1]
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


def level_dbc(record, fundamental_bin=1, reference=None):
    """Every bin from 1 to half the sample rate in dB against the fundamental of the reference record."""
    reference = record if reference is None else reference
    magnitude = np.abs(np.fft.rfft(np.asarray(record, dtype=float)))[1:]
    fundamental = np.abs(np.fft.rfft(np.asarray(reference, dtype=float)))[fundamental_bin]
    return 20 * np.log10(np.maximum(magnitude, 1e-30) / fundamental)


def commit():
    try:
        result = subprocess.run(["git", "-C", str(ROOT), "describe", "--always", "--dirty", "--abbrev=7"],
                                capture_output=True, text=True, check=True)
        return result.stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown commit"


def plot(path, record, average, settled, error, label):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    samples = record.samples
    megahertz = np.arange(1, samples // 2 + 1) * spectrum.SAMPLE_RATE / samples / 1e6
    figure, axes = plt.subplots(figsize=(6.4, 3.6))
    axes.plot(megahertz, level_dbc(average, record.cycles), "o", markersize=3, label="average over each period")
    axes.plot(megahertz, level_dbc(settled, record.cycles), "x", markersize=3,
              label=f"last {SETTLED_NS:g} ns of each period")
    axes.plot(megahertz, level_dbc(error, record.cycles, average), "+", markersize=4,
              label="averages less the two-tap fit")
    axes.set_xlabel("MHz")
    axes.set_ylabel("dBc")
    axes.set_ylim(-130, 5)
    axes.set_xlim(0, spectrum.SAMPLE_RATE / 2e6 * 1.02)
    axes.grid(True, alpha=0.3)
    axes.legend(loc="upper right", fontsize=8)
    axes.set_title(label, fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)


def spur_name(index, record):
    harmonic = harmonic_at(index, record.cycles, record.samples)
    if record.cycles == 1:
        return f"harmonic {index}"
    return f"bin {index}" + (f" (harmonic {harmonic})" if harmonic else "")


def main(argv):
    parser = argparse.ArgumentParser(description="SFDR and two-tap residue of a transistor sine record")
    parser.add_argument("waveform", nargs="?", help="wrdata file (default $SIGNOFF_DIR/RECORD.txt)")
    parser.add_argument("--record", choices=list(sine_deck.RECORDS), default="sine",
                        help="the bench that wrote the waveform (default sine)")
    parser.add_argument("--plot", help="PNG to write (default RECORD_spectrum.png beside the waveform)")
    args = parser.parse_args(argv[1:])
    record = sine_deck.RECORDS[args.record]
    name = record.name

    # find the run's waveform
    if args.waveform:
        path = pathlib.Path(args.waveform)
    elif os.environ.get("SIGNOFF_DIR"):
        path = pathlib.Path(os.environ["SIGNOFF_DIR"]) / record.waveform
    else:
        print(f"{name}: no waveform given and SIGNOFF_DIR is unset", file=sys.stderr)
        return 1
    codes = record.codes()
    print(f"{name}: {record.describe()}")

    # period means and settled values
    try:
        print(f"{name}: reading {path}")
        times, current = read_waveform(path)
        start, period = RECORD_START_NS * 1e-9, PERIOD_NS * 1e-9
        average = period_values(times, current, start, period, record.samples)
        settled = period_values(times, current, start, period, record.samples, SETTLED_NS * 1e-9)
        average_code, step = average_codes(average, codes)
        settled_code, _ = average_codes(settled, codes)
        if np.max(np.abs(settled_code - codes)) > ALIGNMENT_LSB:
            raise ValueError(f"a settled value lies over {ALIGNMENT_LSB:g} LSB from its code, so the record is "
                             "misaligned or is not the sine")

        # spectra and the residue of the two-tap fit
        sfdr_average, bin_average = sfdr(average, record.cycles, record.samples)
        sfdr_settled, bin_settled = sfdr(settled, record.cycles, record.samples)
        sfdr_codes, bin_codes = sfdr(codes, record.cycles, record.samples)
        dynamic = residue(average, codes, record.cycles)
        static = residue(settled, codes, record.cycles)
    except (OSError, ValueError) as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1

    # figures
    worst_average = int(np.argmax(np.abs(average_code - codes)))
    worst_settled = int(np.argmax(np.abs(settled_code - codes)))
    lag_ns = dynamic.previous_tap / dynamic.lsb * PERIOD_NS
    levels = ", ".join(f"{harmonic}: {level:.1f}" for harmonic, level in dynamic.levels_dbc.items())
    print(f"{name}: {times.size} points, step {step * 1e9:.3f} nA a code")
    print(f"{name}: period average off its code by up to {average_code[worst_average] - codes[worst_average]:+.3f} LSB "
          f"(sample {worst_average}, code {codes[worst_average]})")
    print(f"{name}: settled value off its code by up to {settled_code[worst_settled] - codes[worst_settled]:+.3f} LSB "
          f"(sample {worst_settled}, code {codes[worst_settled]})")
    print(f"{name}: SFDR {sfdr_average:.2f} dBc from the period averages, largest spur at {spur_name(bin_average, record)}")
    print(f"{name}: SFDR {sfdr_settled:.2f} dBc from the last {SETTLED_NS:g} ns of each period, "
          f"largest spur at {spur_name(bin_settled, record)}")
    print(f"{name}: SFDR {sfdr_codes:.2f} dBc of the ideal codes, the record's quantisation limit, "
          f"largest spur at {spur_name(bin_codes, record)}")
    print(f"{name}: two-tap fit of the averages, a {dynamic.current_tap / dynamic.lsb:.5f} and "
          f"b {dynamic.previous_tap / dynamic.lsb:.5f} of an LSB of {dynamic.lsb * 1e9:.3f} nA, a lag of {lag_ns:.2f} ns")
    print(f"{name}: residue {dynamic.rms_lsb:.4f} LSB rms, harmonics in dBc {levels}")
    print(f"{name}: residue of the settled values {static.rms_lsb:.4f} LSB rms, largest harmonic {static.harmonic} "
          f"at {static.dbc:.1f} dBc")
    print(f"sfdr_average_dbc = {sfdr_average:.3f}")
    print(f"sfdr_settled_dbc = {sfdr_settled:.3f}")
    print(f"sfdr_codes_dbc = {sfdr_codes:.3f}")
    print(f"residue_rms_lsb = {dynamic.rms_lsb:.5f}")
    print(f"residue_dbc = {dynamic.dbc:.3f}")

    # spectrum plot, named after the run
    picture = pathlib.Path(args.plot) if args.plot else path.with_name(f"{name}_spectrum.png")
    corner = os.environ.get("SIGNOFF_CORNER", "corner not given")
    label = (f"{name}, {sine_deck.frequency(record.frequency_hz)}, {corner}: SFDR {sfdr_average:.1f} dBc (averages), "
             f"{sfdr_settled:.1f} dBc (settled)\n"
             f"residue {dynamic.rms_lsb:.3f} LSB rms, {dynamic.dbc:.1f} dBc at harmonic {dynamic.harmonic}\n"
             f"run {path.parent}, {commit()}")
    try:
        plot(picture, record, average, settled, dynamic.error, label)
    except (ImportError, OSError) as error:
        print(f"{name}: no plot: {error}", file=sys.stderr)
        return 1
    print(f"{name}: spectrum plot written to {picture}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
