#!/usr/bin/env python3
# Model bench
import os
import pathlib
import re
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.append(str(ROOT / "benches"))

import code_pwl  # noqa: E402
import sine  # noqa: E402
from model import calibration, draws, dynamics, readout, settling, spectrum, transfer  # noqa: E402

KIT_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
SIGMA_CELLS = 48
COMPARATORS = 30
SEARCH_STEPS = 6
SENSE_CURRENT = 32e-6
TAIL_NS = (2, 5, 10, 15, 20, 30, 40, 60, 80, 120, 160)
LSB = 250e-9

# Log lines that void a run. A failed analysis leaves the previous plot current, so the values that the
# deck writes afterwards would be stale rather than missing.
FAILURE = re.compile(r"error|fail|singular|timestep too small|aborted|not converge|no such vector", re.I)


def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_SEED", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise RuntimeError(f"not set: {', '.join(missing)}")
    return {name: os.environ[name] for name in names}


def kit_cells(names, netlist_text):
    """Subcircuits of the kit's standard cells that the netlist does not define already."""
    path = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / KIT_CELLS
    text = path.read_text()
    found = []
    for name in names:
        if re.search(rf"^\.subckt\s+{name}\s", netlist_text, re.M | re.I):
            continue
        match = re.search(rf"^\.subckt\s+{name}\s.*?^\.ends", text, re.M | re.S)
        if not match:
            raise RuntimeError(f"{name} is not in {path}")
        found.append(match.group(0))
    return "\n".join(found)


def preamble(title, env, mismatch, cells=()):
    netlist = pathlib.Path(env["SIGNOFF_NETLIST"])
    lines = [title, f".include {env['SIGNOFF_HEADER']}"]
    if not mismatch:
        # Centre the draws on nominal devices, because the model adds mismatch itself from the cell sigma.
        lines.append(".param MC_MM_SWITCH=0")
    lines += [f".include {netlist}", f".include {ROOT / 'cells' / 'source_array.spice'}",
              kit_cells([f"sky130_fd_sc_hd__{cell}" for cell in ("buf_2",) + tuple(cells)], netlist.read_text()), ""]
    return "\n".join(lines)


def buffer(name, source, node):
    return f"x{name} {source} 0 0 logic logic {node} sky130_fd_sc_hd__buf_2"


BIAS = """
* supplies and reference
vdda vdda 0 {vdd}
vddh vddh 0 {vddh}
vlogic logic 0 {vdd}
iref vdda iref 10u
rref vdda iref 100meg

* FSTRIM at code 16
vhigh high_src 0 {vdd}
xbfs4 high_src 0 0 logic logic fs4 sky130_fd_sc_hd__buf_2
xblo 0 0 0 logic logic lo sky130_fd_sc_hd__buf_2
"""

BIAS_LOADS = """
* bias loads
xlda iba iba vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xldr ibr ibr vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xldd ibd ibd 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
"""

TRIM_PORTS = " ".join(f"t{bit}" for _ in range(transfer.UNITS) for bit in range(4))


# source_array on bias_mirror with nominal devices: every unit at all 16 trim codes, the binaries, the
# keep-alive, the extra LSB and the half-step cell, drains held at the switch-drain target
def static_deck(env, results):
    vdd = float(env["SIGNOFF_VDD"])
    lines = [preamble("model static: segment currents of source_array, nominal devices", env, False), BIAS]
    lines.append("* trim bits, the same code on every unit, and CAL_MODE")
    for bit in range(4):
        lines += [f"vt{bit} t{bit}_src 0 0", buffer(f"bt{bit}", f"t{bit}_src", f"t{bit}")]
    lines += ["vcal cal_src 0 0", buffer("bcal", "cal_src", "cal"), ""]
    lines += ["* bias and sources", "xbias iref fs4 lo lo lo lo cal vbn vcn iba ibr ibd vdda 0 bias_mirror", BIAS_LOADS]
    drains = [f"cm{unit}" for unit in range(transfer.UNITS)] + [f"cb{bit}" for bit in range(transfer.BITS)]
    lines.append(f"xsrc vbn vcn {TRIM_PORTS} cal {' '.join(drains)} outs dmpb vdda 0 source_array")
    lines += ["", "* drains held at the switch-drain target", "vhold hold 0 0.8"]
    lines += [f"v{node} hold {node} 0" for node in drains + ["outs", "dmpb"]]
    lines += ["", ".control", "set num_threads=1", "set numdgt=12", "option klu reltol=1e-7 abstol=1e-15 vntol=1e-9",
              f"echo \"# model static\" > {results}"]

    # every trim code on every unit
    for code in range(calibration.TRIM_CODES):
        lines.append(f"* trim code {code}")
        lines += [f"alter vt{bit} dc = {vdd * ((code >> bit) & 1):g}" for bit in range(4)]
        lines.append("op")
        for unit in range(transfer.UNITS):
            lines += [f"let unit{unit}_code{code} = i(vcm{unit})", f"print unit{unit}_code{code} >> {results}"]

    # binaries, keep-alive and extra LSB at the last code, then the half-step cell
    for bit in range(transfer.BITS):
        lines += [f"let binary{bit} = i(vcb{bit})", f"print binary{bit} >> {results}"]
    lines += ["let keepalive = i(vouts)", f"print keepalive >> {results}",
              "let extra = i(vdmpb)", f"print extra >> {results}",
              f"alter vcal dc = {vdd:g}", "op",
              "let extra_and_half = i(vdmpb)", f"print extra_and_half >> {results}",
              "echo \"model static: done\"", ".endc", ".end", ""]
    return "\n".join(lines)


