#!/usr/bin/env python3
# Model against transistors
#
#   I_keep   = I(0)
#   binary_b = I(2^b) - I(0)
#   unit_k   = I(128 (k + 1)) - I(128 k)                 data_path turns unit k on at code 128 (k + 1)
#   S(code)  = I_keep + units on + binaries on
#   error(c) = (I(c) - S(c)) / step,                     step = (I(1023) - I(0)) / 1023 of the transistors
#   dynamic(k) = (avg(k) - load(k)) / step,              avg(k) the transistors' load current over period k
# load(k) is the model's average load current over period k (model/dynamics.py), from S(c) and the step
# charge of the model's own block runs at this corner (benches/model.py), which it runs here with nominal
# devices. Every current is the load current of one run, read at the IOUT pin, so the segments need no
# device inside the IP. The prediction leaves out the output resistance. The model bench measures about
# 360 MOhm at full scale, which moves these codes by under 0.001 LSB.
import importlib.util
import os
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.append(str(ROOT / "benches"))

import agreement_deck  # noqa: E402
import sine  # noqa: E402
from model import dynamics, readout, settling, transfer  # noqa: E402

HEADER_END = ".include cells.spice"


def expected_names(count=len(agreement_deck.CODES)):
    names = [f"code{index}" for index in range(count)] + [f"current{index}" for index in range(count)]
    return names + ["full_v"]


def read_codes(values, count=len(agreement_deck.CODES)):
    """{code: load current} from the deck's results, refusing a value that is not a code or a repeat."""
    codes = []
    for index in range(count):
        value = values[f"code{index}"]
        if value != round(value) or not 0 <= value < transfer.CODES:
            raise ValueError(f"code{index} = {value} is not a code")
        codes.append(int(value))
    if len(set(codes)) != count:
        raise ValueError("the codes must be distinct")
    return dict(zip(codes, readout.series(values, "current", count)))


def segments(currents):
    """Keep-alive, binary and unit currents from the codes that isolate them."""
    needed = [0, transfer.CODES - 1] + agreement_deck.BIT_CODES + agreement_deck.UNIT_CODES
    missing = [code for code in needed if code not in currents]
    if missing:
        raise ValueError(f"the run holds no code {', '.join(map(str, missing))}")

    # unit k is the one that code 128 (k + 1) adds to code 128 k
    keepalive = currents[0]
    binaries = [currents[code] - keepalive for code in agreement_deck.BIT_CODES]
    edges = [0] + agreement_deck.UNIT_CODES
    units = [currents[high] - currents[low] for low, high in zip(edges, edges[1:])]
    if min(units + binaries + [keepalive]) <= 0:
        raise ValueError("a segment or the keep-alive carries no current")
    return keepalive, binaries, units


def compare(values, row=agreement_deck.ROW_CODES):
    currents = read_codes(values)
    keepalive, binaries, units = segments(currents)
    missing = [code for code in row if code not in currents]
    if missing:
        raise ValueError(f"the run holds no code {', '.join(map(str, missing))} of the row")

    step = (currents[transfer.CODES - 1] - currents[0]) / (transfer.CODES - 1)
    if not step > 0:
        raise ValueError("full scale does not exceed code 0")
    codes = np.array(sorted(row))
    measured = np.array([currents[code] for code in codes])
    model = transfer.static_sum(units, binaries, keepalive)[codes]
    return codes, (measured - model) / step, step, (keepalive, binaries, units)


def period_averages(times, load, periods_ns=None):
    """Mean load current over each code's period on the switches."""
    periods_ns = agreement_deck.periods() if periods_ns is None else periods_ns
    return np.array([sine.window_average(times, load, start * 1e-9, stop * 1e-9) for start, stop in periods_ns])


def dynamic_errors(averages, segment_figures, step, step_charge, sequence=None):
    """Transistors less model over every period, in LSB, with the step charge and without it."""
    sequence = agreement_deck.SEQUENCE if sequence is None else sequence
    averages = np.asarray(averages, dtype=float)
    if averages.shape != (len(sequence),):
        raise ValueError(f"{averages.size} period averages for {len(sequence)} codes")
    currents = transfer.static_sum(segment_figures[2], segment_figures[1], segment_figures[0])
    period = np.array([stop - start for start, stop in agreement_deck.periods()])[:len(sequence)] * 1e-9
    still = dynamics.StepCharge(np.zeros(len(step_charge.knots)), np.zeros(len(step_charge.knots)), step_charge.knots)
    errors = []
    for charge in (step_charge, still):
        _, load = dynamics.averages(currents, sequence, charge, transfer.LOAD_TAU_S, period, periodic=False)
        errors.append((averages - load) / step)
    return errors


