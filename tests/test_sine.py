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
sine_deck = load("sine_deck")
RECORDS = list(sine_deck.RECORDS.values())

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


# the two-tap residue

def two_tap(record, current=0.85, previous=0.15):
    # averages of a settled pole and delay: a code(k) + b code(k-1) + c in amperes
    codes = record.codes().astype(float)
    return OFFSET_A + STEP_A * (current * codes + previous * np.roll(codes, 1))


def gain(record, current=0.85, previous=0.15):
    # |a + b exp(-j w)| of the two taps at the record's fundamental
    omega = 2 * np.pi * record.cycles / record.samples
    return abs(current + previous * np.exp(-1j * omega))


@pytest.mark.parametrize("record", RECORDS, ids=lambda record: record.name)
def test_two_tap_response_leaves_no_residue(record):
    print(f"{record.name}: averages 0.85 code(k) + 0.15 code(k-1)")
    result = sine.residue(two_tap(record), record.codes(), record.cycles)
    assert result.current_tap == pytest.approx(0.85 * STEP_A, rel=1e-9)
    assert result.previous_tap == pytest.approx(0.15 * STEP_A, rel=1e-9)
    assert result.lsb == pytest.approx(STEP_A, rel=1e-9)
    assert result.offset == pytest.approx(OFFSET_A, rel=1e-6)
    assert result.rms_lsb < 1e-9
    assert result.dbc < -200


@pytest.mark.parametrize("record", RECORDS, ids=lambda record: record.name)
def test_square_law_gives_its_second_harmonic(record):
    # beta (code - 511.5)^2 = beta A^2 / 2 (1 - cos 2 theta) with A = 511.5, against a fundamental of
    # A |a + b exp(-j w)|, so HD2 = beta A / (2 |a + b exp(-j w)|) and the residue is beta A^2 / (2 sqrt 2) LSB rms
    beta = 1e-5
    codes = record.codes()
    averages = two_tap(record) + STEP_A * beta * (codes - 511.5) ** 2
    expected = 20 * np.log10(beta * 511.5 / 2 / gain(record))
    print(f"{record.name}: square law of 1e-5 per code, second harmonic expected at {expected:.2f} dBc")
    result = sine.residue(averages, codes, record.cycles)
    assert result.harmonic == 2
    assert result.dbc == pytest.approx(expected, abs=0.05)
    assert result.rms_lsb == pytest.approx(beta * 511.5 ** 2 / 2 / np.sqrt(2), rel=0.01)
    assert max(level for harmonic, level in result.levels_dbc.items() if harmonic != 2) < expected - 40


@pytest.mark.parametrize("record", RECORDS, ids=lambda record: record.name)
def test_step_size_dip_gives_even_harmonics(record):
    # a dip of 0.1 LSB for each code of the step is 0.1 |code(k) - code(k-1)|, whose second harmonic is
    # 0.1 x 2 A sin(w / 2) x 4 / (3 pi) against the fundamental A
    codes = record.codes().astype(float)
    averages = OFFSET_A + STEP_A * (codes - 0.1 * np.abs(codes - np.roll(codes, 1)))
    omega = 2 * np.pi * record.cycles / record.samples
    expected = 20 * np.log10(0.1 * 2 * np.sin(omega / 2) * 4 / (3 * np.pi))
    result = sine.residue(averages, codes, record.cycles)
    assert result.harmonic == 2
    assert result.dbc == pytest.approx(expected, abs=0.1)
    assert result.levels_dbc[4] < result.levels_dbc[2] - 10


@pytest.mark.parametrize("levels", [{2: -70.0, 3: -64.0}, {2: -64.0, 3: -70.0}, {5: -66.0, 7: -68.0},
                                    {5: -68.0, 7: -66.0}])
@pytest.mark.parametrize("record", RECORDS, ids=lambda record: record.name)
def test_largest_harmonic_wins_in_either_order(record, levels):
    phase = 2 * np.pi * record.cycles * np.arange(record.samples) / record.samples
    averages = two_tap(record, 1.0, 0.0)
    for harmonic, dbc in levels.items():
        averages = averages + STEP_A * 511.5 * 10 ** (dbc / 20) * np.sin(harmonic * phase + 0.4)
    result = sine.residue(averages, record.codes(), record.cycles)
    worst = max(levels, key=levels.get)
    assert result.harmonic == worst
    assert result.dbc == pytest.approx(levels[worst], abs=0.05)
    for harmonic, dbc in levels.items():
        assert result.levels_dbc[harmonic] == pytest.approx(dbc, abs=0.05)


