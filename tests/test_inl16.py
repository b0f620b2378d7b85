# 16-code linearity tests
import importlib.util
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "inl16.py"
CASES = ROOT / "tests" / "cases"
CODES = [0, 1, 127, 128, 255, 256, 383, 384, 511, 512, 639, 640, 767, 768, 1022, 1023]

spec = importlib.util.spec_from_file_location("inl16", SCRIPT)
inl16 = importlib.util.module_from_spec(spec)
spec.loader.exec_module(inl16)


def ramp(path, gain=1.0, bow_lsb=0.0, codes=CODES):
    # ideal ramp from a 62.5 nA offset, with a parabolic bow of bow_lsb at mid-scale
    step = 250e-9 * gain
    with open(path, "w") as handle:
        handle.write("# code current_a\n")
        for code in codes:
            bow = bow_lsb * step * 4 * code * (1023 - code) / 1023**2
            handle.write(f"{code} {62.5e-9 + code * step + bow:.12e}\n")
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


def test_known_ramp_gives_gain_and_bow(tmp_path):
    result = run(ramp(tmp_path / "ramp.txt", gain=1.01, bow_lsb=0.6))
    assert result.returncode == 0
    values = figures(result.stdout)
    assert values["fs_error_pct"] == pytest.approx(1.0, abs=1e-3)
    assert values["inl16_lsb"] == pytest.approx(0.6, abs=2e-3)


def test_bow_sign_is_kept_per_code(tmp_path):
    for bow in (0.4, -0.4):
        currents = inl16.read_codes(ramp(tmp_path / "ramp.txt", bow_lsb=bow))
        _, worst, inl = inl16.linearity(currents)
        assert inl[511] == pytest.approx(bow, abs=2e-3)
        assert worst == pytest.approx(0.4, abs=2e-3)


def test_low_gain_gives_negative_error(tmp_path):
    values = figures(run(ramp(tmp_path / "ramp.txt", gain=0.98)).stdout)
    assert values["fs_error_pct"] == pytest.approx(-2.0, abs=1e-3)
    assert values["inl16_lsb"] == pytest.approx(0.0, abs=1e-6)


def test_flipped_code_order_gives_same_figures(tmp_path):
    forward = figures(run(ramp(tmp_path / "forward.txt", bow_lsb=0.3)).stdout)
    backward = figures(run(ramp(tmp_path / "backward.txt", bow_lsb=0.3, codes=CODES[::-1])).stdout)
    assert forward == backward


def test_missing_file_fails(tmp_path):
    result = run(tmp_path / "absent.txt")
    assert result.returncode != 0
    assert "fs_error_pct" not in result.stdout


def test_garbled_line_fails():
    result = run(CASES / "function_codes_garbled.txt")
    assert result.returncode != 0
    assert "inl16_lsb" not in result.stdout


def test_too_few_codes_fails():
    result = run(CASES / "function_codes_short.txt")
    assert result.returncode != 0
    assert "expected 16 codes" in result.stderr


def test_no_file_and_no_run_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert inl16.main(["inl16.py"]) == 1
