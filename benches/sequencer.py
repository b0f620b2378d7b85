#!/usr/bin/env python3
# Co-simulated sine sequencer
#
# The settled load current I(k) of each played sample k is fitted with a straight line against the
# reference code c(k) of model/sequencer.py, by least squares over the samples read:
#
#   I(k) ~ I0 + LSB x c(k)
#   error(k) = (I(k) - I0) / LSB - c(k)
#   max_error_lsb = max over k of |error(k)|
import argparse
import os
import pathlib
import re
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.append(str(ROOT / "benches"))
import calibration  # noqa: E402
import sequencer_deck as deck  # noqa: E402
import sine as sine_measure  # noqa: E402
from calibration import BenchFault, column, read_table, value_at  # noqa: E402
from model import sequencer, spectrum  # noqa: E402

BUILD = ROOT / "build" / "cosim"
NOMINAL_LSB = 250e-9
LSB_TOLERANCE = 0.2
ALIGNMENT_LSB = 4.0

WIRED_INPUTS = ["inputs[2]", "inputs[1]", "inputs[0]"]
WIRED_OUTPUTS = [f"outputs[{bit}]" for bit in range(10, -1, -1)]


def say(text):
    print(f"sequencer: {text}", flush=True)


# built model

def read_parameters(path):
    """FREQ, AMP and the parked D that make wrote beside the Verilated model."""
    path = pathlib.Path(path)
    if not path.exists():
        raise BenchFault(f"{path.name} is missing; run make seq-cosim")
    fields = dict(re.findall(r"(\w+)=(\d+)", path.read_text()))
    try:
        freq, amp, park = (int(fields[name]) for name in ("freq", "amp", "park"))
    except KeyError as missing:
        raise BenchFault(f"{path.name} gives no {missing.args[0]}") from None
    if not (0 < freq < 1 << sequencer.ACC_BITS and 0 <= amp < 4 and 0 <= park < 1024):
        raise BenchFault(f"{path.name}: FREQ {freq}, AMP {amp} or D {park} is out of range")
    return freq, amp, park


def check_wiring(ports):
    inputs, outputs = calibration.pin_names(ports)
    if inputs != WIRED_INPUTS or outputs != WIRED_OUTPUTS:
        raise BenchFault(f"the Verilated ports {inputs} {outputs} are not the order that seq_logic.spice wires")


# reference

def reference_codes(freq, amp, park):
    """DAC_CODE and SEQ_BUSY of model/sequencer.py after each edge of the bench's schedule."""
    inputs = [(rst_n, seq_en, freq, amp, park) for rst_n, seq_en in deck.schedule()]
    return sequencer.run(inputs)


# walking one

def check_walk(wave, vdd):
    times = column(wave, "time")
    nodes = deck.WALK_NODES
    levels = lambda when: [value_at(times, column(wave, f"v({node})"), when) > vdd / 2 for node in nodes]  # noqa: E731
    if any(levels(25e-9)):
        raise BenchFault("an output is high while RST_N is low")
    for position in range(1, len(nodes) + 1):
        high = [node for node, level in zip(nodes, levels(position * 100e-9 + 50e-9)) if level]
        if high != [nodes[position - 1]]:
            raise BenchFault(f"bit {position - 1} of the outputs reached {high or 'no pin'}, not {nodes[position - 1]}")
    if not all(levels(deck.WALK_INVERT + 40e-9)):
        raise BenchFault("SEQ_EN high did not invert every output")
    return len(nodes)


# co-simulated codes

def pin_codes(wave, vdd):
    """DAC_CODE and SEQ_BUSY on the bridge outputs in the middle of each period after an edge."""
    times = column(wave, "time")
    found = []
    for edge in range(deck.EDGES):
        when = deck.edge_time(edge) + deck.PERIOD / 2
        levels = [value_at(times, column(wave, f"v(rd{bit})"), when) for bit in range(10)]
        levels.append(value_at(times, column(wave, "v(seq_busy)"), when))
        if any(0.1 * vdd < level < 0.9 * vdd for level in levels):
            raise BenchFault(f"a sequencer output sits between the rails at {when * 1e9:.0f} ns")
        code = sum((level > vdd / 2) << bit for bit, level in enumerate(levels[:10]))
        found.append((code, levels[10] > vdd / 2))
    return found


def check_codes(found, expected):
    if len(found) != len(expected):
        raise BenchFault(f"{len(found)} co-simulated codes against {len(expected)} of the reference")
    for edge, ((code, busy), (model_code, model_busy)) in enumerate(zip(found, expected)):
        if code != model_code or busy != model_busy:
            raise BenchFault(f"after edge {edge} the sequencer gives code {code}, busy {int(busy)}; "
                             f"the reference gives {model_code}, busy {int(model_busy)}")


# settled currents

