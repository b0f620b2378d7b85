# Sine sequencer reference, table, vectors and SFDR measurement
import filecmp
import importlib.util
import pathlib
import shutil
import subprocess

import numpy as np
import pytest

from model import seq_cases, sequencer, sine_sfdr, sine_table
from model.sequencer import IDLE, MID, RAMP_IN, RAMP_OUT, SINE, Sequencer

ROOT = pathlib.Path(__file__).resolve().parents[1]
QUARTER = 1 << 22
HALF = 1 << 23
FREQ_100K = sequencer.frequency_word(100e3)

spec = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches" / "logic.py")
logic_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic_bench)


def clock(model, cycles, seq_en=1, freq=FREQ_100K, amp=0, d=MID, rst_n=1):
    return [model.clock(rst_n, seq_en, freq, amp, d) for _ in range(cycles)]


def running(freq=FREQ_100K, amp=0, d=MID):
    """A sequencer out of reset and just started."""
    model = Sequencer()
    clock(model, 1, rst_n=0, seq_en=0, d=d)
    clock(model, 2, seq_en=0, freq=freq, amp=amp, d=d)
    return model


# table and codes
def test_table_known_values():
    levels = sequencer.TABLE.levels()
    assert levels.size == 129
    assert levels[0] == 0 and levels[64] == 11563 and levels[128] == 16352
    assert np.diff(levels).max() == 201 and np.diff(levels).min() == 1


def test_codes_at_the_quarter_points():
    assert [sequencer.sine_code(acc, 0) for acc in (0, QUARTER, HALF, 3 * QUARTER)] == [512, 1023, 512, 1]
    assert [sequencer.sine_code(QUARTER, amp) for amp in range(4)] == [1023, 767, 640, 576]
    assert [sequencer.sine_code(3 * QUARTER, amp) for amp in range(4)] == [1, 257, 384, 448]


