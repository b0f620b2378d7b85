#!/usr/bin/env python3
# steer_cal and sine_seq testbenches and reset tests in Icarus
import os
import re
import subprocess
import sys
import tempfile

STEER_CAL = ("rtl/steer_cal.sv",)
SINE_SEQ = ("rtl/sine_seq.sv", "rtl/sine_seq_table.sv")
CASES = "tests/cases/logic_units.txt"
SEQ_CASES = "tests/cases/sine_seq_vectors.txt"
MESSAGE_PREFIX = "logic: "
FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)$")

# title, bench, RTL, cases and figures of each simulation
BENCHES = [
    ("testbench", "benches/steer_cal_tb.sv", STEER_CAL, CASES,
     ("bench_failures", "cases_checked", "checks", "cal_done_us")),
    ("reset test", "benches/steer_cal_reset_tb.sv", STEER_CAL, CASES, ("reset_unknown_outputs", "reset_samples")),
    ("sine_seq testbench", "benches/sine_seq_tb.sv", SINE_SEQ, SEQ_CASES, ("seq_bench_failures", "seq_cases_checked")),
    ("sine_seq reset test", "benches/sine_seq_reset_tb.sv", SINE_SEQ, SEQ_CASES,
     ("seq_reset_unknown_outputs", "seq_reset_samples")),
]
CASE_FIGURES = {"cases_checked": CASES, "seq_cases_checked": SEQ_CASES}
SAMPLE_FIGURES = ("reset_samples", "seq_reset_samples")


def parse_figures(text, expected):
    """Figures from a simulation's output. Every line is a message or 'name = number', and each
    expected name appears exactly once."""
    figures = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.startswith(MESSAGE_PREFIX):
            continue
        match = FIGURE.match(line.strip())
        if not match:
            raise ValueError(f"line {number}: cannot parse {line!r}")
        name, value = match.groups()
        if name not in expected:
            raise ValueError(f"line {number}: unexpected figure {name}")
        if name in figures:
            raise ValueError(f"line {number}: {name} printed twice")
        try:
            figures[name] = float(value)
        except ValueError:
            raise ValueError(f"line {number}: {name} is not a number: {value!r}") from None
    missing = [name for name in expected if name not in figures]
    if missing:
        raise ValueError(f"missing figures: {', '.join(missing)}")
    return figures


def count_cases(path):
    count = 0
    with open(path) as handle:
        for line in handle:
            text = line.strip()
            if text and not text.startswith("#"):
                count += 1
    if count == 0:
        raise ValueError(f"{path} holds no cases")
    return count


def check_counts(figures, cases):
    """A bench that ran short must not pass. cases maps each figure of cases checked to the count in its file."""
    for name, value in figures.items():
        if name != "cal_done_us" and (value < 0 or value != int(value)):
            raise ValueError(f"{name} = {value} is not a count")
    for name, count in cases.items():
        if name in figures and figures[name] != count:
            raise ValueError(f"{name}: {figures[name]:.0f} cases checked of {count}")
    for name in SAMPLE_FIGURES:
        if name in figures and figures[name] <= 0:
            raise ValueError(f"{name}: the reset test took no samples")


def simulate(title, bench, rtl, cases, expected, folder):
    image = os.path.join(folder, os.path.splitext(os.path.basename(bench))[0] + ".vvp")
    print(f"logic: compiling the {title}", flush=True)
    subprocess.run(["iverilog", "-g2012", "-o", image, bench, *rtl], check=True)

    print(f"logic: running the {title}", flush=True)
    result = subprocess.run(["vvp", "-n", image, f"+cases={cases}"], capture_output=True, text=True)
    # pass the messages on, and print the figures once checked
    for line in result.stdout.splitlines():
        if line.startswith(MESSAGE_PREFIX):
            print(line)
    sys.stderr.write(result.stderr)
    if result.returncode != 0:
        raise RuntimeError(f"vvp exited with {result.returncode} in the {title}")
    return parse_figures(result.stdout, expected)


def main():
    folder = os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="logic-")
    try:
        cases = {name: count_cases(path) for name, path in CASE_FIGURES.items()}
        figures = {}
        for title, bench, rtl, path, expected in BENCHES:
            figures.update(simulate(title, bench, rtl, path, expected, folder))
        check_counts(figures, cases)
    except (OSError, ValueError, RuntimeError, subprocess.CalledProcessError) as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
