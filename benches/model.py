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

from model import calibration, draws, readout, settling, transfer  # noqa: E402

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


def preamble(title, env, mismatch):
    netlist = pathlib.Path(env["SIGNOFF_NETLIST"])
    lines = [title, f".include {env['SIGNOFF_HEADER']}"]
    if not mismatch:
        # Centre the draws on nominal devices, because the model adds mismatch itself from the cell sigma.
        lines.append(".param MC_MM_SWITCH=0")
    lines += [f".include {netlist}", f".include {ROOT / 'cells' / 'source_array.spice'}",
              kit_cells(["sky130_fd_sc_hd__buf_2"], netlist.read_text()), ""]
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
    trims = " ".join("lo lo lo hi" for _ in range(transfer.UNITS))
    sel = " ".join("lo" for _ in range(transfer.UNITS))
    cm = " ".join(f"cm{unit}" for unit in range(transfer.UNITS))
    cb = " ".join(f"cb{bit}" for bit in range(transfer.BITS))
    tm = " ".join(f"tm{unit}" for unit in range(transfer.UNITS))
    tb = " ".join(f"tb{bit}" for bit in range(transfer.BITS))
    lines += ["", "* blocks, connected as in steer_dac",
              "xbias iref fs4 lo lo lo lo lo vbn vcn iba ibr ibd vdda 0 bias_mirror",
              f"xsrc vbn vcn {trims} lo {cm} {cb} outs dmpb vdda 0 source_array",
              f"xswitch {tm} {tb} lo {sel} {cm} {cb} outs dmpm dmpb ibd vdda 0 switch_driver",
              "xcasc outs dmpm dmpb iout drm drb outs dmpm dmpb lo iba ibr vdda vddh 0 cascode_bias",
              "xsense drm drb vdump lo lo lo decision vdda vddh 0 cal_sense",
              "xdload decision 0 0 logic logic decision_load sky130_fd_sc_hd__buf_2",
              "cw_outs outs 0 5f", "cw_dmpm dmpm 0 5f", "cw_dmpb dmpb 0 5f", "cw_ibd ibd 0 10f",
              "cw_drm drm 0 20f", "cw_drb drb 0 20f", "",
              "* load: 1 kOhm parallel 5 pF to 2.0 V", "vsense iout load 0", "rload load ret 1k", "cload load ret 5p",
              "vret ret 0 2.0", "", ".control", "set num_threads=1", "set numdgt=12",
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


def main():
    env = environment()
    corner, seed = env["SIGNOFF_CORNER"], env["SIGNOFF_SEED"]

    # block runs
    static = readout.read(simulate(env, "static", static_deck(env, "static.txt")))
    cells = readout.read(simulate(env, "cells", cells_deck(env, "cells.txt")))
    comparators = {}
    for copy in range(COMPARATORS):
        name = f"comparator{copy}"
        comparators.update(readout.read(simulate(env, name, comparator_deck(env, f"{name}.txt", copy))))
    noise = readout.read(simulate(env, "noise", noise_deck(env, "noise.txt")), ("sense_a", "sense_b", "sense_noise"))
    output_path = simulate(env, "output", output_deck(env, "output"))
    output = readout.read(output_path, ("zero_a", "zero_v", "full_a", "full_v", "raise_a", "raise_v"))
    time, (volts, _) = settling.read_waveform(output_path.with_name("output_wave.txt"))

    units, binaries, extra, half, keepalive = static_figures(static)
    sigma, cell_mean = cell_sigma(cells)
    load_ohm, load_mismatch, offsets, resolution = comparator_figures(comparators)
    r_out, tau, tail = output_figures(output, time, volts)
    noise_v = noise_figure(noise)

    params = draws.Parameters(
        unit_codes=units, binaries=binaries, extra_lsb=extra, half_step=half, keepalive=keepalive,
        r_out=r_out, v_ref=output["full_v"], tau_s=tau, tail_times_s=np.array(TAIL_NS) * 1e-9, tail_a=tail,
        tail_full_scale_a=output["full_a"] - output["zero_a"], cell_sigma=sigma, load_ohm=load_ohm,
        load_mismatch_sigma=load_mismatch.std(ddof=1), offset_sigma_v=offsets.std(ddof=1), noise_v=noise_v,
        load_mismatch_mean=load_mismatch.mean(), offset_mean_v=offsets.mean())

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
    print(f"model: sfdr median {np.median(result.sfdr_db):.2f} dBc, worst draw {result.sfdr_db.min():.2f} dBc")
    print(f"sfdr_p1_dbc = {np.percentile(result.sfdr_db, 1):.3f}")
    print(f"trim_mean_code = {result.trims.mean():.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (OSError, RuntimeError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
