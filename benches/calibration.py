#!/usr/bin/env python3
# Co-simulated calibration
import argparse
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model import search  # noqa: E402

BUILD = ROOT / "build" / "cosim"
KIT_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
LSB_A = 250e-9
CYCLE = 500e-9
UNITS = 7

SA = "xh.xdut.xsense.sa"
SB = "xh.xdut.xsense.sb"

# logic's control outputs in the order of controls[11:0], bit 0 first, as the harness names them
CONTROL_NODES = [f"rsel{k}" for k in range(7)] + ["rcal", "rswap", "rbyp", "rstb", "cal_done"]

NGSPICE_FAULT = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|"
                           r"Timestep too small|no such vector|Unable to open|cannot open|"
                           r"^Too (few|many) parameters for subcircuit|is not a valid .* line", re.M)


class BenchFault(Exception):
    pass


def say(text):
    print(f"calibration: {text}", flush=True)


# port order of the Verilated model

def port_order(header_text):
    """[(direction, name, msb, lsb)] in the order of the VL_IN/VL_OUT lines of Vlng.h."""
    ports = []
    for match in re.finditer(r"^\s*VL_(IN|OUT|INOUT)\d*\(&(\w+),(\d+),(\d+)\);", header_text, re.M):
        direction = {"IN": "input", "OUT": "output", "INOUT": "inout"}[match[1]]
        ports.append((direction, match[2], int(match[3]), int(match[4])))
    if not ports:
        raise BenchFault("the Verilated header declares no port")
    for direction, name, msb, lsb in ports:
        if msb - lsb + 1 > 31:
            raise BenchFault(f"port {name} is {msb - lsb + 1} bits wide; the d_cosim shim reads 31 at most")
    return ports


def pin_names(ports):
    """d_cosim pins of the model, inputs then outputs, each vector from its MSB."""
    names = {"input": [], "output": []}
    for direction, name, msb, lsb in ports:
        if direction not in names:
            raise BenchFault(f"port {name} is an inout, which the bench does not wire")
        names[direction] += [f"{name}[{bit}]" for bit in range(msb, lsb - 1, -1)]
    return names["input"], names["output"]


# the cal_logic pins, as benches/cal_logic.spice wires them
WIRED_INPUTS = ["inputs[2]", "inputs[1]", "inputs[0]"]
WIRED_OUTPUTS = [f"controls[{bit}]" for bit in range(11, -1, -1)] + [f"trim[{bit}]" for bit in range(27, -1, -1)]


def check_wiring(ports):
    inputs, outputs = pin_names(ports)
    if inputs != WIRED_INPUTS or outputs != WIRED_OUTPUTS:
        raise BenchFault(f"the Verilated ports {inputs} {outputs} are not the order that cal_logic.spice wires")


# waveform files

