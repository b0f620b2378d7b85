# Step charge model tests
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import draws, dynamics, spectrum, transfer  # noqa: E402

LSB = 250e-9
PERIOD = 100e-9
UNIT = LSB * PERIOD
IDEAL = np.arange(transfer.CODES) * LSB


def straight(rise, fall):
    # H of rise and fall LSB x 100 ns at full scale, straight in the code
    knots = np.array(dynamics.KNOTS, dtype=float) / 1023
    return dynamics.StepCharge(rise * UNIT * knots, fall * UNIT * knots)


def test_step_with_a_known_charge_gives_the_known_average():
    # 0 -> 512 takes 3 x 512/1023 LSB x 100 ns, so the sample reads 1.5015 LSB low; no load pole
    charge = straight(3.0, 5.0)
    pin, load = dynamics.averages(IDEAL, [0, 512, 512], charge, 0.0, PERIOD, periodic=False)
    assert pin / LSB == pytest.approx([0.0, 512 - 3.0 * 512 / 1023, 512.0])
    assert load == pytest.approx(pin)

    # 512 -> 0 gives back 5 x 512/1023
    pin, _ = dynamics.averages(IDEAL, [512, 0], charge, 0.0, PERIOD, periodic=False)
    assert pin[1] / LSB == pytest.approx(5.0 * 512 / 1023)


def test_opposite_charges_cancel_over_a_round_trip():
    charge = straight(2.0, 2.0)
    codes = [100, 900, 300, 700, 100]
    pin, _ = dynamics.averages(IDEAL, codes, charge, 0.0, PERIOD, periodic=False)
    extra = (pin - IDEAL[codes]) * PERIOD / UNIT
    assert extra[1] == pytest.approx(-2.0 * 800 / 1023)
    assert extra[2] == pytest.approx(2.0 * 600 / 1023)
    assert extra.sum() == pytest.approx(0.0, abs=1e-12)

    # a level function takes the same charge however the codes get there
    assert charge.charge([0, 300], [300, 900]).sum() == pytest.approx(charge.charge([0], [900])[0])


def test_unequal_rise_and_fall_give_even_harmonics_of_a_sine():
    # Rise 1 and fall 1.5 LSB x 100 ns at full scale leave 0.25 |step| / 1023 beyond a two-tap response, whose
    # second harmonic is 0.25 / 1023 x 2 sin(w / 2) x 4 / (3 pi) of the fundamental.
    record = spectrum.RECORDS[2]
    omega = 2 * np.pi * record.cycles / record.samples
    expected = 20 * np.log10(0.25 / 1023 * 2 * np.sin(omega / 2) * 4 / (3 * np.pi))
    symmetric = draws.record_averages(IDEAL, straight(1.0, 1.0), record)
    lopsided = draws.record_averages(IDEAL, straight(1.0, 1.5), record)
    assert spectrum.residue(symmetric, record.codes(), record.cycles).rms_lsb < 0.05
    residue = spectrum.residue(lopsided, record.codes(), record.cycles)
    print(f"rise 1, fall 1.5: second harmonic {residue.dbc:.2f} dBc, expected {expected:.2f} dBc")
    assert residue.harmonic == 2
    assert residue.dbc == pytest.approx(expected, abs=0.3)


def test_load_pole_is_a_two_tap_response():
    # tau / T of the step moves to the previous sample's current
    pin, load = dynamics.averages(IDEAL, [0, 400, 400], straight(0.0, 0.0), 5e-9, PERIOD, periodic=False)
    assert load / LSB == pytest.approx([0.0, 400 - 0.05 * 400, 400.0])


def test_fit_recovers_the_level_functions():
    rng = np.random.default_rng(3)
    knots = np.array(dynamics.KNOTS, dtype=float)
    truth = dynamics.StepCharge(UNIT * 4 * np.sqrt(knots / 1023), UNIT * 6 * np.sqrt(knots / 1023))
    codes = np.concatenate([[0], np.array(dynamics.KNOTS), np.array(dynamics.KNOTS[-2::-1]), rng.integers(0, 1024, 60)])
    previous, present = dynamics.steps(codes, periodic=False)
    fitted, residue = dynamics.fit(codes, truth.charge(previous, present))
    assert fitted.rise == pytest.approx(truth.rise, abs=1e-6 * UNIT)
    assert fitted.fall == pytest.approx(truth.fall, abs=1e-6 * UNIT)
    assert np.abs(residue).max() < 1e-6 * UNIT


def test_fit_of_rising_steps_alone_fails():
    codes = np.array([0] + list(dynamics.KNOTS))
    with pytest.raises(ValueError, match="knot"):
        dynamics.fit(codes, np.zeros(codes.size))


@pytest.mark.parametrize("charges", [np.zeros(5), np.array([0, 1, np.nan, 0, 0, 0])])
def test_fit_of_garbled_charges_fails(charges):
    with pytest.raises(ValueError):
        dynamics.fit(np.array([0, 5, 900, 3, 1023, 0]), charges)


@pytest.mark.parametrize("codes", [[0], [0, 1024], [-1, 5]])
def test_codes_outside_the_range_fail(codes):
    with pytest.raises(ValueError):
        dynamics.averages(IDEAL, codes, straight(1.0, 1.0), 5e-9, PERIOD)