# 48 independent unit cells on bias_mirror, mismatch on
def cells_deck(env, results):
    lines = [preamble("model cells: unit-cell spread at the array's bias", env, True), BIAS]
    lines += ["xbias iref fs4 lo lo lo lo lo vbn vcn iba ibr ibd vdda 0 bias_mirror", BIAS_LOADS]
    lines += ["* independent unit cells, drains at the switch-drain target", "vhold hold 0 0.8"]
    for cell in range(SIGMA_CELLS):
        lines += [f"vmeter{cell} hold drain{cell} 0",
                  f"xcascode{cell} drain{cell} vcn source{cell} 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58",
                  f"xsource{cell} source{cell} vbn 0 0 sky130_fd_pr__nfet_01v8 w=1 l=15 ad=0.29 as=0.29 pd=2.58 ps=2.58"]
    lines += ["", ".control", "set num_threads=1", "set numdgt=12", "option klu reltol=1e-7 abstol=1e-15 vntol=1e-9",
              "op", f"echo \"# model cells\" > {results}"]
    for cell in range(SIGMA_CELLS):
        lines += [f"let cell{cell} = i(vmeter{cell})", f"print cell{cell} >> {results}"]
    lines += ["echo \"model cells: done\"", ".endc", ".end", ""]
    return "\n".join(lines)


# every analog block but data_path with nominal devices, calibrating unit 0 in pass A at trim 8 with the
# strobe low, as in the sense_noise bench
def noise_deck(env, results):
    lines = [preamble("model noise: differential noise at the comparator input while calibrating", env, False)]
    lines += ["* supplies", "vdda vdda 0 {vdd}", "vddh vddh 0 {vddh}", "vdump vdump 0 {vddh}", "vlogic logic 0 {vdd}",
              "iref vdda iref 10u", "rref vdda iref 100meg", ""]

    # controls from kit buffers
    # CAL_MODE holds FSTRIM at code 16 and overrides the switch inputs, which are low as with CLK stopped.
    lines += ["* CAL_MODE, unit 0 to DMPM, pass A, sense loads in, strobe low", "vhigh high_src 0 {vdd}",
              buffer("blo", "0", "lo"), buffer("bhi", "high_src", "hi"), buffer("bcal", "high_src", "cal"),
              buffer("bsel", "high_src", "sel0"), buffer("bswap", "0", "swap"),
              buffer("bbypass", "high_src", "bypass_n"), buffer("bstrobe", "0", "strobe")]
    trims = " ".join("lo lo lo hi" for _ in range(transfer.UNITS))
    switches = " ".join("lo" for _ in range(transfer.UNITS + transfer.BITS))
    others = " ".join("lo" for _ in range(transfer.UNITS - 1))
    cm = " ".join(f"cm{unit}" for unit in range(transfer.UNITS))
    cb = " ".join(f"cb{bit}" for bit in range(transfer.BITS))
    lines += ["", "* blocks, connected as in steer_dac",
              "xbias iref lo lo lo lo lo cal vbn vcn iba ibr ibd vdda 0 bias_mirror",
              f"xsrc vbn vcn {trims} cal {cm} {cb} outs dmpb vdda 0 source_array",
              f"xswitch {switches} cal sel0 {others} {cm} {cb} outs dmpm dmpb ibd vdda 0 switch_driver",
              "xcasc outs dmpm dmpb iout drm drb outs dmpm dmpb cal iba ibr vdda vddh 0 cascode_bias",
              "xsense drm drb vdump swap bypass_n strobe decision vdda vddh 0 cal_sense",
              "xdload decision 0 0 logic logic decision_load sky130_fd_sc_hd__buf_2",
              "cw_outs outs 0 5f", "cw_dmpm dmpm 0 5f", "cw_dmpb dmpb 0 5f", "cw_ibd ibd 0 10f",
              "cw_drm drm 0 20f", "cw_drb drb 0 20f", "cw_cal cal 0 30f", "",
              "* output held at 2.0 V through 1 kOhm", "rsource iout force 1k", "vforce force 0 2.0", "",
              "* noise reference, open at DC", "iprobe 0 xsense.sa dc 0 ac 1", "",
              ".control", "set num_threads=1", "set numdgt=12",
              "* KLU breaks .noise, so the sparse solver is named here.", "option sparse",
              f"echo \"# model noise\" > {results}"]

    # read the sense nodes at the operating point
    # ngspice takes an unknown node in the noise output for ground without a word, so the same names are read
    # here first, where a wrong one stops the run.
    lines += ["op", "let sense_a = v(xsense.sa)", "let sense_b = v(xsense.sb)",
              f"print sense_a >> {results}", f"print sense_b >> {results}"]

    # integrate from 10 Hz to 1 GHz
    # No device totals are asked for. The kit gives fully-on nfet_g5v0d10v5 switches negative thermal noise, so
    # their own totals read nan, while onoise_total stays the sum of the others.
    lines += ["noise v(xsense.sa, xsense.sb) iprobe dec 10 10 1g",
              "setplot noise2", "let sense_noise = onoise_total", f"print sense_noise >> {results}",
              "echo \"model noise: done\"", ".endc", ".end", ""]
    return "\n".join(lines)


