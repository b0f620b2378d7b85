# Switch transition measurement tests
import importlib.util
import pathlib
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "switch_transition.py"
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("switch_transition", SCRIPT)
switch_transition = importlib.util.module_from_spec(spec)
spec.loader.exec_module(switch_transition)

VDDA = 1.8
VLOW = 0.6
STEP_NS = 0.05
RISE_EDGE_NS = 20.0
FALL_EDGE_NS = 170.0
END_NS = 320.0


def ramp(time, start, stop, begin, end):
    # linear from begin to end between start and stop, flat outside
    return np.interp(time, [start, stop], [begin, end])


def segment_gates(time, rise_ns=(0.4, 0.4), fall_ns=(1.2, 1.2), fall_delay_ns=(0.25, 0.25), low=None):
    """GO and GD of one segment: each rising gate ramps over rise_ns from 0.05 ns after its edge, each
    falling gate over fall_ns from fall_delay_ns after it. The first of each pair is for T rising."""
    low = np.full_like(time, VLOW) if low is None else low
    t_up = RISE_EDGE_NS + 0.05
    t_down = FALL_EDGE_NS + 0.05
    # T rising: GO from VLOW to VDDA, GD from VDDA to VLOW
    go_up = ramp(time, t_up, t_up + rise_ns[0], 0.0, 1.0)
    gd_down = ramp(time, t_up + fall_delay_ns[0], t_up + fall_delay_ns[0] + fall_ns[0], 0.0, 1.0)
    # T falling: GD from VLOW to VDDA, GO from VDDA to VLOW
    gd_up = ramp(time, t_down, t_down + rise_ns[1], 0.0, 1.0)
    go_down = ramp(time, t_down + fall_delay_ns[1], t_down + fall_delay_ns[1] + fall_ns[1], 0.0, 1.0)
    go_level = go_up - go_down
    gd_level = 1.0 - gd_down + gd_up
    go = low + go_level * (VDDA - low)
    gd = low + gd_level * (VDDA - low)
    return go, gd


