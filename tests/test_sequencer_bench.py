# Sequencer bench tests
import importlib.util
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
VDD = 1.8
FREQ, AMP, PARK = 1703936, 0, 510

spec = importlib.util.spec_from_file_location("sequencer_bench", ROOT / "benches" / "sequencer.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)
deck = sys.modules["sequencer_deck"]
Fault = bench.BenchFault

EDGES = list(range(deck.FIRST_SAMPLE, deck.EDGES))


def reference():
    return bench.reference_codes(FREQ, AMP, PARK)


def stepped_current(codes_by_edge, lsb=250e-9, offset=1e-6, errors=None):
    """Load current that steps to each edge's code LATENCY periods and 1.5 ns later, a point a nanosecond."""
    times = np.arange(0.0, deck.stop_time() + 0.5e-9, 1e-9)
    current = np.full(times.size, offset + lsb * codes_by_edge[0])
    for edge, code in enumerate(codes_by_edge):
        start = deck.edge_time(edge + deck.LATENCY) + 1.5e-9
        extra = errors.get(edge, 0.0) if errors else 0.0
        current[times >= start] = offset + lsb * (code + extra)
    return times, current


def write_wave(path, codes_by_edge, busy_by_edge, times, current, break_line=None):
    """cosim_wave.txt as the deck writes it, with the pins stepping 1 ns after each edge."""
    names = ["time"] + deck.SAVED
    lines = [" ".join(names)]
    for index, when in enumerate(times):
        edge = int(np.floor((when - deck.FIRST_EDGE - 1e-9) / deck.PERIOD))
        code, busy = (codes_by_edge[edge], busy_by_edge[edge]) if 0 <= edge < len(codes_by_edge) else (0, False)
        pins = [VDD * ((code >> bit) & 1) for bit in range(10)]
        row = [when, current[index], 0.0, VDD, VDD, VDD * busy] + pins
        lines.append(" ".join(f"{value:.12g}" for value in row))
    if break_line is not None:
        lines[break_line] = lines[break_line].replace(" ", " x ", 1)
    path.write_text("\n".join(lines) + "\n")


# schedule and reference

def test_reference_plays_ramp_in_then_sine():
    print("checking the reference codes of the bench's schedule")
    codes = [code for code, _ in reference()]
    assert codes[:deck.ENABLE_EDGE] == [PARK] * deck.ENABLE_EDGE
    assert codes[deck.ENABLE_EDGE:deck.ENABLE_EDGE + 2] == [511, 512]
    assert codes[deck.ENABLE_EDGE + 2] == sequencer_code(1)
    assert 8 <= deck.EDGES - deck.ENABLE_EDGE - 2 <= 16


def sequencer_code(sample):
    from model import sequencer
    return sequencer.sine_code(sample * FREQ, AMP)


def test_windows_end_at_the_edge_that_replaces_the_code():
    print("checking the settled windows")
    start, stop = deck.window(5)
    assert stop == pytest.approx(deck.edge_time(8))
    assert stop - start == pytest.approx(20e-9)
    assert deck.stop_time() >= deck.window(deck.EDGES - 1)[1]


# line fit

def test_known_answer():
    print("fitting currents with known errors")
    codes = np.array([code for code, _ in reference()])[EDGES]
    planted = np.zeros(codes.size)
    planted[3] = 0.3
    planted[7] = -0.2
    planted -= np.polyval(np.polyfit(codes, planted, 1), codes)
    current = 2e-6 + 250e-9 * (codes + planted)
    errors, lsb, offset = bench.line_error(current, codes)
    assert lsb == pytest.approx(250e-9, rel=1e-9)
    assert offset == pytest.approx(2e-6, rel=1e-6)
    assert errors == pytest.approx(planted, abs=1e-9)
    assert np.max(np.abs(errors)) == pytest.approx(np.max(np.abs(planted)), abs=1e-9)


def test_current_at_twice_the_scale_fails():
    print("fitting a current twice too large")
    codes = np.array([code for code, _ in reference()])[EDGES]
    with pytest.raises(Fault, match="fitted LSB"):
        bench.line_error(500e-9 * codes, codes)


def test_reversed_current_fails():
    print("fitting a current of the wrong sign")
    codes = np.array([code for code, _ in reference()])[EDGES]
    with pytest.raises(Fault, match="fitted LSB"):
        bench.line_error(-250e-9 * codes, codes)


@pytest.mark.parametrize("shift", [-1, 1])
def test_record_one_sample_off_fails(shift):
    print(f"fitting a record shifted by {shift} sample")
    codes = np.array([code for code, _ in reference()])
    edges = EDGES[:-1] if shift > 0 else EDGES
    current = 250e-9 * codes[[edge + shift for edge in edges]]
    with pytest.raises(Fault, match="misaligned"):
        bench.line_error(current, codes[edges])


def test_short_record_fails():
    print("fitting fewer currents than codes")
    codes = np.array([code for code, _ in reference()])[EDGES]
    with pytest.raises(Fault, match="settled currents"):
        bench.line_error(250e-9 * codes[:-1], codes)


# waveform

def test_waveform_known_answer(tmp_path):
    print("reading a written waveform with one planted error")
    expected = reference()
    codes = [code for code, _ in expected]
    busy = [flag for _, flag in expected]
    times, current = stepped_current(codes, errors={12: 0.25})
    write_wave(tmp_path / "cosim_wave.txt", codes, busy, times, current)
    wave = bench.read_table(tmp_path / "cosim_wave.txt")
    bench.check_codes(bench.pin_codes(wave, VDD), expected)
    settled = bench.settled_currents(bench.column(wave, "time"), bench.column(wave, "load_current"), EDGES)
    errors, lsb, _ = bench.line_error(settled, np.array(codes)[EDGES])

    # remove the part of the planted error that the line takes up
    planted = np.array([0.25 if edge == 12 else 0.0 for edge in EDGES])
    planted -= np.polyval(np.polyfit(np.array(codes)[EDGES], planted, 1), np.array(codes)[EDGES])
    assert lsb == pytest.approx(250e-9, rel=1e-3)
    assert EDGES[int(np.argmax(np.abs(errors)))] == 12
    assert errors == pytest.approx(planted, abs=1e-4)


@pytest.mark.parametrize("shift", [-1, 1])
def test_waveform_one_sample_off_fails(tmp_path, shift):
    print(f"reading a waveform whose current is {shift} sample off")
    expected = reference()
    codes = [code for code, _ in expected]
    shifted = codes[shift:] + codes[-1:] * shift if shift > 0 else codes[:1] + codes[:shift]
    times, current = stepped_current(shifted)
    settled = bench.settled_currents(times, current, EDGES)
    with pytest.raises(Fault, match="misaligned"):
        bench.line_error(settled, np.array(codes)[EDGES])


@pytest.mark.parametrize("shift", [-1, 1])
def test_pins_one_edge_off_fail(tmp_path, shift):
    print(f"reading pins {shift} edge off the reference")
    expected = reference()
    codes = [code for code, _ in expected]
    busy = [flag for _, flag in expected]
    moved = np.roll(np.arange(len(codes)), -shift)
    times, current = stepped_current(codes)
    write_wave(tmp_path / "cosim_wave.txt", [codes[index] for index in moved], [busy[index] for index in moved],
               times, current)
    with pytest.raises(Fault, match="after edge"):
        bench.check_codes(bench.pin_codes(bench.read_table(tmp_path / "cosim_wave.txt"), VDD), expected)


def test_garbled_wave_fails(tmp_path):
    print("reading a garbled waveform")
    expected = reference()
    codes = [code for code, _ in expected]
    times, current = stepped_current(codes)
    write_wave(tmp_path / "cosim_wave.txt", codes, [flag for _, flag in expected], times, current, break_line=40)
    with pytest.raises(Fault, match="fields|not a number"):
        bench.read_table(tmp_path / "cosim_wave.txt")


def test_missing_wave_fails(tmp_path):
    print("reading a missing waveform")
    with pytest.raises(OSError):
        bench.read_table(tmp_path / "cosim_wave.txt")


def test_short_wave_fails(tmp_path):
    print("reading a waveform that stops early")
    codes = [code for code, _ in reference()]
    times, current = stepped_current(codes)
    keep = times < deck.window(deck.EDGES - 2)[1]
    with pytest.raises(Fault, match="outside the run"):
        bench.settled_currents(times[keep], current[keep], EDGES)


def test_pin_between_the_rails_fails(tmp_path):
    print("reading a pin stuck between the rails")
    expected = reference()
    codes = [code for code, _ in expected]
    times, current = stepped_current(codes)
    write_wave(tmp_path / "cosim_wave.txt", codes, [flag for _, flag in expected], times, current)
    text = (tmp_path / "cosim_wave.txt").read_text().splitlines()
    rows = [text[0]] + [" ".join(line.split()[:5] + ["0.9"] + line.split()[6:]) for line in text[1:]]
    (tmp_path / "cosim_wave.txt").write_text("\n".join(rows) + "\n")
    with pytest.raises(Fault, match="between the rails"):
        bench.pin_codes(bench.read_table(tmp_path / "cosim_wave.txt"), VDD)


# built model

def test_parameters_read(tmp_path):
    print("reading the build parameters")
    (tmp_path / "sine_seq.params").write_text("freq=1703936 amp=0 park=510\n")
    assert bench.read_parameters(tmp_path / "sine_seq.params") == (FREQ, AMP, PARK)


def test_parameters_missing_or_garbled_fail(tmp_path):
    print("reading missing and garbled build parameters")
    with pytest.raises(Fault, match="missing"):
        bench.read_parameters(tmp_path / "sine_seq.params")
    (tmp_path / "sine_seq.params").write_text("freq=1703936 park=510\n")
    with pytest.raises(Fault, match="amp"):
        bench.read_parameters(tmp_path / "sine_seq.params")


def test_wiring_order():
    print("checking the wired port order")
    bench.check_wiring([("input", "inputs", 2, 0), ("output", "outputs", 10, 0)])
    with pytest.raises(Fault, match="not the order"):
        bench.check_wiring([("input", "inputs", 2, 0), ("output", "outputs", 0, 10)])


# one period for make sine SOURCE=sequencer

def record_reference():
    saved = deck.EDGES
    deck.EDGES = deck.ENABLE_EDGE + bench.RECORD_LEAD + bench.RECORD_SAMPLES
    try:
        return bench.reference_codes(FREQ, AMP, PARK)
    finally:
        deck.EDGES = saved


def test_record_starts_after_mid_scale_and_holds_one_period():
    expected = record_reference()
    edges = bench.record_edges(expected)
    codes = np.array([expected[edge][0] for edge in edges])
    assert len(edges) == 128
    assert expected[edges[0] - 1][0] == 512 and codes[-1] == 512
    assert codes[0] == 816
    # 13 periods in 128 samples: the codes' own spectrum peaks in bin 13
    assert int(np.argmax(np.abs(np.fft.rfft(codes - codes.mean())))) == 13


def test_record_figures_of_an_ideal_circuit_are_the_codes():
    expected = record_reference()
    codes = np.array([expected[edge][0] for edge in bench.record_edges(expected)], dtype=float)
    current = 1e-6 + 250e-9 * codes
    sfdr_average, sfdr_settled, sfdr_codes, residue = bench.record_figures(current, current, codes, 13)
    assert sfdr_average == pytest.approx(sfdr_codes) and sfdr_settled == pytest.approx(sfdr_codes)
    assert residue.rms_lsb < 1e-6
    with pytest.raises(ValueError, match="other order"):
        bench.record_figures(current[::-1], current, codes, 13)


def test_run_without_a_whole_period_fails():
    with pytest.raises(Fault, match="whole period"):
        bench.record_edges(reference())