# one cal_sense copy with its loads, mismatch on
# Every copy is a deck of its own, because copies that share one transient share its time points too, and
# 30 copies in one deck cost about six times as much as 30 decks.
def comparator_deck(env, results, copy):
    vdd = float(env["SIGNOFF_VDD"])
    head = preamble(f"model comparator {copy}: load mismatch and offset of one cal_sense copy", env, True).split("\n")

    # draw each copy from its own seed
    # ngspice keeps the first seed option that it reads, so this one goes ahead of the header's.
    seed = int(env["SIGNOFF_SEED"]) * 1000 + copy + 1
    lines = [head[0], f".option seed={seed}", *head[1:]]

    lines += ["* supplies", "vdda vdda 0 {vdd}", "vddh vddh 0 {vddh}", "vdump vdump 0 {vddh}",
              "vlogic logic 0 {vdd}", "", "* controls, one strobe a run",
              "vswap_src swap_src 0 0", "vbypass_src bypass_src 0 {vdd}",
              "vstrobe_src strobe_src 0 pwl(0 0 20n 0 21n {vdd})",
              buffer("swap_buf", "swap_src", "swap"), buffer("bypass_buf", "bypass_src", "bypass_n"),
              buffer("strobe_buf", "strobe_src", "strobe"), "",
              "* comparator, its decision load and the dump sinks",
              "xdut drm drb vdump swap bypass_n strobe decision vdda vddh 0 cal_sense",
              "xload decision 0 0 logic logic out sky130_fd_sc_hd__buf_2",
              "idrm drm 0 32u", "rdrm drm 0 50meg", "cdrm drm 0 0.3p",
              "idrb drb 0 32u", "rdrb drb 0 50meg", "cdrb drb 0 0.3p", "idelta drm 0 0",
              "", ".options reltol=1e-5 vntol=1e-7", "", ".control",
              "set num_threads=1", f"echo \"# model comparator {copy}\" > {results}", "op"]

    # load mismatch and load value at equal currents
    lines += ["let mismatch = v(xdut.sa) - v(xdut.sb)", f"let load = (v(vdump) - v(xdut.sa))/{SENSE_CURRENT}",
              f"echo \"mismatch{copy} $&mismatch\" >> {results}", f"echo \"load{copy} $&load\" >> {results}"]

    # bisect the sink difference over +-300 nA (about +-13 mV)
    # Each trial starts from its own operating point with the comparator precharged, so no decision carries
    # over. The bracket lives in variables because every run opens a new plot. The sink is altered in place,
    # which finds the same offsets as alterparam and reset in the comparator_offset bench.
    lines += ["set low = -300e-9", "set high = 300e-9", "set vin_low = 0", "set vin_high = 0",
              "set tried_low = 0", "set tried_high = 0",
              f"repeat {SEARCH_STEPS}",
              "  let middle = ($low + $high)/2", "  set middle = $&middle", "  alter idelta dc = $middle",
              "  tran 2n 100n",
              "  let vin = v(xdut.sb) - v(xdut.sa)", "  meas tran vin_read find vin at=15n",
              "  meas tran held find v(decision) at=95n",
              f"  if held > {0.5 * vdd:g}",
              "    set high = $middle", "    set vin_high = $&vin_read", "    set tried_high = 1",
              "  else",
              "    set low = $middle", "    set vin_low = $&vin_read", "    set tried_low = 1",
              "  end",
              "end"]
    lines += [f"echo \"tried_low{copy} $tried_low\" >> {results}", f"echo \"tried_high{copy} $tried_high\" >> {results}",
              f"echo \"vin_low{copy} $vin_low\" >> {results}", f"echo \"vin_high{copy} $vin_high\" >> {results}",
              f"echo \"model comparator {copy}: done\"", ".endc", ".end", ""]
    return "\n".join(lines)


def blocks():
    """The analog blocks connected as in steer_dac, with its runs between blocks, into the 1 kOhm parallel 5 pF load."""
    trims = " ".join("lo lo lo hi" for _ in range(transfer.UNITS))
    sel = " ".join("lo" for _ in range(transfer.UNITS))
    cm = " ".join(f"cm{unit}" for unit in range(transfer.UNITS))
    cb = " ".join(f"cb{bit}" for bit in range(transfer.BITS))
    tm = " ".join(f"tm{unit}" for unit in range(transfer.UNITS))
    tb = " ".join(f"tb{bit}" for bit in range(transfer.BITS))
    return ["", "* blocks, connected as in steer_dac",
            "xbias iref fs4 lo lo lo lo lo vbn vcn iba ibr ibd vdda 0 bias_mirror",
            f"xsrc vbn vcn {trims} lo {cm} {cb} outs dmpb vdda 0 source_array",
            f"xswitch {tm} {tb} lo {sel} {cm} {cb} outs dmpm dmpb ibd vdda 0 switch_driver",
            "xcasc outs dmpm dmpb iout drm drb outs dmpm dmpb lo iba ibr vdda vddh 0 cascode_bias",
            "xsense drm drb vdump lo lo lo decision vdda vddh 0 cal_sense",
            "xdload decision 0 0 logic logic decision_load sky130_fd_sc_hd__buf_2",
            "cw_outs outs 0 5f", "cw_dmpm dmpm 0 5f", "cw_dmpb dmpb 0 5f", "cw_ibd ibd 0 10f",
            "cw_drm drm 0 20f", "cw_drb drb 0 20f", "",
            "* load: 1 kOhm parallel 5 pF to 2.0 V", "vsense iout load 0", "rload load ret 1k", "cload load ret 5p",
            "vret ret 0 2.0"]


