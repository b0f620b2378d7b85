# Agreement bench tests
import importlib.util
import pathlib

import numpy as np
import pytest

from model import dynamics, transfer

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
LSB = 250e-9


def load(name):
    spec = importlib.util.spec_from_file_location(f"{name}_bench", ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


agreement = load("agreement")
deck = load("agreement_deck")

UNITS = LSB * np.array([128.0, 128.3, 127.8, 128.1, 127.9, 128.2, 128.0])
BINARIES = LSB * np.array([1.01, 1.98, 4.03, 7.97, 16.02, 31.95, 64.1])
KEEP = 57e-9


def agreement_values(error_lsb=None, order=None):
    """Deck results for the sum of known segments, with errors in LSB added at some codes."""
    codes = deck.CODES
    measured = transfer.static_sum(UNITS, BINARIES, KEEP)[codes].copy()
    step = (measured[-1] - measured[0]) / 1023
    for code, error in (error_lsb or {}).items():
        measured[codes.index(code)] += error * step
    order = order or list(range(len(codes)))
    values = {}
    for index, position in enumerate(order):
        values[f"code{index}"] = codes[position]
        values[f"current{index}"] = measured[position]
    values["full_v"] = 2.0 - 1e3 * measured[-1]
    return values


# segments

def test_segments_known_answer():
    keepalive, binaries, units = agreement.segments(agreement.read_codes(agreement_values()))
    assert keepalive == pytest.approx(KEEP, rel=1e-9)
    assert binaries == pytest.approx(list(BINARIES), rel=1e-9)
    assert units == pytest.approx(list(UNITS), rel=1e-9)


def test_unit_is_what_its_code_adds():
    # 0.1 LSB more at code 384 belongs to unit 2 and comes off unit 3
    step = (transfer.static_sum(UNITS, BINARIES, KEEP)[1023] - KEEP) / 1023
    _, _, units = agreement.segments(agreement.read_codes(agreement_values({384: 0.1})))
    shift = (np.array(units) - UNITS) / step
    assert shift == pytest.approx([0, 0, 0.1, -0.1, 0, 0, 0], abs=1e-9)


# the row's codes against the model

def test_model_fed_from_its_own_run_agrees_exactly():
    codes, errors, step, _ = agreement.compare(agreement_values())
    assert list(codes) == deck.ROW_CODES
    assert np.abs(errors).max() < 1e-6
    assert step == pytest.approx((KEEP + UNITS.sum() + BINARIES.sum() - KEEP) / 1023, rel=1e-9)


def test_error_of_a_binary_reaches_every_code_that_holds_it():
    # 0.2 LSB more at code 2 raises binary 1, so every row code with bit 1 set reads 0.2 LSB under the model
    codes, errors, _, _ = agreement.compare(agreement_values({2: 0.2}))
    for code, error in zip(codes, errors):
        assert error == pytest.approx(-0.2 if code & 2 else 0.0, abs=1e-9), code


@pytest.mark.parametrize("order", [None, list(range(len(deck.CODES) - 1, -1, -1))])
def test_worst_code_and_sign_in_either_order(order):
    codes, errors, _, _ = agreement.compare(agreement_values({383: -0.2, 767: 0.12}, order))
    worst = int(np.argmax(np.abs(errors)))
    assert codes[worst] == 383
    assert errors[worst] == pytest.approx(-0.2, abs=1e-4)
    codes, errors, _, _ = agreement.compare(agreement_values({383: 0.12, 767: -0.2}, order))
    assert codes[int(np.argmax(np.abs(errors)))] == 767


# refused inputs

def test_segment_without_current_fails():
    values = agreement_values()
    values["current3"] = values["current0"]
    with pytest.raises(ValueError, match="no current"):
        agreement.compare(values)


def test_repeated_code_fails():
    values = agreement_values()
    values["code3"] = 127
    with pytest.raises(ValueError, match="distinct"):
        agreement.compare(values)


def test_missing_isolating_code_fails():
    values = agreement_values()
    values["code5"] = 17
    with pytest.raises(ValueError, match="no code 16"):
        agreement.compare(values)


def test_agreement_without_its_file_fails(tmp_path, capsys):
    assert agreement.main(["agreement", str(tmp_path / "absent.txt")]) == 1


def test_agreement_with_a_garbled_file_fails(capsys):
    assert agreement.main(["agreement", str(CASES / "agreement_garbled.txt")]) == 1
    assert "agreement_garbled.txt:11" in capsys.readouterr().err


def test_agreement_with_a_missing_current_fails(tmp_path, capsys):
    values = agreement_values()
    del values["current22"]
    path = tmp_path / "agreement.txt"
    path.write_text("".join(f"{name} = {float(value)!r}\n" for name, value in values.items()))
    assert agreement.main(["agreement", str(path)]) == 1
    assert "current22" in capsys.readouterr().err


def write_wave(path, averages, periods=None):
    # load current held at each period's average, as wrdata writes it: time and value, twice a period
    periods = deck.periods() if periods is None else periods
    rows = [(0.0, averages[0])]
    for (start, stop), value in zip(periods, averages):
        rows += [(start * 1e-9 + 1e-12, value), (stop * 1e-9 - 1e-12, value)]
    rows.append((periods[-1][1] * 1e-9 + 2e-9, averages[-1]))
    path.write_text("".join(f" {time:.12e} {value:.12e}\n" for time, value in rows))


def charge_of(rise, fall):
    # H of rise and fall LSB x 100 ns at full scale, straight in the code
    knots = np.array(dynamics.KNOTS, dtype=float) / 1023
    return dynamics.StepCharge(rise * LSB * 100e-9 * knots, fall * LSB * 100e-9 * knots)


def model_loads(charge, errors_lsb=None):
    # the model's period averages of the whole sequence, with errors in LSB added at some periods
    currents = transfer.static_sum(UNITS, BINARIES, KEEP)
    periods = np.array([stop - start for start, stop in deck.periods()]) * 1e-9
    _, load = dynamics.averages(currents, deck.SEQUENCE, charge, transfer.LOAD_TAU_S, periods, periodic=False)
    step = (currents[-1] - currents[0]) / 1023
    for index, error in (errors_lsb or {}).items():
        load[index] += error * step
    return load


def test_agreement_reads_its_files_back(tmp_path, capsys, monkeypatch):
    values = agreement_values({511: 0.05})
    path = tmp_path / "agreement.txt"
    path.write_text("".join(f"{name} = {float(value)!r}\n" for name, value in values.items()))
    charge = charge_of(3.0, 4.0)
    write_wave(tmp_path / "agreement_wave.txt", model_loads(charge, {len(deck.CODES) + 3: -0.3}))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setattr(agreement, "model_step_charge", lambda folder, vdd: charge)
    assert agreement.main(["agreement", str(path)]) == 0
    output = capsys.readouterr().out
    assert "worst_code = 511" in output
    assert float(output.split("max_error_lsb = ")[1].split()[0]) == pytest.approx(0.05, abs=1e-4)
    assert float(output.split("dynamic_error_lsb = ")[1].split()[0]) == pytest.approx(0.3, abs=2e-3)


def test_agreement_without_its_waveform_fails(tmp_path, capsys, monkeypatch):
    values = agreement_values()
    path = tmp_path / "agreement.txt"
    path.write_text("".join(f"{name} = {float(value)!r}\n" for name, value in values.items()))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setattr(agreement, "model_step_charge", lambda folder, vdd: charge_of(3.0, 4.0))
    assert agreement.main(["agreement", str(path)]) == 1
    assert "agreement_wave.txt" in capsys.readouterr().err


# the period averages against the model

def test_model_with_the_same_step_charge_agrees_exactly():
    charge = charge_of(3.0, 4.0)
    dynamic, still = agreement.dynamic_errors(model_loads(charge), (KEEP, BINARIES, UNITS), LSB * 1.0005, charge)
    assert np.abs(dynamic).max() < 1e-9
    # a fall from 116 to 1 returns 4 x 115 / 1023 LSB x 100 ns over a 100 ns period
    fall = deck.SEQUENCE.index(1, len(deck.CODES))
    previous = deck.SEQUENCE[fall - 1]
    assert still[fall] * 1.0005 == pytest.approx(4.0 * (previous - 1) / 1023, rel=1e-3)


@pytest.mark.parametrize("errors", [{25: 0.2, 28: -0.35}, {25: -0.35, 28: 0.2}])
def test_worst_period_and_sign_in_either_order(errors):
    charge = charge_of(1.0, 1.5)
    step = (transfer.static_sum(UNITS, BINARIES, KEEP)[-1] - transfer.static_sum(UNITS, BINARIES, KEEP)[0]) / 1023
    dynamic, _ = agreement.dynamic_errors(model_loads(charge, errors), (KEEP, BINARIES, UNITS), step, charge)
    worst = int(np.argmax(np.abs(dynamic)))
    assert worst == min(errors, key=errors.get)
    assert dynamic[worst] == pytest.approx(-0.35, abs=1e-9)


def test_wrong_number_of_periods_fails():
    with pytest.raises(ValueError, match="period averages"):
        agreement.dynamic_errors(np.zeros(5), (KEEP, BINARIES, UNITS), LSB, charge_of(1.0, 1.0))


def test_run_header_is_what_precedes_the_netlist(tmp_path):
    run = tmp_path / "run.sp"
    run.write_text("* run at tt\n.param vdd=1.8\n.include cells.spice\n.subckt x a\n.ends\n")
    assert agreement.run_header(run) == "* run at tt\n.param vdd=1.8\n"
    run.write_text("* run at tt\n.include other.spice\n")
    with pytest.raises(ValueError, match="netlist"):
        agreement.run_header(run)


# the deck

def test_deck_is_what_the_script_writes():
    assert (ROOT / "benches" / "agreement.sp").read_text() == deck.deck()


def test_codes_rise_and_isolate_every_segment():
    assert deck.CODES == sorted(set(deck.CODES))
    assert set(deck.ROW_CODES) <= set(deck.CODES)
    assert {1 << bit for bit in range(7)} | {128 * unit for unit in range(1, 8)} <= set(deck.CODES)


def test_each_window_reads_its_own_code():
    # the bits that the clock takes at the edge before each window's retiming edge are that window's code
    lines = deck.bit_sources()
    text = " ".join(line.lstrip("+ ") for line in lines)
    for index, ((start, stop), code) in enumerate(zip(deck.windows(), deck.CODES)):
        assert start - deck.arrival(index) >= 100 and stop <= deck.arrival(index + 1) - 2
        sample = deck.clock_edge(index + 1)
        for bit in range(10):
            assert level(text, bit, sample) == (code >> bit) & 1, (code, bit)


def level(text, bit, time_ns):
    words = text.split(f"vd{bit} rd{bit} 0 pwl(")[1].split(")")[0].split()
    value = 0
    for point, word in zip(words[::2], words[1::2]):
        if float(point.rstrip("n")) <= time_ns:
            value = 1 if word == "{vdd}" else 0
    return value


def test_a_falling_code_is_refused(monkeypatch):
    monkeypatch.setattr(deck, "CODES", [0, 1023, 512])
    with pytest.raises(ValueError, match="rise"):
        deck.deck()
