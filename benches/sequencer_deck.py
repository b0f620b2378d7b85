#!/usr/bin/env python3
# Sequencer bench decks
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.append(str(ROOT / "benches"))
from code_pwl import harness_lines  # noqa: E402

PERIOD = 100e-9
FIRST_EDGE = 50e-9
RESET_EDGES = 3
ENABLE_EDGE = 7
EDGES = 21
LATENCY = 2
SETTLED = 20e-9

# edges read: two parked codes with the core running, the ramp-in and the sine
FIRST_SAMPLE = 5


def edge_time(edge):
    return FIRST_EDGE + edge * PERIOD


def schedule():
    """(RST_N, SEQ_EN) at each rising edge of CLK."""
    return [(int(edge >= RESET_EDGES), int(edge >= ENABLE_EDGE)) for edge in range(EDGES)]


def window(edge):
    """Last SETTLED of the period in which the code registered at this edge drives the switches."""
    stop = edge_time(edge + LATENCY + 1)
    return stop - SETTLED, stop


def stop_time():
    return window(EDGES - 1)[1] + 2e-9


def level_pwl(rises_at, falls_at=None):
    """PWL of a control that starts high when falls_at is given, falls there, and rises at rises_at."""
    points = []
    if falls_at is not None:
        points += ["0 {vdd}", f"{falls_at * 1e9:g}n {{vdd}}", f"{falls_at * 1e9 + 0.2:g}n 0"]
    else:
        points.append("0 0")
    points += [f"{rises_at * 1e9:g}n 0", f"{rises_at * 1e9 + 0.2:g}n {{vdd}}"]
    return f"pwl({' '.join(points)})"


def logic_models(vdd, library):
    # DAC_CODE changes 1 ns after CLK, about a flop and a short route. The 300 ps of the calibration
    # deck would leave D changing within the hold window of data_path's input flops, whose clock
    # passes two buffers more than the sequencer's.
    return f"""
* sequencer
.model seq_core d_cosim simulation="./{library}" delay=1n
.model to_logic adc_bridge in_low={0.4 * vdd:g} in_high={0.6 * vdd:g} rise_delay=1p fall_delay=1p
.model from_logic dac_bridge out_low=0 out_high={vdd:g} out_undef={0.5 * vdd:g} input_load=1f t_rise=100p t_fall=100p
"""


def circuit(vdd):
    """Harness, load, clock, controls and sequencer, without includes."""
    body = [line for line in harness_lines() if not line.startswith(".include")]
    release = edge_time(RESET_EDGES - 1) + PERIOD / 2
    enable = edge_time(ENABLE_EDGE - 1) + PERIOD / 2
    return "\n".join(body) + f"""
* CLK at 10 MHz, rising edges at {FIRST_EDGE * 1e9:g} ns + k x {PERIOD * 1e9:g} ns
vclk rclk 0 pulse(0 {{vdd}} {FIRST_EDGE * 1e9:g}n 0.2n 0.2n 49.8n {PERIOD * 1e9:g}n)

* sequencer clock, reset and enable through kit buffers
* RST_N starts high because the Verilated flops take a reset only on its falling edge. It is released
* after edge {RESET_EDGES - 1}, and SEQ_EN rises after edge {ENABLE_EDGE - 1}, each half a period from an edge.
xbseq_clk rclk 0 0 vdrv vdrv seq_clk sky130_fd_sc_hd__clkbuf_4
xbrst rrst 0 0 vdrv vdrv rst_n sky130_fd_sc_hd__buf_2
xbseq_en rseq_en 0 0 vdrv vdrv seq_en sky130_fd_sc_hd__buf_2
vrst rrst 0 {level_pwl(release, falls_at=20e-9)}
vseq_en rseq_en 0 {level_pwl(enable)}
{logic_models(vdd, "sine_seq.so")}
xseq seq_clk rst_n seq_en rd0 rd1 rd2 rd3 rd4 rd5 rd6 rd7 rd8 rd9 seq_busy seq_logic
"""


def includes(header, netlist, kit):
    return f""".include {header}
.include {netlist}
.include {ROOT}/cells/source_array.spice
.include {ROOT}/cells/steer_dac.spice
.include {ROOT}/benches/steer_harness.spice
.include {ROOT}/benches/seq_logic.spice
.include {kit}
"""


SAVED = ["load_current", "v(seq_clk)", "v(rst_n)", "v(seq_en)", "v(seq_busy)"] + [f"v(rd{bit})" for bit in range(10)]


def cosim_deck(header, netlist, kit, vdd):
    probes = " ".join(name for name in SAVED if name != "load_current") + " v(iout) v(ret)"
    return "sequencer: sine_seq co-simulated with the whole circuit\n" + includes(header, netlist, kit) + circuit(vdd) + f"""
.control
set num_threads=1
option klu reltol=1e-4 abstol=1e-13 vntol=1e-7
* ngspice lowers trtol to 1 once XSPICE devices are present, which multiplies the time steps at every
* edge. It is set back to 20, as in the calibration bench.
set xtrtol=20
save {probes}
tran 0.1n {stop_time() * 1e9:g}n 0 2n
let load_current = (v(ret) - v(iout))/1k
set wr_singlescale
set wr_vecnames
set numdgt=12
wrdata cosim_wave.txt {' '.join(SAVED)}
.endc
.end
"""


WALK_NODES = [f"rd{bit}" for bit in range(10)] + ["seq_busy"]
WALK_INVERT = 1220e-9


def walk_deck(vdd):
    return f"""sequencer: walking one through the d_cosim bridges
.include {ROOT}/benches/seq_logic.spice
{logic_models(vdd, "walk_seq.so")}
xseq seq_clk rst_n seq_en {' '.join(WALK_NODES)} seq_logic

* one bit a clock edge after reset, then SEQ_EN inverts every output
vseq_clk seq_clk 0 pulse(0 {vdd:g} 100n 0.2n 0.2n 49.8n 100n)
vrst rst_n 0 pwl(0 0 50n 0 50.2n {vdd:g})
vseq_en seq_en 0 pwl(0 0 {WALK_INVERT * 1e9:g}n 0 {WALK_INVERT * 1e9 + 0.2:g}n {vdd:g})

.control
set num_threads=1
tran 1n {WALK_INVERT * 1e9 + 50:g}n 0 5n
set wr_singlescale
set wr_vecnames
wrdata walk_wave.txt {' '.join(f'v({node})' for node in WALK_NODES)}
.endc
.end
"""
