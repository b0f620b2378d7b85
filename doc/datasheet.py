#!/usr/bin/env python3
# Datasheet tables and plots
import argparse
import csv
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

START = "<!-- characteristics: written by doc/datasheet.py from the run's values.csv; do not edit by hand -->"
END = "<!-- end of characteristics -->"
CORNERS = ("tt", "ss_cold", "ff_hot")

# row, parameter, conditions, bench, source
ROWS = [
    ("dnl", "DNL after calibration, 99th percentile", "1,000 mismatch draws a seed", "model", "model"),
    ("inl", "INL after calibration, 99th percentile", "1,000 mismatch draws a seed", "model", "model"),
    ("dnl_untrimmed", "DNL before trim, 99th percentile", "every trim at code 8", "model", "model"),
    ("inl_untrimmed", "INL before trim, 99th percentile", "every trim at code 8", "model", "model"),
    ("sfdr_56", "SFDR, 1st percentile", "50 kHz full-scale sine, 10 MS/s", "model", "model"),
    ("main_typ", "Full-scale error before calibration", "FSTRIM 16, clocked at 10 MS/s", "function",
     "array extracted"),
    ("main", "Endpoint INL at 16 codes before calibration", "nominal devices", "function", "array extracted"),
    ("agreement", "Model against transistors, settled current at 16 codes", "same mismatch draw", "agreement",
     "array extracted"),
    ("calibration", "Calibrated code of unit 0 against the model", "steer_cal co-simulated, unit 0 skewed by 1 LSB",
     "calibration", "array extracted"),
    ("fs_shift", "Full-scale shift", "IOUT 1.1 to 2.9 V", "compliance", "array extracted"),
    ("node_max", "Highest switch, source or cascode-source node", "IOUT 0 to 3.63 V, five codes and calibration",
     "headroom", "array extracted"),
    ("settling", "Full-scale step settling to 0.5 LSB", "1 kOhm and 5 pF, worse direction", "settling",
     "array extracted"),
    ("code0_current", "IOUT current at code 0", "IOUT 1.1 to 2.9 V", "leakage", "array extracted"),
    ("power", "Supply power, output and dump currents excluded", "mid-scale codes at 10 MS/s", "power",
     "array extracted"),
    ("startup", "Start-up of the switch drain", "from supplies at 90%", "startup", "array extracted"),
    ("phase_margin", "Replica loop phase margin", "", "stability", "schematic"),
    ("gain_margin", "Replica loop gain margin", "", "stability", "schematic"),
    ("trim_step", "Comparator input for one trim step", "calibration state", "sense", "array extracted"),
    ("sense_settle", "Comparator input 750 ns after an eight-step trim change", "in trim steps", "sense",
     "array extracted"),
    ("input_rating", "Comparator input rating less its highest input", "calibration and normal operation", "sense",
     "array extracted"),
    ("sense_noise", "Differential noise at the comparator input", ".noise estimate, 10 Hz to 1 GHz", "sense_noise",
     "array extracted"),
    ("comparator_offset", "Comparator offset, sigma of 30 samples", "with its sense loads", "comparator_offset",
     "schematic"),
    ("unit_sigma", "Unit-cell current sigma over mean", "48 cells a seed", "unit_sigma", "schematic"),
    ("park_leak", "Leakage of a parked MSB unit into DMPM", "six units parked, IOUT 2.9 V", "park",
     "array extracted"),
    ("outs_cap", "OUTS capacitance", "every output switch off", "outs_cap", "schematic"),
]
ARRAY_ROWS = [
    ("msb_error", "Largest MSB unit error against 126 binary cells", "mismatch off", "array", "extracted (flat)"),
]


def read_values(path):
    """Row name to a list of (corner, value, unit) from signoff's values.csv."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path} is missing; run signoff first")
    found = {}
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value", "unit"} <= set(reader.fieldnames):
            raise ValueError(f"{path} has no row, where, value and unit columns")
        for record in reader:
            corner = record["where"].split()[0]
            if corner not in CORNERS:
                raise ValueError(f"{path}: unknown corner in {record['where']!r}")
            found.setdefault(record["row"], []).append((corner, float(record["value"]), record["unit"]))
    return found


def spread(entries):
    """Least, typical (tt, over its samples) and greatest value of a row."""
    values = [value for _, value, _ in entries]
    typical = [value for corner, value, _ in entries if corner == "tt"]
    return min(values), typical, max(values)


def number(value):
    if value == 0:
        return "0"
    if abs(value) >= 100:
        return f"{value:.0f}"
    if abs(value) >= 10:
        return f"{value:.1f}"
    if abs(value) >= 1:
        return f"{value:.2f}"
    return f"{value:.3g}"


def table(values, array_values):
    lines = ["| Parameter | Conditions | Min | Typ | Max | Unit | Bench | Source |",
             "|---|---|---|---|---|---|---|---|"]
    missing = []
    for rows, found in ((ROWS, values), (ARRAY_ROWS, array_values)):
        for name, parameter, conditions, bench, source in rows:
            if name not in found:
                missing.append(name)
                continue
            least, typical, greatest = spread(found[name])
            unit = found[name][0][2]
            typ = ", ".join(number(value) for value in typical) if typical else ""
            lines.append(f"| {parameter} | {conditions} | {number(least)} | {typ} | {number(greatest)} | {unit} "
                         f"| {bench} | {source} |")
    return "\n".join(lines), missing


def write_table(datasheet, text):
    document = pathlib.Path(datasheet).read_text()
    if START not in document or END not in document:
        raise ValueError(f"{datasheet} has no characteristics markers")
    head, rest = document.split(START, 1)
    _, tail = rest.split(END, 1)
    pathlib.Path(datasheet).write_text(f"{head}{START}\n{text}\n{END}{tail}")


def main(arguments):
    parser = argparse.ArgumentParser(prog="datasheet")
    parser.add_argument("--values", default="build/signoff/steer/spec/values.csv")
    parser.add_argument("--array-values", default="build/signoff/array/spec/values.csv")
    parser.add_argument("--datasheet", default=str(ROOT / "doc" / "datasheet.md"))
    parser.add_argument("--no-plots", action="store_true")
    options = parser.parse_args(arguments)

    print("datasheet: reading the sign-off values", flush=True)
    text, missing = table(read_values(options.values), read_values(options.array_values))
    if missing:
        print(f"datasheet: no value for {', '.join(missing)}", file=sys.stderr)
        return 1
    write_table(options.datasheet, text)
    print(f"datasheet: characteristics written to {options.datasheet}", flush=True)

    if not options.no_plots:
        from doc import plots
        plots.main(options.values)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
