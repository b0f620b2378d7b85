# Model bench
import importlib.util
import pathlib

import numpy as np
import pytest

from model import dynamics, transfer

ROOT = pathlib.Path(__file__).resolve().parents[1]
LSB = 250e-9


def load(name):
    spec = importlib.util.spec_from_file_location(f"{name}_bench", ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


bench = load("model")


# model bench

def test_cell_sigma_of_known_currents():
    currents = 250e-9 * (1 + 0.01 * np.tile([-1.0, 1.0], bench.SIGMA_CELLS // 2))
    values = {f"cell{index}": value for index, value in enumerate(currents)}
    sigma, mean = bench.cell_sigma(values)
    expected = 0.01 * np.sqrt(bench.SIGMA_CELLS / (bench.SIGMA_CELLS - 1))
    assert sigma == pytest.approx(expected, rel=1e-9)
    assert mean == pytest.approx(250e-9)


def test_missing_cell_fails():
    values = {f"cell{index}": 250e-9 for index in range(bench.SIGMA_CELLS - 1)}
    with pytest.raises(ValueError, match="missing"):
        bench.cell_sigma(values)


def comparator_values(offsets_mv, mismatch_mv=None):
    values = {}
    mismatch_mv = mismatch_mv if mismatch_mv is not None else [0.0] * bench.COMPARATORS
    for copy, (offset, mismatch) in enumerate(zip(offsets_mv, mismatch_mv)):
        values.update({f"load{copy}": 44e3, f"mismatch{copy}": mismatch * 1e-3,
                       f"vin_low{copy}": (offset - 0.2) * 1e-3, f"vin_high{copy}": (offset + 0.2) * 1e-3,
                       f"tried_low{copy}": 1, f"tried_high{copy}": 1})
    return values


def test_comparator_offsets_are_the_middle_of_each_bracket():
    offsets = np.linspace(-2.0, 3.0, bench.COMPARATORS)
    mismatch = np.linspace(1.0, -1.5, bench.COMPARATORS)
    load_ohm, relative, found, resolution = bench.comparator_figures(comparator_values(offsets, mismatch))
    assert load_ohm == pytest.approx(44e3)
    assert found * 1e3 == pytest.approx(offsets)
    assert resolution == pytest.approx(0.4e-3)

    # v(SA) - v(SB) of +1 mV at 32 uA means load A is the smaller one
    assert relative[0] == pytest.approx(-1e-3 / (44e3 * 32e-6))


def test_comparator_that_never_changed_its_mind_fails():
    values = comparator_values([0.5] * bench.COMPARATORS)
    values["tried_high2"] = 0
    with pytest.raises(ValueError, match="comparator 2"):
        bench.comparator_figures(values)


def test_comparator_copies_from_one_draw_fail():
    values = comparator_values(np.linspace(-2.0, 3.0, bench.COMPARATORS), np.linspace(1.0, -1.5, bench.COMPARATORS))
    values["mismatch7"] = values["mismatch3"]
    with pytest.raises(ValueError, match="one draw"):
        bench.comparator_figures(values)


def deck_environment(tmp_path, seed="2"):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt sky130_fd_sc_hd__buf_2 A VGND VNB VPB VPWR X\n.ends\n")
    return {"SIGNOFF_HEADER": str(tmp_path / "header.spice"), "SIGNOFF_NETLIST": str(netlist),
            "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_CORNER": "tt", "SIGNOFF_SEED": seed, "SIGNOFF_VDD": "1.8"}


def test_each_comparator_copy_has_its_own_seed_ahead_of_the_header(tmp_path):
    env = deck_environment(tmp_path)
    decks = [bench.comparator_deck(env, f"comparator{copy}.txt", copy).splitlines() for copy in range(3)]
    assert [deck[1] for deck in decks] == [".option seed=2001", ".option seed=2002", ".option seed=2003"]
    assert decks[0][2] == f".include {env['SIGNOFF_HEADER']}"
    other = bench.comparator_deck(deck_environment(tmp_path, "3"), "comparator0.txt", 0).splitlines()
    assert other[1] == ".option seed=3001"


# sense noise

def test_noise_deck_reads_the_comparator_input_while_calibrating(tmp_path):
    lines = bench.noise_deck(deck_environment(tmp_path), "noise.txt").splitlines()
    assert ".param MC_MM_SWITCH=0" in lines
    assert lines.index("option sparse") < lines.index("noise v(xsense.sa, xsense.sb) iprobe dec 10 10 1g")
    assert "xsense drm drb vdump swap bypass_n strobe decision vdda vddh 0 cal_sense" in lines
    switch = next(line for line in lines if line.startswith("xswitch ")).split()
    assert switch[15:23] == ["cal", "sel0", "lo", "lo", "lo", "lo", "lo", "lo"]
    source = next(line for line in lines if line.startswith("xsrc ")).split()
    assert source[3:7] == ["lo", "lo", "lo", "hi"]


NOISE_RESULTS = "# model noise\nsense_a = 1.886045\nsense_b = 1.884762\nsense_noise = 3.167032e-04\n"


def test_noise_figure_of_a_results_file():
    values = bench.readout.parse(NOISE_RESULTS, ("sense_a", "sense_b", "sense_noise"))
    assert bench.noise_figure(values) == pytest.approx(0.3167032e-3, rel=1e-9)


def test_noise_of_a_node_off_the_comparator_input_fails():
    values = bench.readout.parse(NOISE_RESULTS.replace("sense_a = 1.886045", "sense_a = 0"))
    with pytest.raises(ValueError, match="not one comparator input"):
        bench.noise_figure(values)


@pytest.mark.parametrize("text", ["# model noise\n", "sense_noise = nan\n", "sense_noise = -nan\n",
                                  "sense_noise = \n", "sense_noise = 3.2e-04 V\n"])
def test_garbled_noise_results_fail(text):
    with pytest.raises(ValueError):
        bench.readout.parse(text, ("sense_noise",))


@pytest.mark.parametrize("noise", [0.0, -3.2e-4, float("nan")])
def test_noise_that_is_not_positive_fails(noise):
    with pytest.raises(ValueError, match="sense noise"):
        bench.noise_figure({"sense_a": 1.886, "sense_b": 1.885, "sense_noise": noise})


def test_missing_noise_fails():
    with pytest.raises(ValueError, match="missing sense_noise"):
        bench.noise_figure({"sense_a": 1.886, "sense_b": 1.885})


def test_failed_noise_analysis_voids_the_run():
    for line in ("Error: no such vector onoise_total", "noise simulation(s) aborted", "doAnalyses: TRAN:  Timestep too small"):
        assert bench.FAILURE.search(line)


def test_static_figures_take_the_half_step_from_the_difference():
    values = {f"unit{unit}_code{code}": (126 + 0.25 * code) * LSB for unit in range(7) for code in range(16)}
    values.update({f"binary{bit}": LSB * 2 ** bit for bit in range(7)})
    values.update({"keepalive": 57e-9, "extra": 250e-9, "extra_and_half": 278e-9})
    units, binaries, extra, half, keepalive = bench.static_figures(values)
    assert units.shape == (7, 16)
    assert units[3, 8] == pytest.approx(128 * LSB)
    assert half == pytest.approx(28e-9)
    assert binaries[6] == pytest.approx(64 * LSB)


def test_unknown_kit_cell_fails():
    with pytest.raises(RuntimeError, match="nokit"):
        bench.kit_cells(["sky130_fd_sc_hd__nokit_1"], "")


def test_kit_cell_already_in_the_netlist_is_left_out():
    netlist = ".subckt sky130_fd_sc_hd__buf_2 A VGND VNB VPB VPWR X\n.ends\n"
    assert bench.kit_cells(["sky130_fd_sc_hd__buf_2"], netlist) == ""
    assert bench.kit_cells(["sky130_fd_sc_hd__buf_2"], "").startswith(".subckt sky130_fd_sc_hd__buf_2 ")


def test_bench_without_its_environment_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(RuntimeError, match="SIGNOFF_DIR"):
        bench.environment()


# edges at the switch inputs

def edge_values(rise_ps=740.0, rise_ramp_ps=120.0, fall_ps=710.0, fall_ramp_ps=60.0):
    # 20, 50 and 80 % crossings of linear edges, each input on the clock edges of the first rising and
    # falling codes
    rising, falling = bench.edge_times()
    values = {}
    for node in bench.SWITCH_INPUTS:
        for direction, start, delay, ramp, sign in (("rise", rising, rise_ps, rise_ramp_ps, 1),
                                                    ("fall", falling, fall_ps, fall_ramp_ps, -1)):
            for percent in (20, 50, 80):
                offset = (percent - 50) / 100 * ramp * sign
                values[f"{node}_{direction}{percent}"] = start + (delay + offset) * 1e-12
    return values


def test_edges_of_known_crossings():
    edges = bench.edge_figures(edge_values())
    assert edges["rise"][0] == pytest.approx(740e-12, abs=1e-15)
    assert edges["rise"][1] == pytest.approx(120e-12, abs=1e-15)
    assert edges["fall"][0] == pytest.approx(710e-12, abs=1e-15)
    assert edges["fall"][1] == pytest.approx(60e-12, abs=1e-15)
    assert bench.edge_times() == pytest.approx([600e-9, 700e-9])


def test_edge_before_its_clock_or_backwards_fails():
    with pytest.raises(ValueError, match="rise"):
        bench.edge_figures(edge_values(rise_ps=-50.0))
    with pytest.raises(ValueError, match="fall"):
        bench.edge_figures(edge_values(fall_ramp_ps=-60.0))
    values = edge_values()
    del values["tb6_fall80"]
    with pytest.raises(KeyError):
        bench.edge_figures(values)


def test_switch_sources_put_each_edge_on_its_sample():
    codes = np.array([0, 0, 128, 1, 1])
    lines = " ".join(bench.switch_sources(codes, 1.8, {"rise": (0.7e-9, 0.2e-9, 0.0), "fall": (0.6e-9, 0.1e-9, 0.0)}))
    start = bench.PROBE_START_NS
    # unit 0 rises at sample 2 and falls at sample 3, bit 0 rises at sample 3
    assert f"vtm0 tm0 0 pwl(0.0000n 0 {start + 200.6:.4f}n 0 {start + 200.8:.4f}n 1.8 {start + 300.55:.4f}n 1.8 " \
           f"{start + 300.65:.4f}n 0)" in lines
    assert f"vtb0 tb0 0 pwl(0.0000n 0 {start + 300.6:.4f}n 0 {start + 300.8:.4f}n 1.8)" in lines


# step charge from the probe run

def probe_waveform(charge):
    # IOUT current of the probe held at each code's settled value, with the step charge of each sample
    # spread evenly over its first 10 ns
    codes = bench.probe_codes()
    currents = transfer.static_sum(np.full(7, 128 * LSB), LSB * 2.0 ** np.arange(7), 0.23 * LSB)
    previous, present = dynamics.steps(codes, periodic=False)
    extra = charge.charge(previous, present) / 10e-9
    period = bench.PERIOD_NS * 1e-9
    times, values = [0.0], [currents[0]]
    for index, code in enumerate(codes):
        begin = bench.PROBE_START_NS * 1e-9 + index * period
        for offset, value in ((1e-12, currents[code] + extra[index]), (10e-9 - 1e-12, currents[code] + extra[index]),
                              (10e-9 + 1e-12, currents[code]), (period - 1e-12, currents[code])):
            times.append(begin + offset)
            values.append(value)
    times.append(bench.PROBE_START_NS * 1e-9 + codes.size * period + 1e-9)
    values.append(currents[codes[-1]])
    return np.array(times), np.array(values)


def test_probe_crosses_every_knot_both_ways():
    codes = bench.probe_codes()
    previous, present = dynamics.steps(codes, periodic=False)
    matrix = dynamics.design(previous, present)
    assert np.linalg.matrix_rank(matrix) == matrix.shape[1]


def test_step_charge_of_a_known_waveform():
    knots = np.array(dynamics.KNOTS, dtype=float)
    unit = LSB * 100e-9
    truth = dynamics.StepCharge(unit * 12 * np.sqrt(knots / 1023), unit * 13 * np.sqrt(knots / 1023))
    times, values = probe_waveform(truth)
    charge, residue, superposition = bench.step_figures(times, values, bench.probe_codes())
    assert charge.rise == pytest.approx(truth.rise, rel=5e-3)
    assert charge.fall == pytest.approx(truth.fall, rel=5e-3)
    assert np.abs(residue).max() < 0.01
    assert superposition == pytest.approx(0.0, abs=0.01)


def test_step_run_without_a_hold_fails():
    times, values = probe_waveform(dynamics.StepCharge(np.zeros(16), np.zeros(16)))
    codes = bench.probe_codes().copy()
    codes[codes == 64] = 65
    with pytest.raises(ValueError, match="no level 64"):
        bench.step_figures(times, values, codes)