# every analog block but data_path with nominal devices: full scale at two output voltages and full-scale
# steps into 1 kOhm parallel 5 pF to 2.0 V
def output_deck(env, waveform):
    vdd = float(env["SIGNOFF_VDD"])
    lines = [preamble("model output: full-scale steps of the analog path into its load, nominal devices", env, False)]
    lines += ["* supplies", "vdda vdda 0 {vdd}", "vddh vddh 0 {vddh}", "vdump vdump 0 {vddh}", "vlogic logic 0 {vdd}",
              "iref vdda iref 10u", "rref vdda iref 100meg", ""]

    # switch inputs from kit buffers, as the retiming flops drive them
    # The code is the sum of a level for the operating points and a step for the transient.
    lines += ["* code: every segment on or off", "vlevel code_src code_step 0",
              "vstep code_step 0 pwl(0 0 10n 0 10.2n {vdd} 210n {vdd} 210.2n 0)",
              "vhigh high_src 0 {vdd}"]
    for unit in range(transfer.UNITS):
        lines.append(buffer(f"btm{unit}", "code_src", f"tm{unit}"))
    for bit in range(transfer.BITS):
        lines.append(buffer(f"btb{bit}", "code_src", f"tb{bit}"))
    lines += ["", "* FSTRIM 16, trims at 8, normal operation",
              buffer("bfs4", "high_src", "fs4"), buffer("blo", "0", "lo"), buffer("bhi", "high_src", "hi")]
    lines += blocks() + ["", ".control", "set num_threads=1", "set numdgt=12",
              "option klu reltol=1e-6 abstol=1e-14 vntol=1e-8", f"echo \"# model output\" > {waveform}.txt"]

    # code 0, then full scale with the return at 2.0 and 2.9 V
    # The operating point at code 0 does not converge at reltol 1e-7 with the output path extracted, and at
    # 1e-4 to 1e-6 it gives the same keep-alive current to 1e-9. The full-scale shift needs the tighter one,
    # where the sweep's first point needs more Newton iterations than the default allows.
    lines += ["op", "let zero_a = -i(vsense)", "let zero_v = v(iout)",
              f"print zero_a >> {waveform}.txt", f"print zero_v >> {waveform}.txt",
              "option reltol=1e-7 abstol=1e-15 vntol=1e-9 itl1=500 itl2=500",
              f"alter vlevel dc = {vdd:g}", "dc vret 2.0 2.9 0.9",
              "let full_a = -i(vsense)[0]", "let full_v = v(iout)[0]",
              "let raise_a = i(vsense)[0] - i(vsense)[1]", "let raise_v = v(iout)[1] - v(iout)[0]",
              f"print full_a >> {waveform}.txt", f"print full_v >> {waveform}.txt",
              f"print raise_a >> {waveform}.txt", f"print raise_v >> {waveform}.txt"]

    # steps up at 10 ns and down at 210 ns
    lines += ["alter vlevel dc = 0", "option reltol=1e-5 abstol=1e-13 vntol=1e-7",
              "save v(iout) i(vsense)", "tran 0.1n 420n 0 0.5n",
              "let pin = -i(vsense)", f"wrdata {waveform}_wave.txt v(iout) pin",
              "echo \"model output: done\"", ".endc", ".end", ""]
    return "\n".join(lines)


# code sequence of the step-charge run, one code a 100 ns sample
# A rising staircase held two samples a level gives the settled current of every segment, a falling one
# gives the falling steps at the same levels, and a 1.09 MHz sine at a phase that no record of make sine
# shares gives large steps in both directions at every level.
PROBE_LEVELS = tuple(dynamics.KNOTS)
PROBE_SINE = np.rint(511.5 + 511.5 * np.sin(2 * np.pi * 7 * np.arange(64) / 64 + 0.3)).astype(int)
PROBE_LEAD = 3
PROBE_HOLD = 2
PERIOD_NS = 100.0
PROBE_START_NS = 300.0
DATA_LEAD_NS = 1.0
DATA_PATH_CELLS = ("dfxtp_1", "dfxtp_2", "clkbuf_2", "clkbuf_4", "or3_1", "or2_1", "a21o_1",
                   "buf_1", "o21a_1", "and2_1", "and3_1")
SETTLED_NS = 20.0
CHARGE_UNIT = LSB * PERIOD_NS * 1e-9
RECORD_SUFFIX = {"sine": "_50k", "sine_234k": "_234k", "sine_1m": "_1m"}


def probe_codes():
    codes = [0] * PROBE_LEAD
    for level in PROBE_LEVELS:
        codes += [level] * PROBE_HOLD
    codes += list(PROBE_LEVELS[-2::-1])
    codes += [int(code) for code in PROBE_SINE]
    return np.array(codes)


SWITCH_INPUTS = [f"tm{unit}" for unit in range(transfer.UNITS)] + [f"tb{bit}" for bit in range(transfer.BITS)]
EDGE_CODES = (0, 0, 0, 1023, 0, 1023)
SWITCH_INPUT_F = 2e-15