def settled_currents(times, current, edges):
    """Mean load current over each sample's settled window."""
    times, current = np.asarray(times, dtype=float), np.asarray(current, dtype=float)
    if times.size < 2 or np.any(np.diff(times) <= 0) or not np.all(np.isfinite(current)):
        raise BenchFault("the load current is not a finite waveform on rising times")
    values = []
    for edge in edges:
        start, stop = deck.window(edge)
        if not times[0] <= start < stop <= times[-1] + 1e-12:
            raise BenchFault(f"the window of edge {edge}, {start * 1e9:.0f} to {stop * 1e9:.0f} ns, lies outside the run")
        inside = (times > start) & (times < stop)
        points = np.concatenate(([start], times[inside], [stop]))
        samples = np.interp(points, times, current)
        values.append(np.sum((samples[1:] + samples[:-1]) / 2 * np.diff(points)) / (stop - start))
    return np.array(values)


def line_error(current, codes):
    """(errors in LSB, LSB, offset) of the settled currents against a straight line through the codes."""
    current, codes = np.asarray(current, dtype=float), np.asarray(codes, dtype=float)
    if current.shape != codes.shape or current.size < 3:
        raise BenchFault(f"{current.size} settled currents against {codes.size} codes")
    if np.ptp(codes) < 64:
        raise BenchFault("the codes span too little to fit a line")
    lsb, offset = np.polyfit(codes, current, 1)
    if lsb == 0:
        raise BenchFault("the load current does not change with the code")

    # check the alignment, then the scale and sign
    errors = (current - offset) / lsb - codes
    worst = int(np.argmax(np.abs(errors)))
    if abs(errors[worst]) > ALIGNMENT_LSB:
        raise BenchFault(f"sample {worst} (code {codes[worst]:.0f}) lies {errors[worst]:+.2f} LSB from the line, "
                         f"over {ALIGNMENT_LSB:g} LSB, so the record is misaligned or broken")
    if not abs(lsb / NOMINAL_LSB - 1) <= LSB_TOLERANCE:
        raise BenchFault(f"the fitted LSB is {lsb * 1e9:.2f} nA, not within {LSB_TOLERANCE:.0%} of "
                         f"{NOMINAL_LSB * 1e9:g} nA, so the current or the codes are scaled or reversed")
    return errors, lsb, offset


# one period of the sine from the sequencer, measured as make sine measures its records
# The record holds the RECORD_SAMPLES codes from the first sine sample on. The code before it is mid-scale, the
# sine at phase zero, which is also the record's last code, so the record is periodic.

RECORD_SAMPLES = 128
RECORD_LEAD = 8


def record_edges(expected):
    """Edges whose codes form one period of the sine, from the first sample after the ramp reaches mid-scale."""
    codes = [code for code, _ in expected]
    first = next((edge + 1 for edge in range(len(codes) - 1) if codes[edge] == sequencer.MID and
                  codes[edge + 1] != sequencer.MID and edge >= deck.ENABLE_EDGE), None)
    if first is None or first + RECORD_SAMPLES > len(codes):
        raise BenchFault("the run holds no whole period of the sine after the ramp")
    return list(range(first, first + RECORD_SAMPLES))


def period_averages(times, current, edges):
    """Mean load current over each sample's whole period and over its settled window."""
    times, current = np.asarray(times, dtype=float), np.asarray(current, dtype=float)
    starts = [deck.edge_time(edge + deck.LATENCY) for edge in edges]
    average = np.array([sine_measure.window_average(times, current, start, start + deck.PERIOD) for start in starts])
    return average, settled_currents(times, current, edges)


def record_figures(average, settled, codes, cycles):
    """The figures of benches/sine.py for one period of the sequencer's sine."""
    sfdr_average, _ = spectrum.sfdr(average, cycles, codes.size)
    sfdr_settled, _ = spectrum.sfdr(settled, cycles, codes.size)
    sfdr_codes, _ = spectrum.sfdr(codes, cycles, codes.size)
    dynamic = spectrum.residue(average, codes, cycles)
    return sfdr_average, sfdr_settled, sfdr_codes, dynamic


# simulation

def run_ngspice(folder, name, text):
    path = folder / f"{name}.sp"
    path.write_text(text)
    log = folder / f"{name}.log"
    with open(log, "w") as stream:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=stream, stderr=subprocess.STDOUT,
                              stdin=subprocess.DEVNULL)
    output = log.read_text(errors="replace")
    line = next((line for line in output.splitlines() if calibration.NGSPICE_FAULT.search(line)), None)
    if done.returncode != 0 or line:
        raise BenchFault(f"ngspice failed on {path.name}: {(line or f'exit code {done.returncode}').strip()[:160]}; see {log}")
    return output


def link_models(folder):
    for name in ("sine_seq.so", "walk_seq.so", "sine_seq.h", "walk_seq.h", "sine_seq.params"):
        if not (BUILD / name).exists():
            raise BenchFault(f"build/cosim/{name} is missing; run make seq-cosim")
    for name in ("sine_seq.so", "walk_seq.so"):
        link = folder / name
        link.unlink(missing_ok=True)
        link.symlink_to(BUILD / name)


