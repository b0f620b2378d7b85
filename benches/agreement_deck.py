#!/usr/bin/env python3
# Agreement deck
import argparse
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.append(str(ROOT / "benches"))

import code_pwl  # noqa: E402

DECK = ROOT / "benches" / "agreement.sp"
UNITS = 7
BITS = 7
UNIT_CODE = 1 << BITS

# codes of the row, and the codes that isolate each binary bit and each thermometer unit
ROW_CODES = [0, 1, 127, 128, 255, 256, 383, 384, 511, 512, 639, 640, 767, 768, 1022, 1023]
BIT_CODES = [1 << bit for bit in range(BITS)]
UNIT_CODES = [UNIT_CODE * (unit + 1) for unit in range(UNITS)]
CODES = sorted(set(ROW_CODES + BIT_CODES + UNIT_CODES))

# codes after the rising part, for the step charge: samples 22 to 33 of the 1.016 MHz record of make sine,
# which fall and rise through the whole range in steps of up to 321 codes
DYNAMIC_CODES = [1021, 950, 707, 387, 116, 1, 86, 339, 660, 922, 1023, 922]
SEQUENCE = CODES + DYNAMIC_CODES

# timing in ns
# Each code is read from 100 ns after the retiming edge that puts it on the switches to 2 ns before the
# next one, because the row that judges the bias recovery holds IOUT to 0.1 LSB from 100 ns on.
PERIOD = 140.0
WINDOW = (100.0, 138.0)

# The codes after the rising part come at 10 MS/s, the rate of the sines that the model predicts.
DYNAMIC_PERIOD = 100.0
FIRST_EDGE = 40.0
EDGE = 0.2
DATA_LEAD = 1.0

# step ceiling in ns
# The static readings need no more than 10 ns, which moved every code by under 0.004 LSB against 2 ns at tt
# with mismatch off. The period averages of the codes that step both ways do: in runs of this deck outside
# signoff at ss_cold with mismatch off, 10 ns read them up to 0.5 LSB away from 2 ns.
STEP_CEILING = 2.0


def clock_edge(index):
    """Rising edge `index` of CLK, in ns: 140 ns apart until the last rising code's period ends, then 100 ns."""
    last = len(CODES) + 2
    if index <= last:
        return FIRST_EDGE + index * PERIOD
    return FIRST_EDGE + last * PERIOD + (index - last) * DYNAMIC_PERIOD


def arrival(index):
    """Edge at which code `index` of CODES reaches the switches: sampled on the edge after its data
    change and retimed on the next."""
    return clock_edge(index + 2)


def windows():
    return [(arrival(index) + WINDOW[0], arrival(index) + WINDOW[1]) for index in range(len(CODES))]


def check():
    if any(later <= earlier for earlier, later in zip(CODES, CODES[1:])):
        raise ValueError("the codes must rise at every step")
    if not 0 < WINDOW[0] < WINDOW[1] <= PERIOD:
        raise ValueError(f"the window {WINDOW} does not fit in a period of {PERIOD} ns")
    if not DATA_LEAD < PERIOD / 2 - EDGE:
        raise ValueError("the data edges must fall inside the clock's high phase")


def periods():
    """Start and end of every code's period on the switches, in ns, from its retiming edge to the next."""
    return [(arrival(index), arrival(index + 1)) for index in range(len(SEQUENCE))]


def data_changes():
    """Time at which each code is set on D, 1 ns before the falling clock edge ahead of the edge that samples it."""
    return [clock_edge(index) + (clock_edge(index + 1) - clock_edge(index)) / 2 - DATA_LEAD
            for index in range(len(SEQUENCE))]


def bit_sources():
    return code_pwl.bit_sources(SEQUENCE, start_ns=0.0, period_ns=PERIOD, edge_ns=EDGE, times_ns=data_changes())


def number(value):
    return f"{value:g}"


def measures():
    lines = []
    for index, ((start, stop), code) in enumerate(zip(windows(), CODES)):
        lines += [f"meas tran current{index} avg load_current from={number(start)}n to={number(stop)}n",
                  f"let code{index} = {code}",
                  f"print code{index} >> agreement.txt",
                  f"print current{index} >> agreement.txt"]
    return lines