# data_path alone, its outputs stepped both ways, for the edges that reach the switches
def edge_deck(env, results):
    vdd = float(env["SIGNOFF_VDD"])
    codes = np.array(EDGE_CODES)
    stop = PROBE_START_NS + codes.size * PERIOD_NS
    lines = [preamble("model edges: data_path outputs at the switch inputs, nominal devices", env, False,
                      DATA_PATH_CELLS)]
    lines += ["* supplies", "vlogic logic 0 {vdd}", ""]
    lines += data_sources(codes, vdd) + clock() + ["", "* switch_driver's input gates"]
    lines += [f"c{node} {node} 0 {SWITCH_INPUT_F:g}" for node in SWITCH_INPUTS]
    lines += ["", ".control", "set num_threads=1", "option klu reltol=1e-4 abstol=1e-13 vntol=1e-7",
              f"tran 0.01n {stop:g}n 0 0.2n", f"echo \"# model edges\" > {results}"]

    # times of 20, 50 and 80 % of the supply on the first rising and falling edge of each output
    # The flops power up in any state, so the search starts a period before the first rising code.
    after = edge_times()[0] - PERIOD_NS * 1e-9
    for node in SWITCH_INPUTS:
        for direction in ("rise", "fall"):
            for percent in (20, 50, 80):
                name = f"{node}_{direction}{percent}"
                lines += [f"meas tran {name} when v({node})={vdd * percent / 100:g} {direction}=1 td={after:g}",
                          f"print {name} >> {results}"]
    lines += ["echo \"model edges: done\"", ".endc", ".end", ""]
    return "\n".join(lines)


def data_sources(codes, vdd):
    """PWL sources of D[9:0], each code set 1 ns before the falling clock edge two edges ahead of its sample."""
    lines = []
    for bit in range(10):
        level = (codes >> bit) & 1
        points = [(0.0, level[0])]
        for index in np.flatnonzero(level[1:] != level[:-1]) + 1:
            time = PROBE_START_NS + (index - 2) * PERIOD_NS + PERIOD_NS / 2 - DATA_LEAD_NS
            points += [(time - 0.2, level[index - 1]), (time, level[index])]
        words = " ".join(f"{time:g}n {vdd * value:g}" for time, value in points)
        lines += code_pwl.wrap(f"vd{bit} d{bit}_src 0 pwl({words})")
        lines.append(buffer(f"bd{bit}", f"d{bit}_src", f"d{bit}"))
    return lines


def clock():
    """CLK through a kit clock buffer into data_path, rising at the start of every sample."""
    return [f"vclk clk_src 0 pulse(0 {{vdd}} {PROBE_START_NS - 2 * PERIOD_NS:g}n 0.2n 0.2n "
            f"{PERIOD_NS / 2 - 0.2:g}n {PERIOD_NS:g}n)",
            "xbclk clk_src 0 0 logic logic clk sky130_fd_sc_hd__clkbuf_4",
            "xdata d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 clk tm0 tm1 tm2 tm3 tm4 tm5 tm6 tb0 tb1 tb2 tb3 tb4 tb5 tb6 logic 0 "
            "data_path"]


def edge_times(codes=EDGE_CODES):
    """Clock edges that put the first rising and the first falling code on the switches."""
    codes = np.array(codes)
    first = [np.flatnonzero(np.diff(codes) > 0)[0] + 1, np.flatnonzero(np.diff(codes) < 0)[0] + 1]
    return [(PROBE_START_NS + index * PERIOD_NS) * 1e-9 for index in first]


def edge_figures(values, codes=EDGE_CODES):
    """Mean delay from the clock edge to 50 % and mean 20-80 % time of the rising and of the falling edges.

        delay = t(50 %) - t(clock edge that applies the code),   ramp = (t(80 %) - t(20 %)) / 0.6
    """
    rising, falling = edge_times(codes)
    edges = {}
    for direction, start in (("rise", rising), ("fall", falling)):
        delays = np.array([values[f"{node}_{direction}50"] for node in SWITCH_INPUTS]) - start
        ramps = np.array([values[f"{node}_{direction}80"] - values[f"{node}_{direction}20"] for node in SWITCH_INPUTS])
        if direction == "fall":
            ramps = -ramps
        if np.any(delays <= 0) or np.any(delays >= PERIOD_NS * 1e-9 / 2) or np.any(ramps <= 0):
            raise ValueError(f"a switch input's {direction} edge is not where its clock edge puts it")
        edges[direction] = (delays.mean(), ramps.mean() / 0.6, np.ptp(delays))
    return edges


def switch_sources(codes, vdd, edges):
    """PWL sources at the switch inputs with the edges of data_path's retiming flops."""
    lines = []
    for node, level in zip(SWITCH_INPUTS, [(codes >> transfer.BITS) > unit for unit in range(transfer.UNITS)]
                           + [(codes >> bit) & 1 == 1 for bit in range(transfer.BITS)]):
        points = [(0.0, level[0])]
        for index in np.flatnonzero(level[1:] != level[:-1]) + 1:
            delay, ramp, _ = edges["rise" if level[index] else "fall"]
            middle = PROBE_START_NS * 1e-9 + index * PERIOD_NS * 1e-9 + delay
            points += [(middle - ramp / 2, level[index - 1]), (middle + ramp / 2, level[index])]
        words = " ".join(f"{time * 1e9:.4f}n {vdd * value:g}" for time, value in points)
        lines += code_pwl.wrap(f"v{node} {node} 0 pwl({words})")
    return lines


