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
    ("sfdr_234k", "SFDR, 1st percentile", "234.4 kHz full-scale sine, 10 MS/s", "model", "model"),
    ("sfdr_1m", "SFDR, 1st percentile", "1.016 MHz full-scale sine, 10 MS/s", "model", "model"),
    ("main_typ", "Full-scale error before calibration", "FSTRIM 16, clocked at 10 MS/s", "function",
     "output path extracted"),
    ("main", "Endpoint INL at 16 codes before calibration", "nominal devices", "function", "output path extracted"),
    ("agreement", "Model against transistors, settled current at 16 codes", "same mismatch draw", "agreement",
     "output path extracted"),
    ("dynamic_agreement", "Model against transistors, average load current over a code period",
     "same mismatch draw, 35 codes, steps both ways", "agreement", "output path extracted"),
    ("calibration", "Calibrated code of unit 0 against the model", "steer_cal co-simulated, unit 0 skewed by 1 LSB",
     "calibration", "output path extracted"),
    ("fs_shift", "Full-scale shift", "IOUT 1.1 to 2.9 V", "compliance", "output path extracted"),
    ("node_max", "Highest switch, source or cascode-source node", "IOUT 0 to 3.63 V, five codes and calibration",
     "headroom", "output path extracted"),
    ("settling", "Full-scale step settling to 0.5 LSB", "1 kOhm and 5 pF, worse direction, against the value 5 us on",
     "settling", "output path extracted"),
    ("tail", "Largest error from 100 ns after a rising full-scale step", "to 5 us, against the settled value",
     "settling", "output path extracted"),
    ("code0_current", "IOUT current at code 0", "IOUT 1.1 to 2.9 V", "leakage", "output path extracted"),
    ("power", "Supply power, output and dump currents excluded", "mid-scale codes at 10 MS/s", "power",
     "output path extracted"),
    ("startup", "Start-up of the switch drain", "from supplies at 90%", "startup", "output path extracted"),
    ("phase_margin", "Cascode loop phase margin",
     "worst of the output loop at codes 0, 1, 2, 3, 7, 15, 31, 512, 1023 and the dump loops at 0, 512, 1023",
     "stability", "output path extracted"),
    ("gain_margin", "Cascode loop gain margin",
     "worst of the output loop at codes 0, 1, 2, 3, 7, 15, 31, 512, 1023 and the dump loops at 0, 512, 1023",
     "stability", "output path extracted"),
    ("switch_transition", "Switch gate transition", "all fourteen segments switching together", "switch_transition",
     "output path extracted"),
    ("switch_crossing", "Switch gate crossing above the off level", "all fourteen segments switching together",
     "switch_transition", "output path extracted"),
    ("trim_step", "Comparator input for one trim step", "calibration state", "sense", "output path extracted"),
    ("sense_settle", "Comparator input 750 ns after an eight-step trim change", "in trim steps", "sense",
     "output path extracted"),
    ("input_rating", "Comparator input rating less its highest input", "calibration and normal operation", "sense",
     "output path extracted"),
    ("sense_noise", "Differential noise at the comparator input", ".noise estimate, 10 Hz to 1 GHz", "sense_noise",
     "output path extracted"),
    ("comparator_offset", "Comparator offset, sigma of 30 samples", "with its sense loads", "comparator_offset",
     "schematic"),
    ("unit_sigma", "Unit-cell current sigma over mean", "48 cells a seed", "unit_sigma", "schematic"),
    ("park_leak", "Leakage of a parked MSB unit into DMPM", "every unit parked, IOUT 2.9 V", "park",
     "output path extracted"),
    ("outs_cap", "OUTS capacitance", "every output switch off, loop opened", "outs_cap",
     "output path extracted"),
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
            corner = record["where"].replace(",", " ").split()[0]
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


def model_bench():
    import importlib.util

    spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    return bench


def model_parameters(folder):
    """The model's parameters and block figures, rebuilt from the files of one finished run of the model bench."""
    return model_bench().read_runs(folder)


def sine_figures(sine_runs, record, corner):
    """SFDR of the averages that benches/sine.py printed for one record of make sine, or None if not run."""
    log = pathlib.Path(sine_runs) / record / corner / "post.log"
    if not log.exists():
        return None
    for line in log.read_text().splitlines():
        if line.startswith("sfdr_average_dbc = "):
            return float(line.split("=")[1])
    raise ValueError(f"{log} holds no sfdr_average_dbc")


