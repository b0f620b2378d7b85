#!/usr/bin/env python3
# Transistor sine decks
import argparse
import dataclasses
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.append(str(ROOT / "benches"))

import code_pwl  # noqa: E402
from model import spectrum  # noqa: E402

# timing in ns
# Three clock edges from LOAD_EDGE load the lead-in code, then the clock stops until CLOCK_START. Code n of
# the record goes onto the data pins at DATA_START + n x PERIOD, is sampled on the next clock edge and
# reaches the switches on the edge after, at RECORD_START + n x PERIOD.
PERIOD = 100.0
LOAD_EDGE = 50.0
LOAD_EDGES = 3
DATA_START = 4000.0
CLOCK_START = DATA_START + PERIOD / 2
RECORD_START = CLOCK_START + PERIOD
EDGE = 0.2
STEP_CEILING = 2.0


@dataclasses.dataclass(frozen=True)
class Record(spectrum.Record):
    """A coherent sine of `cycles` periods in `samples` codes, run by the bench of the same name."""

    @property
    def deck(self):
        return ROOT / "benches" / f"{self.name}.sp"

    @property
    def waveform(self):
        return f"{self.name}.txt"

    @property
    def stop_ns(self):
        return RECORD_START + self.samples * PERIOD

    def equation(self):
        turns = "" if self.cycles == 1 else f"{self.cycles} "
        return f"round(511.5 + 511.5 sin(2 pi {turns}n / {self.samples}))"

    def describe(self):
        periods = "one period" if self.cycles == 1 else f"{self.cycles} periods"
        return f"{periods} of a {frequency(self.frequency_hz)} full-scale sine in {self.samples} samples"


RECORDS = {record.name: Record(record.name, record.samples, record.cycles) for record in spectrum.RECORDS}


def frequency(hertz):
    if hertz >= 1e6:
        return f"{hertz / 1e6:.4g} MHz"
    return f"{hertz / 1e3:.4g} kHz"


def number(value):
    return f"{value:g}"


def bit_sources(record):
    # The lead-in code is the last of the period, so the record's first step is the periodic one.
    codes = [int(code) for code in record.codes()]
    return code_pwl.bit_sources([codes[-1]] + codes, DATA_START - PERIOD, PERIOD, edge_ns=EDGE)


def deck(record):
    codes = record.codes()
    last = record.samples - 1
    high = PERIOD / 2 - EDGE
    lines = [
        f"{record.name}: {record.describe()} at 10 MS/s, nominal devices",
        "* Written by benches/sine_deck.py. Change the script and run it again rather than editing this deck.",
        *code_pwl.harness_lines(),
        f"* clock: {LOAD_EDGES} edges from {number(LOAD_EDGE)} ns load the lead-in code, then it stops until {number(CLOCK_START)} ns and runs at 10 MHz",
        "* The two sources add, so the clock is still while the bias settles and the long hold costs few steps.",
        f"vload rclk run pulse(0 {{vdd}} {number(LOAD_EDGE)}n {number(EDGE)}n {number(EDGE)}n {number(high)}n "
        f"{number(PERIOD)}n {LOAD_EDGES})",
        f"vclk run 0 pulse(0 {{vdd}} {number(CLOCK_START)}n {number(EDGE)}n {number(EDGE)}n {number(high)}n "
        f"{number(PERIOD)}n)",
        "",
        f"* lead-in code {codes[-1]} until {number(DATA_START)} ns, then the {record.samples} codes of the record, one a period",
        f"* Code n is {record.equation()} for n = 0 to {last}. It is taken at {number(CLOCK_START)} ns + n x "
        f"{number(PERIOD)} ns",
        f"* and reaches the switches at {number(RECORD_START)} ns + n x {number(PERIOD)} ns, so the record runs from "
        f"{number(RECORD_START)} to {number(record.stop_ns)} ns",
        "* and its first step is the step from the end of the period to its start.",
        *bit_sources(record),
        "",
        ".control",
        "set num_threads=1",
        "option klu reltol=1e-4 abstol=1e-13 vntol=1e-7",
        "save v(iout) v(ret)",
        f"tran 0.1n {number(record.stop_ns)}n 0 {number(STEP_CEILING)}n",
        "",
        "* load current of the record, for benches/sine.py",
        "let load_current = (v(ret) - v(iout))/1k",
        "set wr_singlescale",
        "set wr_vecnames",
        "set numdgt=12",
        f"wrdata {record.waveform} load_current",
        f'echo "{record.name}: load current written to {record.waveform}"',
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def main(argv):
    parser = argparse.ArgumentParser(description="write the transistor sine decks")
    parser.add_argument("records", nargs="*", metavar="RECORD",
                        help=f"records to write, from {', '.join(RECORDS)} (default all)")
    options = parser.parse_args(argv[1:])
    unknown = [name for name in options.records if name not in RECORDS]
    if unknown:
        parser.error(f"no record named {', '.join(unknown)}")
    for name in options.records or RECORDS:
        record = RECORDS[name]
        record.deck.write_text(deck(record))
        print(f"sine_deck: {record.name}, {record.describe()}, {number(record.stop_ns)} ns, written to "
              f"{record.deck.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