# every analog block but data_path with nominal devices, the switch inputs stepped through the probe codes
# The switch inputs get the edges of data_path's flops, because they set the charge of a step. data_path
# itself would cost six times the simulation time.
def step_deck(env, waveform, edges):
    vdd = float(env["SIGNOFF_VDD"])
    codes = probe_codes()
    stop = PROBE_START_NS + codes.size * PERIOD_NS
    lines = [preamble("model steps: step charge of the analog path into its load, nominal devices", env, False)]
    lines += ["* supplies", "vdda vdda 0 {vdd}", "vddh vddh 0 {vddh}", "vdump vdump 0 {vddh}", "vlogic logic 0 {vdd}",
              "iref vdda iref 10u", "rref vdda iref 100meg", "vhigh high_src 0 {vdd}", ""]
    lines += [f"* {codes.size} codes, code k on the switches from the clock edge at {PROBE_START_NS:g} ns + k x "
              f"{PERIOD_NS:g} ns"]
    lines += switch_sources(codes, vdd, edges)
    lines += ["", "* FSTRIM 16, trims at 8, normal operation",
              buffer("bfs4", "high_src", "fs4"), buffer("blo", "0", "lo"), buffer("bhi", "high_src", "hi")]
    lines += blocks() + ["", ".control", "set num_threads=1",
                         "option klu reltol=1e-4 abstol=1e-13 vntol=1e-7",
                         "save i(vsense)", f"tran 0.1n {stop:g}n 0 2n",
                         "set numdgt=12", "let pin = -i(vsense)", f"wrdata {waveform} pin",
                         "echo \"model steps: done\"", ".endc", ".end", ""]
    return "\n".join(lines)


def simulate(env, name, text):
    """Write a deck, run it, and refuse the run if ngspice reports a failure."""
    folder = pathlib.Path(env["SIGNOFF_DIR"])
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    print(f"model: running {name}", flush=True)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise RuntimeError(f"{name}: ngspice exited with {result.returncode}, see {name}.log")
    failures = [line for line in log.splitlines() if FAILURE.search(line)]
    if failures:
        raise RuntimeError(f"{name}: {failures[0].strip()} (see {name}.log)")
    return folder / f"{name}.txt"


def static_figures(values):
    units = [[values[f"unit{unit}_code{code}"] for code in range(calibration.TRIM_CODES)]
             for unit in range(transfer.UNITS)]
    binaries = readout.series(values, "binary", transfer.BITS)
    half = values["extra_and_half"] - values["extra"]
    return np.array(units), np.array(binaries), values["extra"], half, values["keepalive"]


def cell_sigma(values):
    currents = np.array(readout.series(values, "cell", SIGMA_CELLS))
    if np.any(currents <= 0):
        raise ValueError("a unit cell carries no current")
    return currents.std(ddof=1) / currents.mean(), currents.mean()


def comparator_figures(values):
    loads = np.array(readout.series(values, "load", COMPARATORS))
    mismatch = np.array(readout.series(values, "mismatch", COMPARATORS))
    low = np.array(readout.series(values, "vin_low", COMPARATORS))
    high = np.array(readout.series(values, "vin_high", COMPARATORS))
    for copy in range(COMPARATORS):
        if values[f"tried_low{copy}"] != 1 or values[f"tried_high{copy}"] != 1:
            raise ValueError(f"comparator {copy} decided one way over the whole search range")

    # refuse copies that came out of one draw, as they would if the seed option were not honoured
    if len(set(mismatch)) < COMPARATORS:
        raise ValueError("two comparator copies have the same load mismatch, so they share one draw")
    if np.any(loads <= 0):
        raise ValueError("a sense load is not positive")
    offsets = (low + high) / 2
    relative = -mismatch / (loads * SENSE_CURRENT)
    return loads.mean(), relative, offsets, np.max(high - low)


def noise_figure(values):
    missing = [name for name in ("sense_a", "sense_b", "sense_noise") if name not in values]
    if missing:
        raise ValueError(f"missing {', '.join(missing)}")

    # both inputs must sit at one operating point, or the deck reads some other node
    if not abs(values["sense_a"] - values["sense_b"]) < 0.1:
        raise ValueError(f"sense nodes at {values['sense_a']} and {values['sense_b']} V are not one comparator input")

    noise = values["sense_noise"]
    if not noise > 0:
        raise ValueError(f"sense noise is {noise} V rms")
    return noise


def output_figures(values, time, volts):
    r_out = values["raise_v"] / values["raise_a"]
    tau = settling.time_constant(time, volts, 10.2e-9, 210e-9, values["full_v"])
    tail_v = settling.tail(time, volts, 10.2e-9, 210.2e-9, values["zero_v"], values["full_v"], np.array(TAIL_NS) * 1e-9)
    tail = -tail_v / transfer.LOAD_OHM
    return r_out, tau, tail


def step_figures(time, pin, codes):
    """Settled segment currents from the rising staircase, and the step charge fitted to every sample.

        I(c)      = I_keep + units on + binaries on,   from the settled ends of the staircase's holds
        charge(k) = (pin(k) - I(c_k)) T
    """
    start, period = PROBE_START_NS * 1e-9, PERIOD_NS * 1e-9
    averages = sine.period_values(time, pin, start, period, codes.size)
    settled = sine.period_values(time, pin, start, period, codes.size, SETTLED_NS * 1e-9)

    # settled current at the end of each level's hold
    held = {}
    for index in range(1, codes.size):
        if codes[index] == codes[index - 1] and index >= PROBE_LEAD:
            held[int(codes[index])] = settled[index]
    missing = [level for level in PROBE_LEVELS if level not in held]
    if missing:
        raise ValueError(f"the probe holds no level {', '.join(map(str, missing))}")
    keepalive = held[0]
    binaries = [held[1 << bit] - keepalive for bit in range(transfer.BITS)]
    edges = [transfer.UNIT_CODE * unit for unit in range(transfer.UNITS + 1)]
    units = [held[high] - held[low] for low, high in zip(edges, edges[1:])]
    if min(units + binaries + [keepalive]) <= 0:
        raise ValueError("a segment carries no current in the step run")
    currents = transfer.static_sum(units, binaries, keepalive)
    superposition = (held[transfer.CODES - 1] - currents[-1]) / LSB

    # charge of every step
    charges = (averages - currents[codes]) * period
    step_charge, residue = dynamics.fit(codes, charges)
    return step_charge, residue / (LSB * period), superposition