def read_table(path):
    """Columns of an ngspice wrdata file written with wr_vecnames and wr_singlescale."""
    path = pathlib.Path(path)
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise BenchFault(f"{path.name} holds no data")
    names = lines[0]
    columns = {name: [] for name in names}
    for number, fields in enumerate(lines[1:], 2):
        if len(fields) != len(names):
            raise BenchFault(f"{path.name}:{number}: {len(fields)} fields, expected {len(names)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise BenchFault(f"{path.name}:{number}: a field is not a number") from None
        for name, value in zip(names, values):
            columns[name].append(value)
    return columns


def column(table, name):
    for key in table:
        if key.lower() == name.lower():
            return table[key]
    raise BenchFault(f"no column {name} in the waveform file")


def value_at(times, values, when):
    for index in range(1, len(times)):
        if times[index] >= when:
            span = times[index] - times[index - 1]
            share = (when - times[index - 1]) / span if span > 0 else 1.0
            return values[index - 1] + share * (values[index] - values[index - 1])
    raise BenchFault(f"no sample at {when:.4g} s, after the run")


def crossings(times, values, level, rising=True):
    found = []
    for index in range(1, len(times)):
        before, after = values[index - 1], values[index]
        if (before < level <= after) if rising else (before > level >= after):
            share = (level - before) / (after - before)
            found.append(times[index - 1] + share * (times[index] - times[index - 1]))
    return found


def average(times, values, start, stop):
    total, weight = 0.0, 0.0
    for index in range(1, len(times)):
        low, high = max(times[index - 1], start), min(times[index], stop)
        if high > low:
            middle = (low + high) / 2
            total += value_at(times[index - 1:index + 1], values[index - 1:index + 1], middle) * (high - low)
            weight += high - low
    if weight <= 0:
        raise BenchFault(f"no samples from {start:.4g} to {stop:.4g} s")
    return total / weight


# pass codes of the co-simulation

def trials(wave, vdd, unit=0):
    """(time, code, swap, decision) for each strobe of one unit, its stored code, and the time SEL rose."""
    times = column(wave, "time")
    level = vdd / 2
    logic = lambda name, when: value_at(times, column(wave, name), when) > level  # noqa: E731

    select = column(wave, f"v(xh.sel{unit})")
    rises = crossings(times, select, level)
    if not rises:
        raise BenchFault(f"SEL{unit} never rose, so unit {unit} was never calibrated")
    falls = [when for when in crossings(times, select, level, rising=False) if when > rises[0]]
    if not falls:
        raise BenchFault(f"SEL{unit} never fell, so unit {unit} stored no code")
    start, stop = rises[0], falls[0]

    # pair each strobe of this unit with its own falling edge
    # The last strobe of the unit before falls on the same clock edge as this unit's SEL rises.
    strobe = column(wave, "v(xh.stb)")
    rises = [when for when in crossings(times, strobe, level) if start < when < stop]
    every_fall = crossings(times, strobe, level, rising=False)
    falls = []
    for index, rise in enumerate(rises):
        fall = next((when for when in every_fall if when > rise), None)
        limit = rises[index + 1] if index + 1 < len(rises) else stop + 50e-9
        if fall is None or fall > limit:
            raise BenchFault(f"the strobe of unit {unit} at {rise * 1e6:.3f} us does not fall before the next one")
        falls.append(fall)

    pins = [f"v(xh.t{4 * unit + bit})" for bit in range(4)]
    found = []
    for rise, fall in zip(rises, falls):
        middle = (rise + fall) / 2
        code = sum(logic(pin, middle) << bit for bit, pin in enumerate(pins))
        found.append((rise, code, int(logic("v(xh.swap)", middle)), int(logic("v(decision)", fall - 5e-9))))

    end = times[-1]
    if end < stop + 100e-9:
        raise BenchFault("the run stops before the stored code settles")
    stored = sum(logic(pin, end) << bit for bit, pin in enumerate(pins))
    return found, stored, start


def pass_codes(found):
    """Pass A and B codes from the strobes of one unit, checking each trial against the search."""
    codes = []
    for swap in (0, 1):
        strobes = [entry for entry in found if entry[2] == swap]
        if len(strobes) != search.BITS:
            raise BenchFault(f"pass {'AB'[swap]} has {len(strobes)} strobes, expected {search.BITS}")
        kept = 0
        for (when, code, _, decision), bit in zip(strobes, reversed(range(search.BITS))):
            trial = kept | (1 << bit)
            if code != trial:
                raise BenchFault(f"pass {'AB'[swap]} tried code {code} at {when * 1e6:.3f} us, the search asks {trial}")
            if not decision ^ swap:
                kept = trial
        codes.append(kept)
    passes = [entry[2] for entry in found]
    if passes != sorted(passes):
        raise BenchFault("pass B strobes come before the end of pass A")
    return codes[0], codes[1]


# model code from the measurement deck

TRIAL_FIELDS = ["swap", "t0", "t1", "t2", "t3", "decision", "sa", "input", "vdump", "supply"]


def read_trials(path, vdd):
    """Static trials of the measurement deck: swap, code read on the DAC's TRIM pins, decision, SA, the
    comparator input SB - SA, VDUMP and the current that the VDUMP pin delivers, with the unit and
    reference currents split from them (dump_currents). The input is written on its own, because echo
    keeps six digits and would round each sense voltage to 10 uV."""
    path = pathlib.Path(path)
    if not path.exists():
        raise BenchFault(f"{path.name} is missing, so the measurement did not finish")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        fields = line.split()
        if len(fields) != len(TRIAL_FIELDS):
            raise BenchFault(f"{path.name}:{number}: {len(fields)} fields, expected {len(TRIAL_FIELDS)} (a measure failed?)")
        try:
            values = dict(zip(TRIAL_FIELDS, map(float, fields)))
        except ValueError:
            raise BenchFault(f"{path.name}:{number}: a field is not a number") from None
        levels = [values[f"t{bit}"] for bit in range(4)] + [values["decision"]]
        if any(0.1 * vdd < level < 0.9 * vdd for level in levels):
            raise BenchFault(f"{path.name}:{number}: a trim pin or the decision sits between the rails")
        rows.append({"swap": round(values["swap"]), "code": sum((values[f"t{bit}"] > vdd / 2) << bit for bit in range(4)),
                     "decision": values["decision"] > vdd / 2, "input": values["input"], "sa": values["sa"],
                     "sb": values["sa"] + values["input"], "vdump": values["vdump"], "supply": values["supply"]})
    if not rows:
        raise BenchFault(f"{path.name} holds no trial")
    return dump_currents(rows)


# dump currents from the sense loads

def preset_rows(rows):
    """The trials at the preset code in pass A and in pass B."""
    found = []
    for swap in (0, 1):
        row = next((row for row in rows if row["swap"] == swap and row["code"] == search.PRESET), None)
        if row is None:
            raise BenchFault(f"the unit was not strobed at code {search.PRESET} in pass {'AB'[swap]}")
        found.append(row)
    return found


def load_drops(row):
    drop_a, drop_b = row["vdump"] - row["sa"], row["vdump"] - row["sb"]
    if not (drop_a > 0 and drop_b > 0):
        raise BenchFault(f"a sense load carries no current (drops {drop_a:.4g} and {drop_b:.4g} V)")
    return drop_a, drop_b


def load_ratio(rows):
    """Load A over load B from the preset code in both passes. Pass A puts the unit on load A and the
    reference on load B, pass B exchanges them, so the currents drop out of the ratio."""
    (a_first, b_first), (a_second, b_second) = (load_drops(row) for row in preset_rows(rows))
    return ((a_first * a_second) / (b_first * b_second)) ** 0.5


def split(supply, drop_a, drop_b, swap, ratio):
    """(unit, reference) from the VDUMP pin current, which is their sum with the bypass open, and the
    drops across the two loads."""
    if not supply > 0:
        raise BenchFault(f"the VDUMP pin delivers {supply:.4g} A, so neither dump current is read")
    if swap:
        unit_over_reference = drop_b / drop_a * ratio
    else:
        unit_over_reference = drop_a / drop_b / ratio
    reference = supply / (1 + unit_over_reference)
    return supply - reference, reference


def dump_currents(rows):
    """Rows with the unit's and the reference's current added."""
    ratio = load_ratio(rows)
    for row in rows:
        row["unit"], row["reference"] = split(row["supply"], *load_drops(row), row["swap"], ratio)
    return rows


def model_codes(rows):
    """The search of model/search.py on the static decisions. Returns (stored, pass A, pass B)."""
    table = {}
    for row in rows:
        key = (row["code"], row["swap"])
        if table.setdefault(key, row["decision"]) != row["decision"]:
            raise BenchFault(f"code {key[0]} in pass {'AB'[key[1]]} was strobed twice with two decisions")

    def decision(code, swap):
        if (code, swap) not in table:
            raise BenchFault(f"the search asks for code {code} in pass {'AB'[swap]}, which was never strobed")
        return table[(code, swap)]

    return search.calibrate(decision)


def offset_bracket(rows):
    """Bounds of the comparator offset, the input at which it flips with its sign turned, so that a
    decision reads high when input + offset > 0."""
    low = max((-row["input"] for row in rows if row["decision"]), default=float("-inf"))
    high = min((-row["input"] for row in rows if not row["decision"]), default=float("inf"))
    if low > high:
        raise BenchFault(f"the decisions need an offset above {low * 1e3:.3f} mV and below {high * 1e3:.3f} mV")
    return low, high


def balance_code(currents, reference):
    """Fractional trim code at which the unit's current equals the reference, by interpolation."""
    codes = sorted(currents)
    if len(codes) < 2:
        raise BenchFault("the balance needs currents at two codes at least")
    for low, high in zip(codes, codes[1:]):
        a, b = currents[low] - reference, currents[high] - reference
        if a == 0:
            return float(low)
        if (a < 0) != (b < 0) or b == 0:
            return low + a / (a - b) * (high - low)
    step = (currents[codes[-1]] - currents[codes[0]]) / (codes[-1] - codes[0])
    if step <= 0:
        raise BenchFault("the unit's current does not rise with its trim code")
    end = codes[0] if abs(currents[codes[0]] - reference) < abs(currents[codes[-1]] - reference) else codes[-1]
    return end + (reference - currents[end]) / step


# decks

def kit_cells(texts, netlist_text):
    """The kit cells that the decks use and that the netlist does not define."""
    wanted = sorted({name.lower() for text in texts for name in re.findall(r"\b(sky130_fd_sc_hd__\w+)", text)})
    defined = {name.lower() for name in re.findall(r"(?im)^\.subckt\s+(\S+)", netlist_text)}
    library = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"), KIT_CELLS).read_text()
    parts = {}
    for part in re.split(r"(?im)^(?=\.subckt\s)", library):
        match = re.match(r"(?i)\.subckt\s+(\S+)", part)
        if match:
            parts[match[1].lower()] = part.split(".ends")[0] + ".ends\n"
    missing = [name for name in wanted if name not in defined]
    absent = [name for name in missing if name not in parts]
    if absent:
        raise BenchFault(f"the kit has no cell {absent[0]}")
    return "".join(parts[name] for name in missing)


def trim_nodes(units):
    """Nodes of the logic's 28 trim outputs: the harness's inputs for the units it drives, spare nodes else."""
    return [f"rt{bit}" if bit < 4 * units else f"trim{bit}" for bit in range(28)]


def harness(units):
    return "steer_harness" if units == 1 else "steer_harness_trim"


def analog_part(skew, units):
    node = "xh.xdut.cm0" if skew == "unit" else "xh.xdut.dmpb"
    inputs = " ".join(trim_nodes(units)[:4 * units] + ["rcal"] + [f"rsel{k}" for k in range(7)] + ["rswap", "rbyp", "rstb"])
    return f"""
* supplies
vdda vdda 0 {{vdd}}
vddd vddd 0 {{vdd}}
vddh vddh 0 {{vddh}}
vdump vdump 0 {{vddh}}
vdrv vdrv 0 {{vdd}}
vhi hi 0 {{vdd}}

* DUT with CLK stopped, code 0, FSTRIM 16
xh iout vdump vdda vddd vddh vdrv 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 hi
+ {inputs} decision {harness(units)}

* output held at 2.0 V through 1 kOhm
rsource iout force 1k
vforce force 0 2.0

* calibration clock and reset through kit buffers
xbcal_clk rcal_clk 0 0 vdrv vdrv cal_clk sky130_fd_sc_hd__clkbuf_4
xbrst rrst 0 0 vdrv vdrv rst_n sky130_fd_sc_hd__buf_2

* one extra unit cell on the {skew} side
* It follows the DUT so that the DUT's own mismatch draw is that of the other benches.
xextra_source extra_s xh.xdut.vbn 0 0 sky130_fd_pr__nfet_01v8 w=1 l=15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xextra_cascode {node} xh.xdut.vcn extra_s 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
"""


def head(title, header, netlist, kit, units):
    return f"""{title}
.include {header}
.include {netlist}
.include {ROOT}/cells/source_array.spice
.include {ROOT}/cells/steer_dac.spice
.include {ROOT}/benches/{harness(units)}.spice
.include {ROOT}/benches/cal_logic.spice
.include {kit}
"""


def logic_models(vdd, library="steer_cal.so"):
    # The logic's outputs change 300 ps after its clock, about a kit flop's delay, and the bridges add
    # 100 ps edges before the kit buffers. The 1 ns defaults of XSPICE would skew the strobe.
    return f"""
* calibration logic
.model steer_logic d_cosim simulation="./{library}" delay=300p
.model to_logic adc_bridge in_low={0.4 * vdd:g} in_high={0.6 * vdd:g} rise_delay=1p fall_delay=1p
.model from_logic dac_bridge out_low=0 out_high={vdd:g} out_undef={0.5 * vdd:g} input_load=1f t_rise=100p t_fall=100p
"""


def logic_instance(units):
    return f"xlogic cal_clk rst_n decision {' '.join(trim_nodes(units))}\n+ {' '.join(CONTROL_NODES)} cal_logic\n"


def cosim_deck(header, netlist, kit, skew, vdd, stop, reltol, units):
    saved = ["v(xh.stb)", "v(xh.swap)", "v(xh.cal)", "v(xh.byp)", "v(decision)", "v(cal_clk)", "v(rst_n)", "v(cal_done)",
             f"v({SA})", f"v({SB})", "v(vdump)", "i(vdump)"]
    saved += [f"v(xh.sel{k})" for k in range(min(units + 1, 7))]
    saved += [f"v(xh.t{bit})" for bit in range(4 * units)] + [f"v({node})" for node in trim_nodes(units)[4 * units:]]
    return head("calibration: steer_cal co-simulated with the whole circuit", header, netlist, kit, units) + analog_part(
        skew, units) + logic_models(vdd) + logic_instance(units) + f"""
* CAL_CLK at 2 MHz, and a reset pulse released between two rising edges
* RST_N starts high because the Verilated flops take a reset only on its falling edge, and the
* operating point holds them at zero.
vcal_clk rcal_clk 0 pulse(0 {{vdd}} 250n 1n 1n 249n 500n)
vrst rrst 0 pwl(0 {{vdd}} 20n {{vdd}} 20.2n 0 100n 0 100.2n {{vdd}})

.control
set num_threads=1
option klu reltol={reltol:g}
* ngspice lowers trtol to 1 once XSPICE devices are present, which takes several times the time
* steps around each strobe. It is set to 20 here; the same runs at 7 stored the same codes.
set xtrtol=20
save {' '.join(saved)}
tran 2n {stop:.4g} 0 50n
set wr_singlescale
set wr_vecnames
wrdata cosim_wave.txt {' '.join(saved)}
.endc
.end
"""


def static_search(vdd, unit, units):
    """Control lines that run the search of one unit on static inputs, one strobe a trial.

    Each trial sets the trim code, takes an operating point and strobes the comparator once, so the
    decision sees the settled sense input. The levels on the DAC's own TRIM pins are logged with it."""
    half = vdd / 2
    pins = [4 * unit + bit for bit in range(4)]
    lines = [f"* unit {unit}"]
    lines += [f"alter vsel{k} dc = {vdd if k == unit else 0:g}" for k in range(7)]
    lines += [f"alter vt{bit} dc = {vdd if bit % 4 == 3 else 0:g}" for bit in range(4 * units) if bit not in pins]
    lines.append(f'echo "# swap t0_v t1_v t2_v t3_v decision_v sa_v sb_minus_sa_v vdump_v supply_a" > trials{unit}.txt')
    for swap in (0, 1):
        lines += ["", f"* unit {unit}, pass {'AB'[swap]}", f"alter vswap dc = {swap * vdd:g}"]
        for bit in (3, 2, 1, 0):
            for other in (3, 2, 1, 0):
                level = f"$kept{other}" if other > bit else (f"{vdd:g}" if other == bit else "0")
                lines.append(f"alter vt{pins[other]} dc = {level}")
            lines += [
                "tran 1n 120n 0 5n",
                *(f"meas tran t{other} find v(xh.t{pins[other]}) at=2n" for other in range(4)),
                "meas tran level find v(decision) at=115n",
                f"meas tran sa find v({SA}) at=2n",
                f"meas tran sb find v({SB}) at=2n",
                "meas tran dump find v(vdump) at=2n",
                "meas tran branch find i(vdump) at=2n",
                "let sense_input = sb - sa",
                "let supply = -branch",
                f'echo "{swap} $&t0 $&t1 $&t2 $&t3 $&level $&sa $&sense_input $&dump $&supply" >> trials{unit}.txt',
                # keep the bit while the unit reads smaller than its reference
                f"set kept{bit} = {vdd:g}",
                f"if level {'>' if swap == 0 else '<'} {half:g}",
                f"  set kept{bit} = 0",
                "end",
                "destroy",
            ]
    return "\n".join(lines)


def measure_deck(header, netlist, kit, skew, vdd, reltol, units):
    probes = f"v({SA}) v({SB}) v(vdump) v(decision) {' '.join(f'v(xh.t{bit})' for bit in range(4 * units))} i(vdump)"
    trims = "\n".join(f"vt{bit} rt{bit} 0 {'{vdd}' if bit % 4 == 3 else '0'}" for bit in range(4 * units))
    sels = "\n".join(f"vsel{k} rsel{k} 0 0" for k in range(7))
    searches = "\n\n".join(static_search(vdd, unit, units) for unit in range(units))
    return head("calibration: measurement with the logic replaced by sources", header, netlist, kit, units) + analog_part(
        skew, units) + f"""
* controls held by sources
vcal rcal 0 {{vdd}}
{sels}
vswap rswap 0 0
vbyp rbyp 0 {{vdd}}
vstrobe rstb 0 pwl(0 0 5n 0 5.2n {{vdd}})
{trims}
vcal_clk rcal_clk 0 0
vrst rrst 0 0

.control
set num_threads=1
* Each trial's inputs come from its operating point, and its transient only has to regenerate the
* latch, so the truncation-error factor is raised there from 7 to 40 to save time steps.
option klu reltol={reltol:g} trtol=40
save {probes}
{searches}
.endc
.end
"""


def walk_deck(vdd):
    nodes = trim_nodes(1) + CONTROL_NODES
    return f"""calibration: walking one through the d_cosim bridges
.include {ROOT}/benches/cal_logic.spice
{logic_models(vdd, "walk.so")}
{logic_instance(1)}
* one bit a clock edge after reset, then DECISION inverts every output
vcal_clk cal_clk 0 pulse(0 {vdd:g} 100n 0.2n 0.2n 49.8n 100n)
vrst rst_n 0 pwl(0 0 50n 0 50.2n {vdd:g})
vdecision decision 0 pwl(0 0 4120n 0 4120.2n {vdd:g})

.control
set num_threads=1
tran 1n 4250n 0 5n
set wr_singlescale
set wr_vecnames
wrdata walk_wave.txt {' '.join(f'v({node})' for node in nodes)}
.endc
.end
"""


def check_walk(wave, vdd):
    """The one high pin of each slot of the walking one, against the bit that the test module raised."""
    times = column(wave, "time")
    nodes = trim_nodes(1) + CONTROL_NODES
    levels = lambda when: [value_at(times, column(wave, f"v({node})"), when) > vdd / 2 for node in nodes]  # noqa: E731
    if any(levels(25e-9)):
        raise BenchFault("an output is high while RST_N is low")
    for position in range(1, len(nodes) + 1):
        high = [node for node, level in zip(nodes, levels(position * 100e-9 + 50e-9)) if level]
        if high != [nodes[position - 1]]:
            raise BenchFault(f"bit {position - 1} of {{controls, trim}} reached {high or 'no pin'}, not {nodes[position - 1]}")
    if not all(levels(4160e-9)):
        raise BenchFault("DECISION high did not invert every output")
    return len(nodes)


def run_ngspice(folder, name, text):
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    log = folder / f"{name}.log"
    with open(log, "w") as stream:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=stream, stderr=subprocess.STDOUT,
                              stdin=subprocess.DEVNULL)
    output = log.read_text(errors="replace")
    faults = [match.group(0) for match in NGSPICE_FAULT.finditer(output)]
    if done.returncode != 0 or faults:
        line = next((line for line in output.splitlines() if NGSPICE_FAULT.search(line)), f"exit code {done.returncode}")
        raise BenchFault(f"ngspice failed on {deck.name}: {line.strip()[:160]}; see {log}")
    if "Transient op finished" in output or "transient op" in output.lower():
        say(f"note: {deck.name} reached its operating point only through ngspice's transient fallback")
    return output