def bench(folder, header, netlist, vdd, options):
    # check the built model
    link_models(folder)
    ports = calibration.port_order((BUILD / "sine_seq.h").read_text())
    for direction, name, msb, lsb in ports:
        say(f"Verilated port {direction} {name}[{msb}:{lsb}]")
    check_wiring(ports)
    if calibration.port_order((BUILD / "walk_seq.h").read_text()) != ports:
        raise BenchFault("the walking-one module's ports differ from sine_seq_cosim's")
    freq, amp, park = read_parameters(BUILD / "sine_seq.params")
    hertz = freq * sequencer.SAMPLE_RATE / (1 << sequencer.ACC_BITS)
    say(f"sine_seq built with FREQ {freq} ({hertz / 1e6:.6f} MHz), AMP {amp}, D {park}")

    # check the pins with a walking one
    if not options.decode:
        run_ngspice(folder, "walk", deck.walk_deck(vdd))
    count = check_walk(read_table(folder / "walk_wave.txt"), vdd)
    say(f"walking one: each of the {count} outputs reached its own pin, and SEQ_EN inverted them all")

    # write and run the co-simulation
    kit = folder / "kit_cells.spice"
    texts = [deck.circuit(vdd)] + [(ROOT / name).read_text() for name in ("cells/steer_dac.spice", "benches/steer_harness.spice")]
    kit.write_text("* kit cells used by the deck and not in the netlist\n"
                   + calibration.kit_cells(texts, pathlib.Path(netlist).read_text()))
    if options.decode:
        say(f"decoding the finished run in {folder}")
    else:
        start = calibration.cpu_seconds()
        run_ngspice(folder, "cosim", deck.cosim_deck(header, netlist, kit, vdd))
        say(f"co-simulation took {calibration.cpu_seconds() - start:.0f} CPU seconds")
    wave = read_table(folder / "cosim_wave.txt")

    # compare the pins with the reference, edge by edge
    expected = reference_codes(freq, amp, park)
    check_codes(pin_codes(wave, vdd), expected)
    say(f"DAC_CODE and SEQ_BUSY match the reference after all {deck.EDGES} edges")

    if options.record:
        return record(wave, expected, freq)

    # fit the settled currents
    edges = list(range(deck.FIRST_SAMPLE, deck.EDGES))
    codes = np.array([expected[edge][0] for edge in edges])
    current = settled_currents(column(wave, "time"), column(wave, "load_current"), edges)
    errors, lsb, offset = line_error(current, codes)
    say("edge  code  settled uA  error LSB")
    for edge, code, value, error in zip(edges, codes, current, errors):
        say(f"{edge:4d}  {code:4d}  {value * 1e6:10.4f}  {error:+9.4f}")
    worst = int(np.argmax(np.abs(errors)))
    say(f"largest error at edge {edges[worst]}, code {codes[worst]}")

    print(f"max_error_lsb = {np.max(np.abs(errors)):.4f}")
    print(f"lsb_na = {lsb * 1e9:.4f}")
    print(f"offset_na = {offset * 1e9:.3f}")
    print(f"samples = {len(edges)}")
    return 0


def record(wave, expected, freq):
    edges = record_edges(expected)
    codes = np.array([expected[edge][0] for edge in edges])
    cycles = freq * RECORD_SAMPLES // (1 << sequencer.ACC_BITS)
    if cycles * (1 << sequencer.ACC_BITS) != freq * RECORD_SAMPLES:
        raise BenchFault(f"FREQ {freq} gives no whole number of periods in {RECORD_SAMPLES} samples")
    average, settled = period_averages(column(wave, "time"), column(wave, "load_current"), edges)
    line_error(settled, codes)
    sfdr_average, sfdr_settled, sfdr_codes, dynamic = record_figures(average, settled, codes, cycles)
    levels = ", ".join(f"{harmonic}: {level:.1f}" for harmonic, level in dynamic.levels_dbc.items())
    say(f"record of edges {edges[0]} to {edges[-1]}, {cycles} periods in {RECORD_SAMPLES} samples")
    say(f"residue {dynamic.rms_lsb:.4f} LSB rms, harmonics in dBc {levels}")
    print(f"sfdr_average_dbc = {sfdr_average:.3f}")
    print(f"sfdr_settled_dbc = {sfdr_settled:.3f}")
    print(f"sfdr_codes_dbc = {sfdr_codes:.3f}")
    print(f"residue_rms_lsb = {dynamic.rms_lsb:.5f}")
    print(f"residue_dbc = {dynamic.dbc:.3f}")
    return 0


def main(argv):
    parser = argparse.ArgumentParser(description="sine_seq co-simulated with the whole circuit")
    parser.add_argument("--decode", action="store_true",
                        help="decode the waveforms already in SIGNOFF_DIR without simulating again")
    parser.add_argument("--record", action="store_true",
                        help="play one whole period of the sine and give the figures of make sine (outside CI)")
    options = parser.parse_args(argv[1:])
    if options.record:
        deck.EDGES = deck.ENABLE_EDGE + RECORD_LEAD + RECORD_SAMPLES
    try:
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
    except KeyError as missing:
        print(f"sequencer: {missing} is unset; run this through signoff", file=sys.stderr)
        return 2
    try:
        return bench(folder, header, netlist, vdd, options)
    except (BenchFault, OSError, ValueError) as fault:
        print(f"sequencer: FAILED: {fault}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