def predictions(curve, step_charge):
    """SFDR of the averages and the two-tap residue of every record of make sine, for one static curve."""
    figures = {}
    for record in spectrum.RECORDS:
        load = draws.record_averages(curve, step_charge, record)
        residue = spectrum.residue(load, record.codes(), record.cycles)
        figures[record.name] = (spectrum.sfdr(load, record.cycles, record.samples)[0], residue)
    return figures


def run_blocks(env):
    """Every block run of the bench, in its run folder."""
    simulate(env, "static", static_deck(env, "static.txt"))
    simulate(env, "cells", cells_deck(env, "cells.txt"))
    for copy in range(COMPARATORS):
        name = f"comparator{copy}"
        simulate(env, name, comparator_deck(env, f"{name}.txt", copy))
    simulate(env, "noise", noise_deck(env, "noise.txt"))
    simulate(env, "output", output_deck(env, "output"))
    edges = edge_figures(readout.read(simulate(env, "edges", edge_deck(env, "edges.txt"))))
    simulate(env, "steps", step_deck(env, "steps_wave.txt", edges))


def read_runs(folder):
    """The model's parameters and block figures from the files of the block runs in a folder."""
    folder = pathlib.Path(folder)
    static = readout.read(folder / "static.txt")
    cells = readout.read(folder / "cells.txt")
    comparators = {}
    for copy in range(COMPARATORS):
        comparators.update(readout.read(folder / f"comparator{copy}.txt"))
    noise = readout.read(folder / "noise.txt", ("sense_a", "sense_b", "sense_noise"))
    output = readout.read(folder / "output.txt", ("zero_a", "zero_v", "full_a", "full_v", "raise_a", "raise_v"))
    time, (volts, _) = settling.read_waveform(folder / "output_wave.txt")
    edge_values = readout.read(folder / "edges.txt")
    step_time, (step_pin,) = settling.read_waveform(folder / "steps_wave.txt", columns=1)

    units, binaries, extra, half, keepalive = static_figures(static)
    sigma, cell_mean = cell_sigma(cells)
    load_ohm, load_mismatch, offsets, resolution = comparator_figures(comparators)
    r_out, tau, tail = output_figures(output, time, volts)
    noise_v = noise_figure(noise)
    edges = edge_figures(edge_values)
    step_charge, step_residue, superposition = step_figures(step_time, step_pin, probe_codes())

    params = draws.Parameters(
        unit_codes=units, binaries=binaries, extra_lsb=extra, half_step=half, keepalive=keepalive,
        r_out=r_out, v_ref=output["full_v"], step_charge=step_charge, cell_sigma=sigma, load_ohm=load_ohm,
        load_mismatch_sigma=load_mismatch.std(ddof=1), offset_sigma_v=offsets.std(ddof=1), noise_v=noise_v,
        load_mismatch_mean=load_mismatch.mean(), offset_mean_v=offsets.mean()).check()
    blocks = dict(cell_mean=cell_mean, load_mismatch=load_mismatch, offsets=offsets, resolution=resolution,
                  tau=tau, tail=tail, edges=edges, step_residue=step_residue, superposition=superposition,
                  output=output, time=time, volts=volts)
    return params, blocks