def cpu_seconds():
    times = os.times()
    return times.children_user + times.children_system


def seed_skew(seed):
    """Odd seeds (or none) make unit 0 one cell too large, even seeds the reference."""
    if seed in (None, ""):
        return "unit"
    try:
        number = int(seed)
    except ValueError:
        raise BenchFault(f"SIGNOFF_SEED {seed!r} is not a number") from None
    return "reference" if number % 2 == 0 else "unit"


def main(argv):
    parser = argparse.ArgumentParser(description="co-simulated calibration of the MSB units")
    parser.add_argument("--reltol", type=float, default=float(os.environ.get("CALIBRATE_RELTOL", "1e-4")),
                        help="ngspice reltol of both decks; halved once at tt for doc/calibration.rst")
    parser.add_argument("--units", type=int, default=int(os.environ.get("CALIBRATE_UNITS", "1")),
                        help="units to calibrate, 1 in the sign-off bench and 7 for make calibrate-all")
    parser.add_argument("--decode", action="store_true",
                        help="decode the waveforms and trials already in SIGNOFF_DIR without simulating again")
    options = parser.parse_args(argv[1:])
    try:
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
        seed = os.environ.get("SIGNOFF_SEED", "")
    except KeyError as missing:
        print(f"calibration: {missing} is unset; run this through signoff", file=sys.stderr)
        return 2
    try:
        return bench(folder, header, netlist, vdd, seed, options)
    except (BenchFault, OSError) as fault:
        print(f"calibration: FAILED: {fault}", file=sys.stderr)
        return 1