def test_codes_within_one_lsb_of_ideal_and_odd_about_mid_scale():
    acc = np.arange(0, 1 << 24, 1 << 9)
    for amp in range(4):
        codes = sequencer.sine_code(acc, amp)
        assert np.abs(codes - sequencer.ideal_code(acc, amp)).max() <= 1
        assert np.array_equal(codes[: acc.size // 2] + codes[acc.size // 2:], np.full(acc.size // 2, 1024))


def test_frequency_word():
    assert sequencer.frequency_word(1e6) == 1677722
    assert sequencer.frequency_word(10e6 / 2 ** 24) == 1


# sequencer behaviour
def test_input_out_of_range_fails():
    model = Sequencer()
    for freq, amp, d in ((1 << 24, 0, 0), (0, 4, 0), (0, 0, 1024), (-1, 0, 0)):
        with pytest.raises(ValueError, match="out of range"):
            model.clock(1, 1, freq, amp, d)


def test_reset_release_takes_two_edges():
    model = Sequencer()
    assert model.clock(0, 1, FREQ_100K, 0, 300) == (300, False)
    assert clock(model, 2, d=300) == [(300, False), (300, False)]
    assert model.clock(1, 1, FREQ_100K, 0, 300) == (301, True)


def test_ramp_in_and_sine_from_phase_zero():
    model = running(d=300)
    outputs = clock(model, 212, d=300)
    assert [code for code, _ in outputs] == list(range(301, 513))
    assert model.state == SINE and model.acc == 0
    assert clock(model, 2, d=300) == [(sequencer.sine_code(FREQ_100K, 0), True),
                                      (sequencer.sine_code(2 * FREQ_100K, 0), True)]


def test_stop_finishes_the_period_at_mid_scale_and_ramps_to_d():
    model = running()
    clock(model, 131)
    assert model.acc == 130 * FREQ_100K % (1 << 24)
    outputs = clock(model, 80, seq_en=0, d=520)
    codes = [code for code, _ in outputs]

    # 200 steps of the 100 kHz word fall 32 short of two periods, so the period ends on step 201
    assert codes[:70] == [sequencer.sine_code(step * FREQ_100K % (1 << 24), 0) for step in range(131, 201)]
    assert codes[70:79] == list(range(512, 521))
    assert [busy for _, busy in outputs[78:]] == [True, False]
    assert model.state == IDLE


def test_enable_rising_again_lets_the_sine_go_on():
    model = running()
    clock(model, 30)
    clock(model, 10, seq_en=0)
    clock(model, 200)
    assert model.state == SINE and model.acc == 239 * FREQ_100K % (1 << 24)


def test_enable_during_the_ramps():
    model = running(d=100)
    clock(model, 50, d=100)
    assert model.state == RAMP_IN and model.code == 150
    clock(model, 20, seq_en=0, d=100)
    assert model.state == RAMP_OUT and model.code == 130
    clock(model, 1, d=100)
    assert model.state == RAMP_IN and model.code == 131


def test_amp_change_waits_for_a_crossing():
    model = running()
    clock(model, 27)
    assert model.acc >> 22 == 1
    codes = [code for code, _ in clock(model, 24, amp=2)]
    assert codes == [sequencer.sine_code((27 + n) * FREQ_100K, 0) for n in range(24)]
    assert model.amp == 0
    clock(model, 1, amp=2)
    assert model.amp == 2 and model.code == sequencer.sine_code(51 * FREQ_100K, 2)


def test_zero_freq_holds_and_then_ends_at_once():
    model = running()
    clock(model, 30)
    held = model.code
    assert clock(model, 5, freq=0) == [(held, True)] * 5
    assert model.clock(1, 0, 0, 0, MID) == (held - 1, True) and model.state == RAMP_OUT


def test_largest_word_ends_only_where_acc_msb_falls():
    largest = (1 << 24) - 1
    model = running(freq=largest)
    clock(model, 1, freq=largest)
    outputs = clock(model, 50, seq_en=0, freq=largest)
    assert model.state == SINE and all(busy for _, busy in outputs)
    assert max(abs(a - b) for (a, _), (b, _) in zip(outputs, outputs[1:])) <= 1


def test_no_step_larger_than_the_sine_from_start_to_stop():
    model = Sequencer()
    model.clock(0, 0, FREQ_100K, 0, 0)
    inputs = [(1, 0, FREQ_100K, 0, 0)] * 3 + [(1, 1, FREQ_100K, 0, 0)] * 800 + [(1, 0, FREQ_100K, 0, 1023)] * 700
    codes = np.array([code for code, _ in sequencer.run(inputs, model)])
    largest_sine_step = np.abs(np.diff(sequencer.record(FREQ_100K, 0, 200))).max()
    assert np.abs(np.diff(codes)).max() <= largest_sine_step
    assert codes[-1] == 1023 and model.state == IDLE


# SFDR measurement
def tone(frequency, spurs):
    """A sine of amplitude 500 with each spur as (frequency, dBc)."""
    time = np.arange(sine_sfdr.SAMPLES) / sequencer.SAMPLE_RATE
    record = 512 + 500 * np.sin(2 * np.pi * frequency * time)
    for spur_frequency, dbc in spurs:
        record = record + 500 * 10 ** (dbc / 20) * np.sin(2 * np.pi * spur_frequency * time + 0.4)
    return record


def test_sfdr_reads_a_known_spur_below_and_above_the_fundamental():
    assert sine_sfdr.sfdr(tone(123_456.7, [(246_913.4, -60.0)])) == pytest.approx(60.0, abs=0.05)
    assert sine_sfdr.sfdr(tone(123_456.7, [(31_234.5, -80.0)])) == pytest.approx(80.0, abs=0.05)
    assert sine_sfdr.sfdr(tone(123_456.7, [(31_234.5, -80.0), (246_913.4, -74.0)])) == pytest.approx(74.0, abs=0.05)
    assert sine_sfdr.sfdr(tone(123_456.7, [(31_234.5, -74.0), (246_913.4, -80.0)])) == pytest.approx(74.0, abs=0.05)


def test_sfdr_peak_bin_reading_agrees_for_a_clean_spur():
    record = tone(51_111.1, [(153_333.3, -70.0)])
    assert sine_sfdr.sfdr(record, lobe=0) == pytest.approx(70.0, abs=1.0)


def test_sfdr_rejects_a_garbled_record():
    with pytest.raises(ValueError, match="not finite"):
        sine_sfdr.sfdr(np.r_[tone(1e5, []), np.nan])
    with pytest.raises(ValueError, match="too short"):
        sine_sfdr.sfdr(np.ones(10))
    with pytest.raises(ValueError, match="empty"):
        sine_sfdr.sfdr(np.full(4096, 512.0))


def test_worst_is_the_same_in_either_order():
    rows = [(1, 0, 0, 80.0, 80.5), (5, 0, 0, 71.0, 70.2), (10, 1, 0, 60.0, 60.1)]
    assert sine_sfdr.worst(rows) == pytest.approx((-0.5, 0.8))
    assert sine_sfdr.worst(rows[::-1]) == pytest.approx((-0.5, 0.8))
    assert sine_sfdr.floor_misses(rows) == []
    assert sine_sfdr.floor_misses([(500, 0, 0, 69.5, 69.6), (500, 1, 0, 60.0, 60.0)]) == [(500, 69.5, 69.6)]
    with pytest.raises(ValueError):
        sine_sfdr.worst([])


def test_table_option_is_parsed():
    assert sine_sfdr.parse_table("11,0,3") == sequencer.Table(11, 0, 3)
    with pytest.raises(Exception, match="ENTRY_BITS"):
        sine_sfdr.parse_table("7,6")


def test_sequencer_within_one_db_of_ideal_codes():
    rows = sine_sfdr.sweep()
    assert len(rows) == 32
    low, high = sine_sfdr.worst(rows)
    assert -1.0 <= low and high <= 1.0
    # The ideal codes themselves sit below 70 dBc at 500 kHz and 1 MHz, so the floor is held where they reach it.
    for khz, amp, _, played, ideal in rows:
        if amp == 0 and ideal >= sine_sfdr.FLOOR_DBC:
            assert played >= sine_sfdr.FLOOR_DBC, khz


def test_direct_table_of_2048_entries_misses_at_low_frequencies():
    rows = sine_sfdr.sweep(sequencer.Table(11, 0, 3), (1,), (0,))
    assert sine_sfdr.worst(rows)[0] < -3.0


# generated files, bench figures and the planted fault
def test_committed_table_matches_the_generator():
    assert (ROOT / "rtl" / "sine_seq_table.sv").read_text() == sine_table.text()


def test_committed_vectors_match_the_reference(tmp_path):
    fresh = tmp_path / "sine_seq_vectors.txt"
    cycles = seq_cases.write(str(fresh))
    assert filecmp.cmp(fresh, ROOT / seq_cases.DEFAULT_PATH, shallow=False)
    assert logic_bench.count_cases(str(fresh)) == cycles


def test_vectors_visit_every_state():
    stimulus = seq_cases.Stimulus()
    seen = set()
    original = stimulus.model.clock

    def watched(*cycle):
        result = original(*cycle)
        seen.add(stimulus.model.state)
        return result

    stimulus.model.clock = watched
    seq_cases.scenarios(stimulus)
    assert seen == {IDLE, RAMP_IN, SINE, RAMP_OUT}


def test_seq_figures_are_counted():
    cases = {"cases_checked": 294, "seq_cases_checked": 9000}
    logic_bench.check_counts({"seq_bench_failures": 0, "seq_cases_checked": 9000}, cases)
    with pytest.raises(ValueError, match="8999 cases checked of 9000"):
        logic_bench.check_counts({"seq_bench_failures": 0, "seq_cases_checked": 8999}, cases)
    with pytest.raises(ValueError, match="seq_reset_samples"):
        logic_bench.check_counts({"seq_reset_unknown_outputs": 0, "seq_reset_samples": 0}, cases)


def test_sign_fault_is_caught(tmp_path):
    for name in ("sine_seq.sv", "sine_seq_table.sv"):
        (tmp_path / "rtl").mkdir(exist_ok=True)
        shutil.copy(ROOT / "rtl" / name, tmp_path / "rtl" / name)
    subprocess.run(["patch", "-p1", "-i", str(ROOT / "tests" / "faults" / "sine_sign_bit.patch")], cwd=tmp_path,
                   check=True, capture_output=True)
    image = tmp_path / "tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), str(ROOT / "benches" / "sine_seq_tb.sv"),
                    str(tmp_path / "rtl" / "sine_seq.sv"), str(tmp_path / "rtl" / "sine_seq_table.sv")], check=True)
    result = subprocess.run(["vvp", "-n", str(image), f"+cases={ROOT / seq_cases.DEFAULT_PATH}"],
                            capture_output=True, text=True, check=True)
    figures = logic_bench.parse_figures(result.stdout, ("seq_bench_failures", "seq_cases_checked"))
    assert figures["seq_bench_failures"] > 0
