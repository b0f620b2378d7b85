# Loop margin tests
import importlib.util
import pathlib
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "stability.py"
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("stability", SCRIPT)
stability = importlib.util.module_from_spec(spec)
spec.loader.exec_module(stability)

FREQUENCY = np.logspace(3, 10, 141)


def two_pole_loop(gain, dominant, second):
    # amplifier A(s) = gain / ((1 + s/dominant)(1 + s/second)) into a 1 kOhm driver and a 1 fF input
    s = 2j * np.pi * FREQUENCY
    amplifier = gain / ((1 + 1j * FREQUENCY / dominant) * (1 + 1j * FREQUENCY / second))
    driver = 1e3 * np.ones_like(s)
    load = 1 / (s * 1e-15)
    tv = amplifier + driver / load
    ti = (1 + amplifier) * load / driver
    true_loop = amplifier * load / (driver + load)
    return tv, ti, true_loop


def three_pole_loop(gain, pole):
    # A(s) = gain / (1 + s/pole)^3, driven from an ideal source into a pure load
    amplifier = gain / (1 + 1j * FREQUENCY / pole) ** 3
    driver = 1e-3 * np.ones_like(amplifier)
    load = 1e6 * np.ones_like(amplifier)
    tv = amplifier + driver / load
    ti = (1 + amplifier) * load / driver
    return tv, ti


def write_loop(path, tv, ti):
    with open(path, "w") as handle:
        handle.write(" frequency tv tv ti ti\n")
        for row in zip(FREQUENCY, tv.real, tv.imag, ti.real, ti.imag):
            handle.write(" ".join(f"{value:.10e}" for value in row) + "\n")


def write_set(folder, loops):
    # every code and side from one default loop, with the exceptions given in loops
    default = two_pole_loop(1e4, 1e3, 1e9)[:2]
    for code in stability.CODES:
        for side in stability.SIDES if code in stability.DUMP_CODES else stability.SIDES[:1]:
            tv, ti = loops.get((code, side), default)
            write_loop(folder / f"stability_{code}_{side}.txt", tv, ti)


def run(folder):
    return subprocess.run([sys.executable, str(SCRIPT), str(folder)], capture_output=True, text=True)


def figures(stdout):
    values = {}
    for line in stdout.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            values[name] = float(value)
    return values


def test_combination_recovers_the_loop():
    tv, ti, true_loop = two_pole_loop(1e4, 1e3, 3e7)
    assert np.allclose(stability.combine(tv, ti), true_loop, rtol=1e-9)


def test_known_two_pole_margin():
    # unity gain where gain * dominant / f * 1/sqrt(1 + (f/second)^2) = 1; phase -90 - atan(f/second)
    tv, ti, true_loop = two_pole_loop(1e4, 1e3, 1e7)
    phase_margin, f_unity, _, _ = stability.margins(FREQUENCY, stability.combine(tv, ti))
    f = 1e7 * np.sqrt((np.sqrt(5) - 1) / 2)
    assert f_unity == pytest.approx(f, rel=0.01)
    assert phase_margin == pytest.approx(90 - np.degrees(np.arctan(f / 1e7)), abs=0.3)


def test_known_three_pole_gain_margin():
    # phase -180 at tan(60 deg) x pole, where |A| = gain / 8, so the margin is 20 log10(8 / gain)
    tv, ti = three_pole_loop(2.0, 1e6)
    _, _, gain_margin, _ = stability.margins(FREQUENCY, stability.combine(tv, ti))
    assert gain_margin == pytest.approx(20 * np.log10(8 / 2.0), abs=0.1)


def test_worst_loop_is_picked_in_either_order(tmp_path):
    low = two_pole_loop(1e4, 1e3, 4e6)[:2]
    lower = two_pole_loop(1e4, 1e3, 2e6)[:2]
    results = []
    for first, second in ((low, lower), (lower, low)):
        folder = tmp_path / f"set{len(results)}"
        folder.mkdir()
        write_set(folder, {(1, "outs"): first, (512, "dmpm"): second})
        result = run(folder)
        assert result.returncode == 0, result.stderr
        results.append(figures(result.stdout)["phase_margin_deg"])
    expected = stability.margins(FREQUENCY, stability.combine(*lower))[0]
    assert results[0] == pytest.approx(expected, abs=0.01)
    assert results[1] == pytest.approx(expected, abs=0.01)


def test_current_ratio_taken_upside_down_reads_wrong():
    # Ti taken as i(into amplifier) / i(into driven node) must not pass for the right loop
    tv, ti, _ = two_pole_loop(1e4, 1e3, 1e7)
    right = stability.margins(FREQUENCY, stability.combine(tv, ti))[0]
    assert right == pytest.approx(51.8, abs=0.3)
    try:
        wrong = stability.margins(FREQUENCY, stability.combine(tv, 1 / ti))[0]
    except ValueError:
        return
    assert abs(wrong - right) > 5


def test_missing_loop_fails(tmp_path):
    write_set(tmp_path, {})
    (tmp_path / "stability_7_outs.txt").unlink()
    result = run(tmp_path)
    assert result.returncode != 0
    assert "phase_margin_deg" not in result.stdout


def test_garbled_loop_fails(tmp_path):
    write_set(tmp_path, {})
    (tmp_path / "stability_3_outs.txt").write_text((CASES / "stability_loop_garbled.txt").read_text())
    result = run(tmp_path)
    assert result.returncode != 0
    assert "stability_3_outs.txt" in result.stderr
    assert "gain_margin_db" not in result.stdout


def test_unset_folder_fails():
    result = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True,
                            env={"PATH": "/usr/bin:/bin"})
    assert result.returncode != 0