def write_wave(path, segments=None, low=None, drop=(), flat=False):
    """A wrdata file of all fourteen segments; segments maps a name to segment_gates keywords. flat names
    the gates as signoff does in a run on the extraction, xdrv.xunit0_go for xdrv.xunit0.go."""
    time = np.round(np.arange(0.0, END_NS + STEP_NS / 2, STEP_NS), 6)
    vlow = np.full_like(time, VLOW) if low is None else low(time)
    columns = {"time": time * 1e-9, "v(vdda)": np.full_like(time, VDDA), "v(vlow)": vlow}
    t_input = ramp(time, RISE_EDGE_NS, RISE_EDGE_NS + 0.1, 0.0, VDDA) - ramp(
        time, FALL_EDGE_NS, FALL_EDGE_NS + 0.1, 0.0, VDDA)
    for name, t_node, driver, off_node in switch_transition.SEGMENTS:
        go, gd = segment_gates(time, low=vlow, **(segments or {}).get(name, {}))
        columns[f"v({t_node})"] = t_input
        joint = "_" if flat else "."
        columns[f"v({driver}{joint}go)"] = go
        columns[f"v({driver}{joint}gd)"] = gd
        columns[f"v({off_node})"] = np.full_like(time, 1.3)
    for name in drop:
        del columns[name]
    names = list(columns)
    table = np.column_stack([columns[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, table, fmt="%.10e")
    return path


def run(path):
    return subprocess.run([sys.executable, str(SCRIPT), str(path)], capture_output=True, text=True)


def figures(stdout):
    values = {}
    for line in stdout.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            values[name] = float(value)
    return values


def test_known_ramps_give_settling_and_crossing(tmp_path):
    # The falling gate is within 50 mV of VLOW at 20.3 + 1.2 * (1 - 0.05 / 1.2) = 21.45 ns, 1.40 ns
    # after T crosses half the supply at 20.05 ns. Rising at 3 V/ns from 20.05 ns and falling at 1 V/ns
    # from 20.3 ns, the gates meet at 20.4125 ns and 1.6875 V, 0.3875 V over the 1.3 V off level.
    result = run(write_wave(tmp_path / "wave.txt"))
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["transition_ns"] == pytest.approx(1.40, abs=1e-3)
    assert values["crossing_min_v"] == pytest.approx(1.6875, abs=1e-3)
    assert values["crossing_margin_v"] == pytest.approx(0.3875, abs=1e-3)


def test_gates_of_the_extraction_are_read(tmp_path):
    # the same ramps under the extraction's flattened names give the same figures
    result = run(write_wave(tmp_path / "wave.txt", flat=True))
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["transition_ns"] == pytest.approx(1.40, abs=1e-3)
    assert values["crossing_margin_v"] == pytest.approx(0.3875, abs=1e-3)


def test_slow_rising_gate_sets_the_figure(tmp_path):
    # GO of unit 2 takes 2 ns to rise from the T edge, so it reaches 1.75 V 2 * (1 - 0.05 / 1.2) ns later
    result = run(write_wave(tmp_path / "wave.txt", {"unit2": {"rise_ns": (2.0, 0.4)}}))
    values = figures(result.stdout)
    assert values["transition_ns"] == pytest.approx(2.0 * (1 - 0.05 / 1.2), abs=1e-3)
    assert "slowest unit2 T rising" in result.stdout


def test_worst_is_picked_in_either_order(tmp_path):
    # unit 3 slow after T rises, bit 5 slow after T falls, then the other way round
    first = {"unit3": {"fall_ns": (2.0, 1.2)}, "bit5": {"fall_ns": (1.2, 1.6)}}
    second = {"unit3": {"fall_ns": (1.6, 1.2)}, "bit5": {"fall_ns": (1.2, 2.0)}}
    expected = 0.25 + 2.0 * (1 - 0.05 / 1.2)
    result = run(write_wave(tmp_path / "first.txt", first))
    assert figures(result.stdout)["transition_ns"] == pytest.approx(expected, abs=1e-3)
    assert "slowest unit3 T rising" in result.stdout
    result = run(write_wave(tmp_path / "second.txt", second))
    assert figures(result.stdout)["transition_ns"] == pytest.approx(expected, abs=1e-3)
    assert "slowest bit5 T falling" in result.stdout


def test_lowest_crossing_is_picked(tmp_path):
    # bit 0 starts its fall with the rise after T falls, so its gates meet at 1.5 V
    result = run(write_wave(tmp_path / "wave.txt", {"bit0": {"fall_delay_ns": (0.25, 0.0)}}))
    values = figures(result.stdout)
    assert values["crossing_min_v"] == pytest.approx(1.5, abs=1e-3)
    assert "lowest crossing bit0 T falling" in result.stdout


def test_falling_gate_is_judged_against_vlow_at_the_same_instant(tmp_path):
    # VLOW steps up 80 mV 1 ns after the first edge and stays there, and the falling gates follow it. Against
    # the VLOW of the start they would never come within 50 mV.
    def low(time):
        return VLOW + 0.08 * (time > RISE_EDGE_NS + 1.0)

    values = figures(run(write_wave(tmp_path / "wave.txt", low=low)).stdout)
    assert values["transition_ns"] == pytest.approx(0.25 + 1.2 * (1 - 0.05 / 1.12), abs=1e-3)


def test_gate_short_of_vlow_fails(tmp_path):
    # VLOW is written 100 mV under the level that the falling gates reach, so no segment settles
    path = write_wave(tmp_path / "wave.txt")
    text = path.read_text().splitlines()
    names = text[0].split()
    vlow_column = names.index("v(vlow)")
    rows = []
    for line in text[1:]:
        fields = line.split()
        fields[vlow_column] = f"{VLOW - 0.1:.10e}"
        rows.append(" ".join(fields))
    path.write_text("\n".join([text[0]] + rows) + "\n")
    result = run(path)
    assert result.returncode != 0
    assert "not settled" in result.stderr
    assert "transition_ns" not in result.stdout


def test_missing_gate_fails(tmp_path):
    result = run(write_wave(tmp_path / "wave.txt", drop=["v(xdrv.xbit6.gd)"]))
    assert result.returncode != 0
    assert "xbit6.gd" in result.stderr


def test_garbled_file_fails():
    result = run(CASES / "switch_transition_wave_garbled.txt")
    assert result.returncode != 0
    assert "transition_ns" not in result.stdout


def test_missing_file_fails(tmp_path):
    result = run(tmp_path / "absent.txt")
    assert result.returncode != 0


def test_no_file_and_no_run_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert switch_transition.main(["switch_transition.py"]) == 1