def bench(folder, header, netlist, vdd, seed, options):
    # The co-simulation and the measurement decks share one netlist, devices and order alike, because
    # ngspice draws mismatch in netlist order.
    units = options.units
    if not 1 <= units <= UNITS:
        raise BenchFault(f"CALIBRATE_UNITS is {units}, not 1 to {UNITS}")

    # read the built model and its port order
    built = BUILD / "steer_cal.so"
    walk = BUILD / "walk.so"
    config = BUILD / "steer_cal.wait"
    for path in (built, walk, config, BUILD / "steer_cal.h", BUILD / "walk.h"):
        if not path.exists():
            raise BenchFault(f"{path.relative_to(ROOT)} is missing; run make cosim")
    wait_cycles = int(config.read_text().split()[0])
    ports = port_order((BUILD / "steer_cal.h").read_text())
    for direction, name, msb, lsb in ports:
        say(f"Verilated port {direction} {name}[{msb}:{lsb}]")
    check_wiring(ports)
    if port_order((BUILD / "walk.h").read_text()) != ports:
        raise BenchFault("the walking-one module's ports differ from steer_cal_cosim's")
    for name, path in (("steer_cal.so", built), ("walk.so", walk)):
        link = folder / name
        link.unlink(missing_ok=True)
        link.symlink_to(path)
    say(f"steer_cal built with WAIT_CYCLES = {wait_cycles}; both decks at reltol {options.reltol:g}")

    # check the pins with a walking one
    run_ngspice(folder, "walk", walk_deck(vdd))
    count = check_walk(read_table(folder / "walk_wave.txt"), vdd)
    say(f"walking one: each of the {count} outputs reached its own pin, and all three inputs acted")

    # write both decks from one netlist
    skew = seed_skew(seed)
    say(f"seed {seed or 'none'}: one extra cell on the {skew} side of unit 0, {units} unit(s) calibrated")
    kit = folder / "kit_cells.spice"
    texts = [analog_part(skew, units), logic_instance(units)] + [
        (ROOT / name).read_text() for name in ("cells/steer_dac.spice", f"benches/{harness(units)}.spice")]
    kit.write_text("* kit cells used by the decks and not in the netlist\n" + kit_cells(texts, pathlib.Path(netlist).read_text()))
    stop = 250e-9 + (wait_cycles + 20 * units - 1) * CYCLE + 300e-9

    # run the measurement, then the co-simulation
    if options.decode:
        say(f"decoding the finished run in {folder}")
    else:
        start = cpu_seconds()
        run_ngspice(folder, "measure", measure_deck(header, netlist, kit, skew, vdd, options.reltol, units))
        say(f"measurement took {cpu_seconds() - start:.0f} CPU seconds")
        start = cpu_seconds()
        run_ngspice(folder, "cosim", cosim_deck(header, netlist, kit, skew, vdd, stop, options.reltol, units))
        say(f"co-simulation took {cpu_seconds() - start:.0f} CPU seconds")
    wave = read_table(folder / "cosim_wave.txt")
    times = column(wave, "time")

    # check the units that wait
    for bit in range(4 * units, 28):
        expected = (search.PRESET >> (bit % 4)) & 1
        if (value_at(times, column(wave, f"v(trim{bit})"), times[-1]) > vdd / 2) != expected:
            raise BenchFault(f"trim bit {bit} of a unit still waiting does not hold code {search.PRESET}")

    results = [unit_result(folder, wave, vdd, unit) for unit in range(units)]
    worst = max(result["error"] for result in results)
    if units == 1:
        result = results[0]
        for name in ("cosim_code_a", "cosim_code_b", "cosim_code", "model_code_a", "model_code_b", "model_code"):
            print(f"{name} = {result[name]}")
        print(f"code_error_steps = {worst}")
        print(f"unit0_error_lsb = {result['error_lsb']:.4f}")
        print(f"balance_code = {result['balance']:.3f}")
        print(f"offset_mid_mv = {result['offset_mv']:.4f}")
        print(f"load_mismatch_pct = {result['load_mismatch_pct']:.4f}")
        print(f"unit0_code8_ua = {result['code8']:.5f}")
        print(f"unit0_code8_cosim_ua = {result['code8_cosim']:.5f}")
        print(f"unit0_minus_reference_na = {result['difference']:.2f}")
        print(f"unit0_minus_reference_cosim_na = {result['difference_cosim']:.2f}")
    else:
        say("unit  co-simulation A B stored  model A B stored  error  unit error LSB")
        for unit, result in enumerate(results):
            say(f"{unit:4d}  {result['cosim_code_a']:15d} {result['cosim_code_b']:2d} {result['cosim_code']:6d}"
                f"  {result['model_code_a']:7d} {result['model_code_b']:2d} {result['model_code']:6d}"
                f"  {result['error']:5d}  {result['error_lsb']:+.3f}")
        print(f"worst_code_error_steps = {worst}")
        done = crossings(times, column(wave, "v(cal_done)"), vdd / 2)
        if not done:
            raise BenchFault("CAL_DONE never rose")
        print(f"cal_done_us = {done[0] * 1e6:.3f}")
    print(f"wait_cycles = {wait_cycles}")
    return 0