@pytest.mark.parametrize("record", RECORDS, ids=lambda record: record.name)
def test_reversed_codes_fail(record):
    # The reversed sine is 1023 less the sine a sample on, which two taps would fit without residue.
    with pytest.raises(ValueError, match="other order"):
        sine.residue(two_tap(record), record.codes()[::-1], record.cycles)


@pytest.mark.parametrize("shift", [1, -1, 2])
@pytest.mark.parametrize("record", RECORDS, ids=lambda record: record.name)
def test_record_early_or_late_against_its_codes_fails(record, shift):
    with pytest.raises(ValueError, match="misaligned"):
        sine.residue(two_tap(record), np.roll(record.codes(), shift), record.cycles)


def test_residue_of_mismatched_lengths_fails():
    record = sine_deck.RECORDS["sine_1m"]
    with pytest.raises(ValueError, match="127 values for 128 codes"):
        sine.residue(two_tap(record)[:-1], record.codes(), record.cycles)


def test_record_too_short_for_its_harmonics_fails():
    codes = spectrum.sine_codes(6)
    with pytest.raises(ValueError, match="cannot show"):
        sine.residue(OFFSET_A + STEP_A * codes, codes, 1)


def test_residue_of_a_value_not_finite_fails():
    record = sine_deck.RECORDS["sine_234k"]
    averages = two_tap(record)
    averages[40] = np.nan
    with pytest.raises(ValueError, match="finite"):
        sine.residue(averages, record.codes(), record.cycles)


def test_constant_codes_fail():
    codes = np.full(128, 300)
    with pytest.raises(ValueError, match="fix two taps"):
        sine.residue(OFFSET_A + STEP_A * codes, codes, 3)