def deck(step_ceiling=STEP_CEILING):
    check()
    count = len(SEQUENCE)
    last_start, last_stop = windows()[len(CODES) - 1]
    stop = periods()[-1][1] + 2
    high = PERIOD / 2 - EDGE
    static_edges = len(CODES) + 3
    dynamic_edges = count + 3 - static_edges
    lines = [
        "agreement: load current at the codes of the row and at codes that isolate each segment",
        "* Written by benches/agreement_deck.py; change the script and run it again rather than editing this deck.",
        *code_pwl.harness_lines(),
        f"* clock, rising edges at {number(FIRST_EDGE)} ns + k x {number(PERIOD)} ns, stopped after the edge that applies the last code",
        f"* The data edges come {number(DATA_LEAD)} ns before the clock's falling edges, so the simulator steps through one",
        "* burst for both, but the two sets of breakpoints never coincide.",
        f"vclk rclk clock_fast pulse(0 {{vdd}} {number(FIRST_EDGE)}n {number(EDGE)}n {number(EDGE)}n {number(high)}n "
        f"{number(PERIOD)}n {static_edges})",
        f"* then {dynamic_edges} edges {number(DYNAMIC_PERIOD)} ns apart for the codes that step both ways, from a second source in series",
        f"vclk_fast clock_fast 0 pulse(0 {{vdd}} {number(clock_edge(static_edges))}n {number(EDGE)}n {number(EDGE)}n "
        f"{number(DYNAMIC_PERIOD / 2 - EDGE)}n {number(DYNAMIC_PERIOD)}n {dynamic_edges})",
        "",
        f"* {len(CODES)} codes in rising order, then {len(DYNAMIC_CODES)} that step both ways, one a period",
        f"* Code k of the rising part is taken at {number(clock_edge(1))} ns + k x {number(PERIOD)} ns and reaches the "
        f"switches at {number(arrival(0))} ns + k x {number(PERIOD)} ns.",
        "* Every step of the rising part rises, so no reading carries the falling-step tail of OUTS.",
        *bit_sources(),
        "",
        "* window marks",
        "* A source on a node of its own puts a breakpoint at both ends of every reading window, so that each",
        "* average has samples at its limits however long the steps between the edges grow.",
        *code_pwl.wrap("vmark mark 0 pwl(0n 0 " + " ".join(f"{number(time)}n 0" for window in windows() for time in window) + ")"),
        "rmark mark 0 1k",
        "",
        ".control",
        "set num_threads=1",
        "* Gear integration and a 1 pA abstol. With the trapezoidal rule and 0.1 pA, one seed's run stopped at",
        "* 320 ns with a time step too small on a data source's branch current.",
        "option klu method=gear reltol=1e-4 abstol=1e-12 vntol=1e-7",
        "save v(iout) v(ret)",
        "* The sources put a breakpoint at every clock and data edge, so the step ceiling only has to follow",
        "* the settling between them.",
        f"tran 0.1n {number(stop)}n 0 {number(step_ceiling)}n",
        "set numdgt=12",
        'echo "# agreement" > agreement.txt',
        "",
        f"* load current at each code, from {number(WINDOW[0])} to {number(WINDOW[1])} ns after it reaches the switches",
        "* Each value is printed, because echo keeps only six digits.",
        "let load_current = (v(ret) - v(iout))/1k",
        *measures(),
        "",
        "* output voltage at full scale",
        f"meas tran full_v avg v(iout) from={number(last_start)}n to={number(last_stop)}n",
        "print full_v >> agreement.txt",
        "",
        "* load current over the whole run, for the average of every period",
        "wrdata agreement_wave.txt load_current",
        f'echo "agreement: {len(CODES)} codes written to agreement.txt"',
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def main(argv):
    parser = argparse.ArgumentParser(description="write the agreement bench's deck")
    parser.add_argument("--step-ceiling-ns", type=float, default=STEP_CEILING, help="tran's tmax")
    parser.add_argument("--output", type=pathlib.Path, default=DECK)
    options = parser.parse_args(argv[1:])
    text = deck(options.step_ceiling_ns)
    options.output.write_text(text)
    print(f"agreement_deck: {len(CODES)} codes, period {number(PERIOD)} ns, window {number(WINDOW[0])} to "
          f"{number(WINDOW[1])} ns, step ceiling {number(options.step_ceiling_ns)} ns, written to {options.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