# co-simulated dump currents

def settling_window(wave, vdd, found, unit=0, settle=0.75e-6, margin=50e-9):
    """From `settle` after SWAP rises to `margin` before the first strobe of pass B, where the unit sits
    at the preset code with the loads exchanged."""
    strobes = [when for when, _, swap, _ in found if swap]
    if not strobes:
        raise BenchFault(f"unit {unit} has no strobe in pass B")
    times = column(wave, "time")
    rises = [when for when in crossings(times, column(wave, "v(xh.swap)"), vdd / 2) if when < strobes[0]]
    if not rises:
        raise BenchFault(f"SWAP does not rise before the first strobe of pass B of unit {unit}")
    start, stop = rises[-1] + settle, strobes[0] - margin
    if stop - start < 0.25e-6:
        raise BenchFault(f"pass B of unit {unit} leaves {(stop - start) * 1e9:.0f} ns to read its dump currents")
    for when in (start, (start + stop) / 2, stop):
        code = sum((value_at(times, column(wave, f"v(xh.t{4 * unit + bit})"), when) > vdd / 2) << bit for bit in range(4))
        if code != search.PRESET:
            raise BenchFault(f"unit {unit} holds code {code}, not {search.PRESET}, at {when * 1e6:.3f} us in pass B")
    return start, stop


