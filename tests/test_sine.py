# Transistor sine measurement tests
import importlib.util
import pathlib
import re
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT))

from model import spectrum  # noqa: E402


def load(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


sine = load("sine")
code_pwl = load("code_pwl")

PHASE = 2 * np.pi * np.arange(spectrum.SAMPLES) / spectrum.SAMPLES
STEP_A = 250e-9
OFFSET_A = 62.5e-9


def tone(harmonics):
    # full-scale sine in amperes with each harmonic n at its level in dBc
    record = OFFSET_A + 511.5 * STEP_A * (1 + np.sin(PHASE))
    for harmonic, dbc in harmonics.items():
        record = record + 511.5 * STEP_A * 10 ** (dbc / 20) * np.sin(harmonic * PHASE + 0.3)
    return record


def waveform(codes, glitch_lsb=0.0, glitch_per_code=0.0, shift=0):
    # load current of a clocked run on a non-uniform time grid: each code is held one period, and every
    # period starts with a triangular dip 10 ns wide, glitch_lsb plus glitch_per_code times the step deep
    period = sine.PERIOD_NS * 1e-9
    start = sine.RECORD_START_NS * 1e-9
    codes = np.roll(np.asarray(codes, dtype=float), shift)
    levels = OFFSET_A + STEP_A * codes
    depths = glitch_lsb + glitch_per_code * np.abs(codes - np.roll(codes, 1))
    times, values = [0.0, start - 7.3e-9], [levels[-1], levels[-1]]
    for index, (level, depth) in enumerate(zip(levels, depths)):
        begin = start + index * period
        for offset, dip in ((0.0, 0.0), (5e-9, depth), (10e-9, 0.0), (37e-9, 0.0), (64e-9, 0.0),
                            (period - 2e-12, 0.0)):
            times.append(begin + offset + 1e-12)
            values.append(level - dip * STEP_A)
    times.append(start + len(levels) * period + 2e-9)
    values.append(levels[-1])
    return np.array(times), np.array(values)


def write_waveform(path, times, values):
    lines = [" time                load_current       "]
    lines += [f" {time:.12e}  {value:.12e} " for time, value in zip(times, values)]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_known_harmonic_sets_the_sfdr():
    print("sine: third harmonic at -60 dBc, second at -75 dBc")
    dbc, harmonic = sine.sfdr(tone({3: -60.0, 2: -75.0}))
    assert dbc == pytest.approx(60.0, abs=0.1)
    assert harmonic == 3


def test_larger_spur_wins_in_either_order():
    dbc, harmonic = sine.sfdr(tone({2: -66.0, 3: -71.0}))
    assert (round(dbc, 1), harmonic) == (66.0, 2)
    dbc, harmonic = sine.sfdr(tone({2: -71.0, 3: -66.0}))
    assert (round(dbc, 1), harmonic) == (66.0, 3)


def test_spur_in_the_last_bin_is_seen():
    dbc, harmonic = sine.sfdr(tone({99: -64.0, 5: -80.0}))
    assert (round(dbc, 1), harmonic) == (64.0, 99)


def test_quantised_sine_gives_its_own_limit():
    dbc, _ = sine.sfdr(spectrum.sine_codes())
    assert 72.7 < dbc < 72.9


@pytest.mark.parametrize("samples", [199, 400])
def test_record_of_wrong_length_fails(samples):
    with pytest.raises(ValueError, match="samples"):
        sine.sfdr(np.sin(2 * np.pi * np.arange(samples) / samples))


def test_record_without_the_sine_fails():
    noise = np.random.default_rng(7).normal(size=spectrum.SAMPLES)
    record = noise + 0.01 * np.sin(PHASE)
    with pytest.raises(ValueError, match="fundamental"):
        sine.sfdr(record)


def test_period_means_and_settled_values():
    codes = spectrum.sine_codes()
    times, values = waveform(codes, glitch_lsb=20.0)
    start, period = sine.RECORD_START_NS * 1e-9, sine.PERIOD_NS * 1e-9
    average = sine.period_values(times, values, start, period, codes.size)
    settled = sine.period_values(times, values, start, period, codes.size, sine.SETTLED_NS * 1e-9)

    # a 20 LSB dip 10 ns wide is 1 LSB of a 100 ns period
    assert np.allclose((average - OFFSET_A) / STEP_A, codes - 1.0, atol=1e-3)
    assert np.allclose((settled - OFFSET_A) / STEP_A, codes, atol=1e-3)


def test_average_codes_follow_the_fit():
    codes = spectrum.sine_codes()
    measured, step = sine.average_codes(OFFSET_A + STEP_A * (codes + 0.25), codes)
    assert step == pytest.approx(STEP_A)
    assert np.allclose(measured, codes, atol=1e-9)


def test_current_falling_with_code_fails():
    codes = spectrum.sine_codes()
    with pytest.raises(ValueError, match="rise"):
        sine.average_codes(OFFSET_A + STEP_A * (1023 - codes), codes)


def test_window_beyond_the_waveform_fails():
    times, values = waveform(spectrum.sine_codes())
    with pytest.raises(ValueError, match="cover"):
        sine.period_values(times, values, sine.RECORD_START_NS * 1e-9, 100e-9, 201)


@pytest.mark.parametrize("case", ["sine_wave_garbled.txt", "sine_wave_swapped.txt"])
def test_bad_waveform_file_fails(case):
    with pytest.raises(ValueError):
        sine.read_waveform(CASES / case)


def test_short_waveform_fails(capsys):
    assert sine.main(["sine.py", str(CASES / "sine_wave_short.txt")]) == 1
    assert "does not cover" in capsys.readouterr().err


def test_whole_run(tmp_path, capsys):
    print("sine: synthetic run with a dip of 2 LSB for each code of every step")
    codes = spectrum.sine_codes()
    path = write_waveform(tmp_path / "sine.txt", *waveform(codes, glitch_per_code=2.0))
    picture = tmp_path / "spectrum.png"
    assert sine.main(["sine.py", str(path), "--plot", str(picture)]) == 0
    output = capsys.readouterr().out
    figures = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", output, re.MULTILINE)}

    # each dip takes a twentieth of its depth from the period's mean
    averages = codes - 0.1 * np.abs(codes - np.roll(codes, 1))
    assert figures["sfdr_settled_dbc"] == pytest.approx(sine.sfdr(codes)[0], abs=0.01)
    assert figures["sfdr_average_dbc"] == pytest.approx(sine.sfdr(averages)[0], abs=0.01)
    assert figures["sfdr_average_dbc"] < figures["sfdr_settled_dbc"] - 3
    assert 10_000 < picture.stat().st_size < 100_000


def test_record_one_period_late_fails(tmp_path, capsys):
    codes = spectrum.sine_codes()
    path = write_waveform(tmp_path / "sine.txt", *waveform(codes, shift=1))
    assert sine.main(["sine.py", str(path), "--plot", str(tmp_path / "spectrum.png")]) == 1
    assert "misaligned" in capsys.readouterr().err


def joined(text):
    return re.sub(r"\n\+ ", " ", text).splitlines()


def test_deck_plays_the_sine_after_its_lead_in():
    deck = joined((ROOT / "benches" / "sine.sp").read_text())
    codes = [int(code) for code in spectrum.sine_codes()]

    # code n reaches the switches two clock edges after its data edge
    first_edge = sine.RECORD_START_NS - 150.0
    expected = joined("\n".join(code_pwl.bit_sources([codes[-1]] + codes, first_edge - sine.PERIOD_NS, sine.PERIOD_NS)))
    assert [line for line in deck if re.match(r"vd\d ", line)] == expected
    clock = next(line for line in deck if line.startswith("vclk "))
    assert f"{first_edge + 50.0:g}n" in clock.split()

    stop = next(line for line in deck if line.startswith("tran ")).split()[2]
    assert float(stop.rstrip("n")) == sine.RECORD_START_NS + spectrum.SAMPLES * sine.PERIOD_NS
