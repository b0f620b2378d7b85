# Calibration bench tests
import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
VDD = 1.8

spec = importlib.util.spec_from_file_location("calibration", ROOT / "benches" / "calibration.py")
calibration = importlib.util.module_from_spec(spec)
spec.loader.exec_module(calibration)
Fault = calibration.BenchFault


# port order

def test_port_order_reads_the_header():
    ports = calibration.port_order((CASES / "cosim_ports.h").read_text())
    assert ports == [("input", "inputs", 2, 0), ("output", "controls", 11, 0), ("output", "trim", 27, 0)]
    calibration.check_wiring(ports)


def test_port_order_refuses_a_port_over_31_bits():
    with pytest.raises(Fault, match="40 bits"):
        calibration.port_order((CASES / "cosim_ports_wide.h").read_text())


def test_port_order_refuses_a_header_without_ports():
    with pytest.raises(Fault, match="no port"):
        calibration.port_order("class Vlng {};\n")


def test_wiring_catches_swapped_outputs():
    swapped = [("input", "inputs", 2, 0), ("output", "trim", 27, 0), ("output", "controls", 11, 0)]
    with pytest.raises(Fault, match="not the order"):
        calibration.check_wiring(swapped)


# waveform tables

def write_table(path, names, rows):
    path.write_text(" ".join(names) + "\n" + "".join(" ".join(f"{value:.9e}" for value in row) + "\n" for row in rows))
    return path


def test_read_table_known_columns(tmp_path):
    table = calibration.read_table(write_table(tmp_path / "wave.txt", ["time", "v(a)"], [[0, 1.0], [1e-9, 2.0]]))
    assert table["v(a)"] == [1.0, 2.0]
    assert calibration.value_at(table["time"], table["v(a)"], 0.25e-9) == pytest.approx(1.25)