def cosim_currents(wave, start, stop, ratio):
    """(unit, reference) in pass B, averaged from start to stop, from the VDUMP pin and the sense nodes."""
    times = column(wave, "time")
    dump = average(times, column(wave, "v(vdump)"), start, stop)
    row = {"vdump": dump, "sa": average(times, column(wave, f"v({SA})"), start, stop),
           "sb": average(times, column(wave, f"v({SB})"), start, stop)}
    supply = -average(times, column(wave, "i(vdump)"), start, stop)
    return split(supply, *load_drops(row), 1, ratio)


def unit_result(folder, wave, vdd, unit):
    """Co-simulated and model codes of one unit, with its analog figures."""
    found, stored, _ = trials(wave, vdd, unit)
    for when, code, swap, decision in found:
        say(f"unit {unit} co-simulation: {when * 1e6:7.3f} us pass {'AB'[swap]} trial {code:2d} decision {decision}")
    code_a, code_b = pass_codes(found)
    if search.combine(code_a, code_b) != stored:
        raise BenchFault(f"steer_cal stored {stored} in unit {unit} from passes {code_a} and {code_b}, "
                         f"not {search.combine(code_a, code_b)}")

    rows = read_trials(folder / f"trials{unit}.txt", vdd)
    for row in rows:
        say(f"unit {unit} measurement: pass {'AB'[row['swap']]} code {row['code']:2d} decision {int(row['decision'])} "
            f"input {row['input'] * 1e3:+7.3f} mV, unit {row['unit'] * 1e6:.5f} uA, reference {row['reference'] * 1e6:.5f} uA")
    model, model_a, model_b = model_codes(rows)

    first, second = preset_rows(rows)
    currents = {row["code"]: row["unit"] for row in rows if row["swap"] == 0}
    reference = first["reference"]
    ratio = load_ratio(rows)
    load_a = (first["vdump"] - first["sa"]) / first["unit"]
    load_b = (first["vdump"] - first["sb"]) / reference
    low, high = offset_bracket(rows)
    finite = [bound for bound in (low, high) if abs(bound) != float("inf")]

    # compare code 8 in the settling cycles of pass B
    start, stop = settling_window(wave, vdd, found, unit)
    cosim_unit, cosim_reference = cosim_currents(wave, start, stop, ratio)
    say(f"unit {unit} at code 8 in pass B, {start * 1e6:.3f} to {stop * 1e6:.3f} us: {cosim_unit * 1e6:.5f} uA against "
        f"{cosim_reference * 1e6:.5f} uA co-simulated, {second['unit'] * 1e6:.5f} uA against "
        f"{second['reference'] * 1e6:.5f} uA measured")
    say(f"unit {unit}: sense loads {load_a / 1e3:.3f} and {load_b / 1e3:.3f} kOhm, "
        f"comparator offset between {low * 1e3:+.3f} and {high * 1e3:+.3f} mV")
    say(f"unit {unit}: co-simulation passes {code_a} and {code_b}, stored {stored}; "
        f"model passes {model_a} and {model_b}, stored {model}")
    return {"cosim_code_a": code_a, "cosim_code_b": code_b, "cosim_code": stored, "model_code_a": model_a,
            "model_code_b": model_b, "model_code": model, "error": abs(stored - model),
            "error_lsb": (first["unit"] - reference) / LSB_A, "balance": balance_code(currents, reference),
            "offset_mv": sum(finite) / len(finite) * 1e3, "load_mismatch_pct": (ratio - 1) * 100,
            "code8": second["unit"] * 1e6, "code8_cosim": cosim_unit * 1e6,
            "difference": (second["unit"] - second["reference"]) * 1e9, "difference_cosim": (cosim_unit - cosim_reference) * 1e9}


if __name__ == "__main__":
    sys.exit(main(sys.argv))