def run_header(run_deck):
    """signoff's header of this run: every line of run.sp before it includes the netlist."""
    lines = pathlib.Path(run_deck).read_text().splitlines()
    if HEADER_END not in lines:
        raise ValueError(f"{run_deck} does not include its netlist as {HEADER_END!r}")
    return "\n".join(lines[:lines.index(HEADER_END)]) + "\n"


def model_step_charge(folder, vdd):
    """The model bench's edge and step runs, in this run's folder, on this run's corner and netlist."""
    spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    header = folder / "model_header.spice"
    header.write_text(run_header(folder / "run.sp"))
    env = {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(folder / "cells.spice"),
           "SIGNOFF_DIR": str(folder), "SIGNOFF_VDD": str(vdd)}
    edges = bench.edge_figures(readout.read(bench.simulate(env, "edges", bench.edge_deck(env, "edges.txt"))))
    path = bench.simulate(env, "steps", bench.step_deck(env, "steps_wave.txt", edges))
    time, (pin,) = settling.read_waveform(path.with_name("steps_wave.txt"), columns=1)
    step_charge, residue, _ = bench.step_figures(time, pin, bench.probe_codes())
    print(f"agreement: model step run leaves {np.sqrt(np.mean(residue ** 2)):.4f} LSB rms of its fit")
    return step_charge


def read_load(path):
    """Time and load current from the deck's wrdata file."""
    time, (load,) = settling.read_waveform(path, columns=1)
    return time, load


def main(argv):
    if len(argv) > 1:
        path = pathlib.Path(argv[1])
    else:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            print("agreement: no file given and SIGNOFF_DIR is unset", file=sys.stderr)
            return 1
        path = pathlib.Path(folder) / "agreement.txt"
    try:
        values = readout.read(path, expected_names())
        codes, errors, step, (keepalive, binaries, units) = compare(values)
    except (OSError, ValueError) as error:
        print(f"agreement: {error}", file=sys.stderr)
        return 1
    folder = path.parent

    # segments from the isolating codes
    print(f"agreement: keep-alive {keepalive * 1e9:.3f} nA, binaries "
          + " ".join(f"{value * 1e9:.3f}" for value in binaries) + " nA")
    print("agreement: units " + " ".join(f"{value * 1e6:.5f}" for value in units) + " uA")

    # the row's codes against the model
    for code, error in zip(codes, errors):
        print(f"agreement: code {code:4d} transistors less model {error:+.4f} LSB")
    worst = int(np.argmax(np.abs(errors)))
    print(f"agreement: average step {step * 1e9:.3f} nA, full scale at {values['full_v']:.5f} V")
    print(f"agreement: worst at code {codes[worst]}, {errors[worst]:+.4f} LSB")
    print(f"worst_code = {codes[worst]}")
    print(f"worst_error_lsb = {errors[worst]:.5f}")
    print(f"max_error_lsb = {abs(errors[worst]):.5f}")

    # every period against the model with its step charge
    try:
        times, load = read_load(folder / "agreement_wave.txt")
        averages = period_averages(times, load)
        vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
        if not vdd > 0:
            raise ValueError("SIGNOFF_VDD is unset, so the model's step runs have no supply")
        step_charge = model_step_charge(folder, vdd)
        dynamic, still = dynamic_errors(averages, (keepalive, binaries, units), step, step_charge)
    except (OSError, RuntimeError, ValueError) as error:
        print(f"agreement: {error}", file=sys.stderr)
        return 1
    for index, code in enumerate(agreement_deck.SEQUENCE):
        print(f"agreement: period {index:2d}, code {code:4d}, transistors less model {dynamic[index]:+.4f} LSB, "
              f"{still[index]:+.4f} LSB without the step charge")
    worst = int(np.argmax(np.abs(dynamic)))
    print(f"agreement: period averages differ by up to {dynamic[worst]:+.4f} LSB (period {worst}, code "
          f"{agreement_deck.SEQUENCE[worst]}), {np.max(np.abs(still)):.4f} LSB without the step charge")
    print(f"dynamic_error_lsb = {abs(dynamic[worst]):.5f}")
    print(f"static_model_error_lsb = {np.max(np.abs(still)):.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