@pytest.mark.parametrize("record", RECORDS, ids=lambda record: record.name)
def test_harmonics_fold_into_distinct_bins(record):
    bins = [sine.harmonic_bin(harmonic, record.cycles, record.samples) for harmonic in sine.HARMONICS]
    assert len(set(bins)) == len(bins)
    assert all(0 < index < record.samples // 2 and index != record.cycles for index in bins)
    if record.name == "sine_1m":
        assert bins == [26, 39, 52, 63, 50, 37]


def test_codes_of_each_record_give_their_quantisation_limit():
    limits = {record.name: sine.sfdr(record.codes(), record.cycles, record.samples)[0] for record in RECORDS}
    assert limits == pytest.approx({"sine": 72.77, "sine_234k": 70.02, "sine_1m": 69.98}, abs=0.01)


# whole runs of each record

@pytest.mark.parametrize("record", RECORDS, ids=lambda record: record.name)
def test_whole_run_of_each_record(record, tmp_path, capsys):
    print(f"{record.name}: synthetic run with a dip of 2 LSB for each code of every step")
    codes = record.codes()
    path = write_waveform(tmp_path / f"{record.name}.txt", *waveform(codes, glitch_per_code=2.0))
    picture = tmp_path / "spectrum.png"
    assert sine.main(["sine.py", "--record", record.name, str(path), "--plot", str(picture)]) == 0
    output = capsys.readouterr().out
    figures = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", output, re.MULTILINE)}
    assert set(figures) == {"sfdr_average_dbc", "sfdr_settled_dbc", "sfdr_codes_dbc", "residue_rms_lsb", "residue_dbc"}

    # each dip takes a twentieth of its depth from the period's mean
    averages = OFFSET_A + STEP_A * (codes - 0.1 * np.abs(codes - np.roll(codes, 1)))
    expected = sine.residue(averages, codes, record.cycles)
    assert figures["sfdr_codes_dbc"] == pytest.approx(sine.sfdr(codes, record.cycles, record.samples)[0], abs=0.001)
    assert figures["sfdr_settled_dbc"] == pytest.approx(figures["sfdr_codes_dbc"], abs=0.01)
    assert figures["residue_dbc"] == pytest.approx(expected.dbc, abs=0.01)
    assert figures["residue_rms_lsb"] == pytest.approx(expected.rms_lsb, rel=1e-3)
    assert 10_000 < picture.stat().st_size < 100_000


@pytest.mark.parametrize("record", RECORDS, ids=lambda record: record.name)
def test_waveform_that_ends_with_the_record_is_read(record, tmp_path, capsys):
    # ngspice's last time is the tran stop, which the window's end can overshoot by a rounding error
    times, values = waveform(record.codes())
    stop = record.stop_ns * 1e-9
    keep = times < stop - 1e-12
    times, values = np.append(times[keep], stop), np.append(values[keep], values[keep][-1])
    path = write_waveform(tmp_path / f"{record.name}.txt", times, values)
    assert sine.main(["sine.py", "--record", record.name, str(path), "--plot", str(tmp_path / "spectrum.png")]) == 0
    assert "residue_dbc = " in capsys.readouterr().out


def test_window_a_femtosecond_past_the_end_is_clipped():
    times, values = np.array([0.0, 1e-6]), np.array([1.0, 3.0])
    assert sine.window_average(times, values, 0.5e-6, 1e-6 + 5e-16) == pytest.approx(2.5)
    with pytest.raises(ValueError, match="cover"):
        sine.window_average(times, values, 0.5e-6, 1e-6 + 1e-13)


@pytest.mark.parametrize("record", RECORDS, ids=lambda record: record.name)
def test_whole_run_finds_its_waveform_in_the_run_folder(record, tmp_path, monkeypatch, capsys):
    write_waveform(tmp_path / f"{record.name}.txt", *waveform(record.codes()))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    assert sine.main(["sine.py", "--record", record.name]) == 0
    output = capsys.readouterr().out
    # The synthetic edges are 2 ps ramps that the record's two ends cut, which leaves about 1e-4 LSB.
    assert float(re.search(r"^residue_rms_lsb = (\S+)$", output, re.MULTILINE).group(1)) < 0.01
    assert (tmp_path / f"{record.name}_spectrum.png").exists()


def test_whole_run_of_another_record_fails(tmp_path, monkeypatch, capsys):
    write_waveform(tmp_path / "sine_234k.txt", *waveform(sine_deck.RECORDS["sine_234k"].codes()))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert sine.main(["sine.py", "--record", "sine_1m"]) == 1
    assert "sine_1m.txt" in capsys.readouterr().err


@pytest.mark.parametrize("record", RECORDS, ids=lambda record: record.name)
def test_whole_run_with_reversed_codes_fails(record, tmp_path, capsys):
    path = write_waveform(tmp_path / "sine.txt", *waveform(record.codes()[::-1]))
    assert sine.main(["sine.py", "--record", record.name, str(path), "--plot", str(tmp_path / "spectrum.png")]) == 1
    assert "the current does not rise with the code" in capsys.readouterr().err


@pytest.mark.parametrize("record", RECORDS, ids=lambda record: record.name)
@pytest.mark.parametrize("case, message", [("sine_wave_short.txt", "does not cover"),
                                           ("sine_wave_garbled.txt", "expected a time and a current")])
def test_short_or_garbled_waveform_fails_each_record(record, case, message, capsys):
    assert sine.main(["sine.py", "--record", record.name, str(CASES / case)]) == 1
    error = capsys.readouterr().err
    assert error.startswith(f"{record.name}: ") and message in error


def joined(text):
    return re.sub(r"\n\+ ", " ", text).splitlines()


@pytest.mark.parametrize("record", RECORDS, ids=lambda record: record.name)
def test_deck_is_what_the_script_writes(record):
    text = record.deck.read_text()
    assert text == sine_deck.deck(record)
    assert text.splitlines()[1].startswith("* Written by benches/sine_deck.py")


@pytest.mark.parametrize("record", RECORDS, ids=lambda record: record.name)
def test_deck_plays_the_record_after_its_lead_in(record):
    deck = joined(record.deck.read_text())
    codes = [int(code) for code in spectrum.sine_codes(record.samples, cycles=record.cycles)]

    # code n reaches the switches two clock edges after its data edge
    first_edge = sine.RECORD_START_NS - 150.0
    expected = joined("\n".join(code_pwl.bit_sources([codes[-1]] + codes, first_edge - sine.PERIOD_NS, sine.PERIOD_NS)))
    assert [line for line in deck if re.match(r"vd\d ", line)] == expected
    clock = next(line for line in deck if line.startswith("vclk "))
    assert f"{first_edge + 50.0:g}n" in clock.split()

    stop = next(line for line in deck if line.startswith("tran ")).split()[2]
    assert float(stop.rstrip("n")) == sine.RECORD_START_NS + record.samples * sine.PERIOD_NS
    assert f"wrdata {record.name}.txt load_current" in deck


def test_records_are_the_coherent_sines():
    shapes = {record.name: (record.samples, record.cycles, round(record.frequency_hz)) for record in RECORDS}
    assert shapes == {"sine": (200, 1, 50_000), "sine_234k": (128, 3, 234_375), "sine_1m": (128, 13, 1_015_625)}
    assert list(sine_deck.RECORDS["sine"].codes()) == list(spectrum.sine_codes())


def test_bench_of_each_record_runs_its_own_deck_and_post():
    text = (ROOT / "benches" / "sine.toml").read_text()
    for record in RECORDS:
        block = re.search(rf'name = "{record.name}"\ndeck = "(.*?)"\npost = "(.*?)"', text)
        assert block, record.name
        assert block.group(1) == f"benches/{record.name}.sp"
        assert block.group(2) == f"python3 benches/sine.py --record {record.name}"