def plot_all(values_path, model_run, folder, sine_runs):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    import numpy as np

    from model import calibration, draws, transfer

    params, blocks = model_parameters(model_run)
    time, volts, output = blocks["time"], blocks["volts"], blocks["output"]
    size = (5.0, 3.0)

    # draw one calibrated part
    rng = draws.generator("datasheet", 1)
    units, binaries, extra, half, keep = draws.draw_segments(params, rng, 1)
    loads = params.load_mismatch_mean + params.load_mismatch_sigma * rng.standard_normal()
    offset = params.offset_mean_v + params.offset_sigma_v * rng.standard_normal()
    comparator = calibration.SenseComparator(params.load_ohm, loads, offset, params.noise_v, rng)
    stored, _ = calibration.calibrate_units(units[0], binaries[0].sum() + extra[0] + half[0], comparator)
    current = draws.curve(params, units[0], stored, binaries[0], keep[0])
    untrimmed = draws.curve(params, units[0], calibration.preset_trims(transfer.UNITS), binaries[0], keep[0])
    dnl, inl = transfer.linearity(current)
    dnl_u, inl_u = transfer.linearity(untrimmed)
    codes = np.arange(transfer.CODES)

    print("datasheet: transfer curve", flush=True)
    figure, axis = plt.subplots(figsize=size)
    axis.plot(codes, current * 1e6, lw=1)
    axis.set_xlabel("code")
    axis.set_ylabel("IOUT (uA)")
    axis.set_title("Transfer curve, model at tt", fontsize=9)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(folder / "datasheet_transfer.png", dpi=100)
    plt.close(figure)

    print("datasheet: linearity of one draw", flush=True)
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(5.0, 4.0), sharex=True)
    top.plot(codes[1:], dnl_u, lw=0.6, color="0.6", label="before trim")
    top.plot(codes[1:], dnl, lw=0.8, label="calibrated")
    top.set_ylabel("DNL (LSB)")
    top.legend(fontsize=7)
    bottom.plot(codes, inl_u, lw=0.6, color="0.6")
    bottom.plot(codes, inl, lw=0.8)
    bottom.set_ylabel("INL (LSB)")
    bottom.set_xlabel("code")
    top.set_title(f"One mismatch draw, model at tt, trims {' '.join(str(code) for code in stored)}", fontsize=9)
    for axis in (top, bottom):
        axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(folder / "datasheet_linearity.png", dpi=100)
    plt.close(figure)

    print(f"datasheet: {draws.DRAWS} draws for the histogram", flush=True)
    result = draws.run(params, draws.generator("tt", 1))
    figure, axis = plt.subplots(figsize=size)
    axis.hist(result.dnl, bins=40, alpha=0.7, label="calibrated DNL")
    axis.hist(result.inl, bins=40, alpha=0.5, label="calibrated INL")
    for worst, name in ((result.dnl, "DNL"), (result.inl, "INL")):
        axis.axvline(np.percentile(worst, 99), ls="--", lw=0.8, color="k")
    axis.axvline(0.8, color="r", lw=0.8)
    axis.set_xlabel("worst |DNL|, |INL| of a draw (LSB)")
    axis.set_ylabel("draws")
    axis.legend(fontsize=7)
    axis.set_title(f"{draws.DRAWS} draws, model at tt; dashed 99th percentile, red DNL limit", fontsize=8)
    figure.tight_layout()
    figure.savefig(folder / "datasheet_histogram.png", dpi=100)
    plt.close(figure)

    print("datasheet: full-scale step", flush=True)
    lsb = (output["full_a"] - output["zero_a"]) / 1023
    figure, axis = plt.subplots(figsize=size)
    for start, stop, settled, label in ((10.2e-9, 210e-9, output["full_v"], "rising"),
                                        (210.2e-9, 420e-9, output["zero_v"], "falling")):
        window = (time >= start) & (time <= stop)
        error = -(volts[window] - settled) / transfer.LOAD_OHM / lsb
        axis.plot((time[window] - start) * 1e9, error, lw=1, label=label)
    for level in (0.5, -0.5):
        axis.axhline(level, lw=0.6, color="r")
    axis.set_ylim(-3, 3)
    axis.set_xlim(0, 200)
    axis.set_xlabel("time after the step (ns)")
    axis.set_ylabel("error against settled value (LSB)")
    axis.legend(fontsize=7)
    axis.set_title("Full-scale steps into 1 kOhm and 5 pF, model bench at tt; red 0.5 LSB", fontsize=8)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(folder / "datasheet_step.png", dpi=100)
    plt.close(figure)

    print("datasheet: SFDR against frequency", flush=True)
    from model import spectrum

    runs = pathlib.Path(model_run).parent
    figure, axis = plt.subplots(figsize=size)
    megahertz = [record.frequency_hz / 1e6 for record in spectrum.RECORDS]
    for corner, colour in zip(CORNERS, ("C0", "C1", "C2")):
        corner_params, _ = model_parameters(runs / f"{corner}_sample_1")
        corner_result = draws.run(corner_params, draws.generator(corner, 1))
        median = [np.median(corner_result.sfdr_db[record.name]) for record in spectrum.RECORDS]
        first = [np.percentile(corner_result.sfdr_db[record.name], 1) for record in spectrum.RECORDS]
        axis.plot(megahertz, median, "-", color=colour, lw=1, label=f"{corner} model median")
        axis.plot(megahertz, first, "--", color=colour, lw=1, label=f"{corner} model 1st percentile")
        points = [(mhz, sine_figures(sine_runs, record.name, corner)) for mhz, record in zip(megahertz, spectrum.RECORDS)]
        points = [(mhz, value) for mhz, value in points if value is not None]
        if points:
            axis.plot(*zip(*points), "o", color=colour, ms=4, label=f"{corner} transistors, nominal")
    axis.axhline(60, color="r", lw=0.8)
    axis.set_xscale("log")
    axis.set_xlabel("sine frequency (MHz), 10 MS/s")
    axis.set_ylabel("SFDR of the sample averages (dBc)")
    axis.legend(fontsize=6, ncol=2)
    axis.set_title("Full-scale sine, model over 1,000 draws and make sine; red 60 dBc", fontsize=8)
    axis.grid(alpha=0.3, which="both")
    figure.tight_layout()
    figure.savefig(folder / "datasheet_sfdr.png", dpi=100)
    plt.close(figure)