def main():
    env = environment()
    corner, seed = env["SIGNOFF_CORNER"], env["SIGNOFF_SEED"]
    run_blocks(env)
    params, blocks = read_runs(env["SIGNOFF_DIR"])
    units, binaries, keepalive, sigma = params.unit_codes, params.binaries, params.keepalive, params.cell_sigma
    load_ohm, load_mismatch, offsets = params.load_ohm, blocks["load_mismatch"], blocks["offsets"]
    resolution, cell_mean, noise_v, r_out = blocks["resolution"], blocks["cell_mean"], params.noise_v, params.r_out
    tau, tail, half = blocks["tau"], blocks["tail"], params.half_step
    edges, step_charge = blocks["edges"], params.step_charge
    step_residue, superposition = blocks["step_residue"], blocks["superposition"]

    # block figures
    trim_step = (units[:, 15] - units[:, 0]) / 15
    print(f"model: unit cells {cell_mean * 1e9:.2f} nA mean, sigma {sigma * 100:.3f} %")
    print(f"model: trim step {trim_step.mean() / LSB:.4f} LSB mean, "
          f"{trim_step.min() / LSB:.4f} to {trim_step.max() / LSB:.4f} LSB over the units")
    print(f"model: sense load {load_ohm / 1e3:.2f} kOhm, mismatch sigma {load_mismatch.std(ddof=1) * 100:.3f} %, "
          f"offset sigma {offsets.std(ddof=1) * 1e3:.3f} mV over {COMPARATORS} copies (bisection to "
          f"{resolution * 1e3:.2f} mV), noise {noise_v * 1e3:.2f} mV rms")
    print(f"model: output resistance {r_out / 1e6:.1f} MOhm, tau {tau * 1e9:.3f} ns, tail at "
          + ", ".join(f"{delay} ns {value / LSB:+.3f}" for delay, value in zip(TAIL_NS, tail)) + " LSB")
    print(f"unit_sigma_pct = {sigma * 100:.4f}")
    print(f"trim_step_lsb = {trim_step.mean() / LSB:.5f}")
    print(f"sense_step_mv = {trim_step.mean() * load_ohm * 1e3:.4f}")
    print(f"half_step_lsb = {half / LSB:.5f}")
    print(f"keepalive_lsb = {keepalive / LSB:.5f}")
    print(f"offset_sigma_mv = {offsets.std(ddof=1) * 1e3:.4f}")
    print(f"sense_noise_mv = {noise_v * 1e3:.4f}")
    print(f"load_mismatch_sigma_pct = {load_mismatch.std(ddof=1) * 100:.5f}")
    print(f"r_out_mohm = {r_out / 1e6:.3f}")
    print(f"tau_ns = {tau * 1e9:.4f}")
    print(f"tail_40ns_lsb = {tail[TAIL_NS.index(40)] / LSB:.5f}")

    # step charge
    for direction, (delay, ramp, spread) in edges.items():
        print(f"model: switch inputs {direction} at {delay * 1e12:.0f} ps after the clock edge "
              f"({spread * 1e12:.0f} ps spread over the {len(SWITCH_INPUTS)} inputs), ramp {ramp * 1e12:.0f} ps")
    knots = ", ".join(f"{knot}: {rise / CHARGE_UNIT:+.3f} {fall / CHARGE_UNIT:+.3f}"
                      for knot, rise, fall in zip(step_charge.knots, step_charge.rise, step_charge.fall))
    print(f"model: step charge H_rise H_fall at each knot in LSB x 100 ns, {knots}")
    print(f"model: step run, superposition at full scale {superposition:+.4f} LSB, fit leaves "
          f"{np.sqrt(np.mean(step_residue ** 2)):.4f} LSB rms and {np.max(np.abs(step_residue)):.4f} LSB at worst "
          f"of a sample average over {step_residue.size} steps")
    print(f"step_fit_rms_lsb = {np.sqrt(np.mean(step_residue ** 2)):.5f}")

    # nominal records of make sine
    nominal = draws.curve(params, units, calibration.preset_trims(transfer.UNITS), binaries, keepalive)
    for record in spectrum.RECORDS:
        sfdr, residue = predictions(nominal, step_charge)[record.name]
        levels = ", ".join(f"{harmonic}: {level:.1f}" for harmonic, level in residue.levels_dbc.items())
        print(f"model: nominal {record.name}, SFDR {sfdr:.2f} dBc of the averages, residue {residue.rms_lsb:.4f} LSB "
              f"rms, harmonics in dBc {levels}")
        suffix = RECORD_SUFFIX[record.name]
        print(f"sfdr_nominal{suffix}_dbc = {sfdr:.3f}")
        print(f"residue{suffix}_rms_lsb = {residue.rms_lsb:.5f}")
        print(f"residue{suffix}_dbc = {residue.dbc:.3f}")

    # mismatch draws
    print(f"model: {draws.DRAWS} draws at {corner}, seed {seed}", flush=True)
    result = draws.run(params, draws.generator(corner, seed))
    counts = np.bincount(result.trims.ravel(), minlength=calibration.TRIM_CODES)
    print("model: stored trim codes " + " ".join(f"{code}:{count}" for code, count in enumerate(counts) if count))
    figures = {"dnl": result.dnl, "inl": result.inl, "dnl_untrimmed": result.dnl_untrimmed,
               "inl_untrimmed": result.inl_untrimmed}
    for name, worst in figures.items():
        print(f"model: {name} median {np.median(worst):.4f} LSB, worst draw {worst.max():.4f} LSB")
        print(f"{name}_p99_lsb = {np.percentile(worst, 99):.4f}")
    for record in spectrum.RECORDS:
        sfdr = result.sfdr_db[record.name]
        print(f"model: {record.name} SFDR median {np.median(sfdr):.2f} dBc, worst draw {sfdr.min():.2f} dBc")
    print(f"sfdr_p1_dbc = {np.percentile(result.sfdr_db['sine'], 1):.3f}")
    print(f"sfdr_234k_dbc = {np.percentile(result.sfdr_db['sine_234k'], 1):.3f}")
    print(f"sfdr_1m_dbc = {np.percentile(result.sfdr_db['sine_1m'], 1):.3f}")
    print(f"trim_mean_code = {result.trims.mean():.4f}")

    # the sequencer's full-scale codes through the DAC
    print("model: sequencer codes at full scale through the calibrated draws", flush=True)
    for khz, sfdr in draws.sequencer_sfdr(result.trimmed, step_charge).items():
        samples, count = draws.sequencer_plan(khz, draws.DRAWS)
        print(f"model: sequencer at {khz} kHz, {samples} samples, {count} draws: SFDR median {np.median(sfdr):.2f} dBc, "
              f"1st percentile {np.percentile(sfdr, 1):.2f} dBc")
        print(f"sequencer_{khz}k_median_dbc = {np.median(sfdr):.3f}")
        print(f"sequencer_{khz}k_p1_dbc = {np.percentile(sfdr, 1):.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (OSError, RuntimeError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