def test_read_table_refuses_a_short_row(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("time v(a)\n0 1\n1e-9\n")
    with pytest.raises(Fault, match="fields"):
        calibration.read_table(path)


def test_read_table_refuses_an_empty_file(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("")
    with pytest.raises(Fault, match="no data"):
        calibration.read_table(path)


# co-simulated passes

NAMES = ["time", "v(xh.sel0)", "v(xh.sel1)", "v(xh.stb)", "v(xh.swap)", "v(decision)"] + [f"v(xh.t{bit})" for bit in range(4)]


def search_wave(path, balance, offset=0.0, order=(0, 1), stray_fall=False):
    """Waveform of one unit's search at 2 MHz, as steer_cal drives it, for a unit that balances at
    `balance` steps with a comparator offset of `offset` steps."""
    decide = calibration.search.step_comparator(balance, offset)
    rows, time = [], 0.0
    state = {"sel0": 0, "sel1": 0, "stb": 0, "swap": 0, "decision": 0, "code": 8}

    def hold(duration):
        nonlocal time
        for step in range(10):
            rows.append([time + duration * step / 10, state["sel0"] * VDD, state["sel1"] * VDD, state["stb"] * VDD,
                         state["swap"] * VDD, state["decision"] * VDD] + [((state["code"] >> bit) & 1) * VDD for bit in range(4)])
        time += duration

    state["stb"] = int(stray_fall)
    hold(1e-6)
    state["sel0"] = 1
    if stray_fall:
        # the unit before ends its last strobe on the edge that selects this one
        hold(10e-9)
        state["stb"] = 0
    for swap in order:
        state["swap"] = swap
        hold(1e-6)
        kept = 0
        for bit in (3, 2, 1, 0):
            state["code"] = kept | (1 << bit)
            hold(750e-9)
            state["stb"] = 1
            state["decision"] = int(decide(state["code"], swap))
            hold(250e-9)
            state["stb"] = 0
            if not state["decision"] ^ swap:
                kept = state["code"]
        state["code"] = 8 if swap == order[0] else kept
        if swap == order[0]:
            first = kept
    state["code"] = calibration.search.combine(first, kept) if order == (0, 1) else 8
    state["sel0"], state["sel1"] = 0, 1
    hold(1e-6)
    return calibration.read_table(write_table(path, NAMES, rows))


def test_pass_codes_known_answer(tmp_path):
    wave = search_wave(tmp_path / "wave.txt", balance=5.3, offset=1.2)
    found, stored, start = calibration.trials(wave, VDD)
    assert [code for _, code, _, _ in found] == [8, 4, 6, 5, 8, 4, 6, 7]
    assert calibration.pass_codes(found) == (4, 6)
    assert stored == 5
    assert start == pytest.approx(1e-6, abs=0.2e-6)


def test_pass_codes_ignore_the_strobe_of_the_unit_before(tmp_path):
    wave = search_wave(tmp_path / "wave.txt", balance=5.3, offset=1.2, stray_fall=True)
    found, stored, _ = calibration.trials(wave, VDD)
    assert calibration.pass_codes(found) == (4, 6)
    assert stored == 5


def test_pass_codes_catch_pass_b_first(tmp_path):
    wave = search_wave(tmp_path / "wave.txt", balance=5.3, order=(1, 0))
    found, _, _ = calibration.trials(wave, VDD)
    with pytest.raises(Fault, match="pass B strobes come before"):
        calibration.pass_codes(found)


def test_pass_codes_catch_a_wrong_trial():
    found = [(1e-6, 8, 0, 1), (2e-6, 12, 0, 0), (3e-6, 2, 0, 0), (4e-6, 1, 0, 0)]
    found += [(5e-6 + k * 1e-6, code, 1, 1) for k, code in enumerate([8, 12, 14, 15])]
    with pytest.raises(Fault, match="tried code 12"):
        calibration.pass_codes(found)


def test_settling_window_sits_before_the_first_strobe_of_pass_b(tmp_path):
    wave = search_wave(tmp_path / "wave.txt", balance=5.3, offset=1.2)
    found, _, _ = calibration.trials(wave, VDD)
    first_b = next(when for when, _, swap, _ in found if swap)
    start, stop = calibration.settling_window(wave, VDD, found)
    assert start == pytest.approx(first_b - 1.75e-6 + 0.75e-6, abs=60e-9)
    assert stop == pytest.approx(first_b - 50e-9, abs=1e-12)


def test_settling_window_refuses_a_run_without_pass_b(tmp_path):
    wave = search_wave(tmp_path / "wave.txt", balance=5.3, offset=1.2)
    found, _, _ = calibration.trials(wave, VDD)
    with pytest.raises(Fault, match="no strobe in pass B"):
        calibration.settling_window(wave, VDD, [entry for entry in found if not entry[2]])


def test_cosim_currents_known_answer(tmp_path):
    # pass B: the reference on load A (45 kOhm), the unit on load B (44 kOhm)
    names = ["time", "v(vdump)", f"v({calibration.SA})", f"v({calibration.SB})", "i(vdump)"]
    rows = [[k * 1e-7, 3.3, 3.3 - 32e-6 * 45e3, 3.3 - 33e-6 * 44e3, -65e-6] for k in range(20)]
    wave = calibration.read_table(write_table(tmp_path / "wave.txt", names, rows))
    unit, reference = calibration.cosim_currents(wave, 0.5e-6, 1.5e-6, 45 / 44)
    assert unit == pytest.approx(33e-6, rel=1e-6)
    assert reference == pytest.approx(32e-6, rel=1e-6)


def test_trials_refuse_a_run_that_never_stores(tmp_path):
    rows = [[k * 1e-7, VDD * (k > 3), 0, 0, 0, 0, 0, 0, 0, VDD] for k in range(20)]
    wave = calibration.read_table(write_table(tmp_path / "wave.txt", NAMES, rows))
    with pytest.raises(Fault, match="SEL0 never fell"):
        calibration.trials(wave, VDD)


# static trials and the model code

def test_static_trials_known_answer():
    rows = calibration.read_trials(CASES / "calibration_trials.txt", VDD)
    assert [(row["swap"], row["code"]) for row in rows] == [(0, 8), (0, 4), (0, 6), (0, 5), (1, 8), (1, 4), (1, 6), (1, 7)]
    assert calibration.model_codes(rows) == (5, 4, 6)
    low, high = calibration.offset_bracket(rows)
    assert low == pytest.approx(-0.236682e-3, abs=1e-10)
    assert high == pytest.approx(1.30241e-3, abs=1e-10)


# dump currents from the sense loads
# The case file was written for loads of 44019.3 and 43953.5 Ohm, a reference of 32.1868 uA and the unit
# currents below, each on load A in pass A and on load B in pass B.

UNIT_CURRENTS = {(0, 8): 32.3623e-6, (0, 4): 32.1091e-6, (0, 6): 32.2296e-6, (0, 5): 32.1664e-6,
                 (1, 8): 32.3623e-6, (1, 4): 32.1091e-6, (1, 6): 32.2296e-6, (1, 7): 32.2925e-6}


def test_dump_currents_known_answer():
    rows = calibration.read_trials(CASES / "calibration_trials.txt", VDD)
    assert calibration.load_ratio(rows) == pytest.approx(44019.3 / 43953.5, rel=1e-6)
    for row in rows:
        assert row["unit"] == pytest.approx(UNIT_CURRENTS[(row["swap"], row["code"])], abs=0.05e-9)
        assert row["reference"] == pytest.approx(32.1868e-6, abs=0.05e-9)


def test_dump_currents_follow_the_exchanged_loads():
    # unit 1 uA above the reference, loads 10% apart: pass B must not read the reference as the unit
    ratio = 1.1
    unit, reference = calibration.split(65e-6, 33e-6 * 1.1 * 44e3, 32e-6 * 44e3, 0, ratio)
    assert (unit, reference) == (pytest.approx(33e-6, rel=1e-9), pytest.approx(32e-6, rel=1e-9))
    unit, reference = calibration.split(65e-6, 32e-6 * 1.1 * 44e3, 33e-6 * 44e3, 1, ratio)
    assert (unit, reference) == (pytest.approx(33e-6, rel=1e-9), pytest.approx(32e-6, rel=1e-9))


def test_load_ratio_does_not_depend_on_the_currents():
    rows = [{"swap": swap, "code": 8, "vdump": 3.3, "sa": 3.3 - current_a * 45e3, "sb": 3.3 - current_b * 44e3}
            for swap, current_a, current_b in ((0, 33e-6, 31e-6), (1, 31e-6, 33e-6))]
    assert calibration.load_ratio(rows) == pytest.approx(45 / 44, rel=1e-12)
    assert calibration.load_ratio(rows[::-1]) == pytest.approx(45 / 44, rel=1e-12)


def test_dump_currents_refuse_a_dead_supply():
    with pytest.raises(Fault, match="VDUMP pin"):
        calibration.split(0.0, 1.4, 1.4, 0, 1.0)


def test_dump_currents_refuse_a_sense_node_above_vdump():
    row = {"vdump": 3.3, "sa": 3.31, "sb": 1.9}
    with pytest.raises(Fault, match="no current"):
        calibration.load_drops(row)


def test_dump_currents_need_the_preset_code_in_both_passes():
    rows = calibration.read_trials(CASES / "calibration_trials.txt", VDD)
    with pytest.raises(Fault, match="pass B"):
        calibration.dump_currents([row for row in rows if not (row["swap"] == 1 and row["code"] == 8)])


def test_offset_bracket_does_not_depend_on_order():
    rows = calibration.read_trials(CASES / "calibration_trials.txt", VDD)
    assert calibration.offset_bracket(rows[::-1]) == calibration.offset_bracket(rows)


def test_offset_bracket_catches_contradicting_decisions():
    rows = [{"input": 1e-3, "decision": False}, {"input": -1e-3, "decision": True}]
    with pytest.raises(Fault, match="offset above"):
        calibration.offset_bracket(rows)


def test_model_code_refuses_a_code_never_strobed():
    rows = calibration.read_trials(CASES / "calibration_trials.txt", VDD)
    with pytest.raises(Fault, match="never strobed"):
        calibration.model_codes([row for row in rows if not (row["swap"] == 1 and row["code"] == 7)])


def test_static_trials_refuse_a_garbled_file():
    with pytest.raises(Fault, match="fields"):
        calibration.read_trials(CASES / "calibration_trials_garbled.txt", VDD)


def test_static_trials_refuse_a_missing_file(tmp_path):
    with pytest.raises(Fault, match="missing"):
        calibration.read_trials(tmp_path / "trials.txt", VDD)


def test_static_trials_refuse_a_level_between_rails(tmp_path):
    path = tmp_path / "trials.txt"
    path.write_text("0 0 0 0 1.8 0.9 1.88 0.001 3.3 6.4e-05\n")
    with pytest.raises(Fault, match="between the rails"):
        calibration.read_trials(path, VDD)


def test_balance_code_known_answer():
    currents = {4: 32.1091e-6, 5: 32.1664e-6, 6: 32.2296e-6, 8: 32.3623e-6}
    assert calibration.balance_code(currents, 32.1868e-6) == pytest.approx(5 + 0.0204 / 0.0632, abs=1e-3)
    assert calibration.balance_code(dict(reversed(currents.items())), 32.1868e-6) == pytest.approx(5.3228, abs=1e-3)


def test_balance_code_refuses_a_falling_trim():
    with pytest.raises(Fault, match="does not rise"):
        calibration.balance_code({4: 2e-6, 8: 1e-6}, 3e-6)


# seeds and the walking one

def test_seed_skew():
    assert calibration.seed_skew("1") == "unit"
    assert calibration.seed_skew("2") == "reference"
    assert calibration.seed_skew("") == "unit"
    with pytest.raises(Fault, match="not a number"):
        calibration.seed_skew("one")


def walk_wave(path, swap_pins=False):
    nodes = calibration.trim_nodes(1) + calibration.CONTROL_NODES
    rows = []
    for tenth in range(0, 4250, 5):
        time = tenth * 1e-9
        position = int(time // 100e-9) if time >= 100e-9 else 0
        levels = [VDD * (position == index + 1) for index in range(len(nodes))]
        if time > 4120e-9:
            levels = [VDD - level for level in levels]
        if swap_pins:
            levels[0], levels[1] = levels[1], levels[0]
        rows.append([time] + levels)
    return calibration.read_table(write_table(path, ["time"] + [f"v({node})" for node in nodes], rows))


def test_walk_passes_with_every_pin_in_place(tmp_path):
    assert calibration.check_walk(walk_wave(tmp_path / "walk.txt"), VDD) == 40


def test_walk_catches_two_swapped_pins(tmp_path):
    with pytest.raises(Fault, match="bit 0 of"):
        calibration.check_walk(walk_wave(tmp_path / "walk.txt", swap_pins=True), VDD)