def plot_sequencer(model_run, folder):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    import numpy as np

    from model import draws, sequencer, sine_sfdr

    print("datasheet: sequencer SFDR against frequency", flush=True)
    runs = pathlib.Path(model_run).parent
    kilohertz = list(sine_sfdr.FREQUENCIES_KHZ)
    figure, axis = plt.subplots(figsize=(5.0, 3.0))
    codes = [sine_sfdr.sfdr(sequencer.record(sequencer.frequency_word(khz * 1e3), 0, sine_sfdr.SAMPLES))
             for khz in kilohertz]
    axis.plot(kilohertz, codes, "k:", lw=1, label="codes alone, 2^18 samples")
    for corner, colour in zip(CORNERS, ("C0", "C1", "C2")):
        params, _ = model_parameters(runs / f"{corner}_sample_1")
        result = draws.run(params, draws.generator(corner, 1))
        figures = draws.sequencer_sfdr(result.trimmed, params.step_charge)
        axis.plot(kilohertz, [np.median(figures[khz]) for khz in kilohertz], "-", color=colour, lw=1,
                  label=f"{corner} model median")
        axis.plot(kilohertz, [np.percentile(figures[khz], 1) for khz in kilohertz], "--", color=colour, lw=1,
                  label=f"{corner} model 1st percentile")
    axis.set_xscale("log")
    axis.set_xlabel("sine frequency (kHz), 10 MS/s")
    axis.set_ylabel("SFDR of the sample averages (dBc)")
    axis.legend(fontsize=6, ncol=2)
    axis.set_title("Sequencer at full scale through the model, over its draws", fontsize=8)
    axis.grid(alpha=0.3, which="both")
    figure.tight_layout()
    figure.savefig(folder / "datasheet_sequencer.png", dpi=100)
    plt.close(figure)


def main(arguments):
    parser = argparse.ArgumentParser(prog="datasheet")
    parser.add_argument("--values", default="build/signoff/steer/spec/values.csv")
    parser.add_argument("--array-values", default="build/signoff/array/spec/values.csv")
    parser.add_argument("--datasheet", default=str(ROOT / "doc" / "datasheet.md"))
    parser.add_argument("--model-run", default="build/signoff/steer/spec/model/tt_sample_1")
    parser.add_argument("--sine-runs", default="build/sine/tt_ss_cold_ff_hot/spec",
                        help="run folders of make sine, for the transistor points of the SFDR plot")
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
        print(f"datasheet: plots from the model run in {options.model_run}", flush=True)
        plot_all(options.values, options.model_run, ROOT / "doc", options.sine_runs)
        plot_sequencer(options.model_run, ROOT / "doc")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
