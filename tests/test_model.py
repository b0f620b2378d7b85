# Model of static and dynamic error
import math
import pathlib

import numpy as np
import pytest

from model import calibration, draws, dynamics, readout, settling, spectrum, transfer

CASES = pathlib.Path(__file__).parent / "cases"
LSB = 250e-9
LOAD = 44e3
STEP = 62.5e-9


def ramp(offset=57e-9):
    return offset + LSB * np.arange(transfer.CODES)


# linearity

def test_known_ramp_gives_zero_dnl_and_inl():
    dnl, inl = transfer.linearity(ramp())
    print(f"ramp: worst DNL {transfer.worst(dnl):.2e}, worst INL {transfer.worst(inl):.2e} LSB")
    assert transfer.worst(dnl) < 1e-9
    assert transfer.worst(inl) < 1e-9


def test_one_step_high_gives_dnl_of_half():
    currents = ramp()
    currents[512:] += 0.5 * LSB
    dnl, inl = transfer.linearity(currents)
    print(f"step of 1.5 LSB at code 512: DNL {dnl[511]:+.4f} LSB")

    # the endpoint step grows by 0.5/1023, so the high step reads 1.5/1.000489 - 1
    assert dnl[511] == pytest.approx(1.5 / (1 + 0.5 / 1023) - 1, abs=1e-9)
    assert dnl[511] == pytest.approx(0.5, abs=0.001)
    assert transfer.worst(dnl) == pytest.approx(dnl[511])
    assert inl[512] == pytest.approx(0.25, abs=0.001)


def test_flipped_code_order_gives_the_same_figures():
    rng = np.random.default_rng(3)
    currents = ramp() + rng.normal(0, 0.2 * LSB, transfer.CODES)
    dnl, inl = transfer.linearity(currents)
    dnl_flipped, inl_flipped = transfer.linearity(currents[::-1])
    assert transfer.worst(dnl_flipped) == pytest.approx(transfer.worst(dnl))
    assert transfer.worst(inl_flipped) == pytest.approx(transfer.worst(inl))
    assert transfer.worst(dnl) > 0.3


@pytest.mark.parametrize("values", [[0.1, -0.7, 0.3], [0.3, -0.7, 0.1], [-0.2, 0.5, -0.45], [-0.45, 0.5, -0.2]])
def test_worst_takes_the_largest_magnitude_in_either_order(values):
    assert transfer.worst(np.array(values)) == pytest.approx(max(abs(value) for value in values))


@pytest.mark.parametrize("currents", [[1e-6], [1e-6, 1e-6, 1e-6], [0, math.nan, 2e-6], [0, math.inf, 2e-6]])
def test_a_curve_that_cannot_be_judged_fails(currents):
    with pytest.raises(ValueError):
        transfer.linearity(currents)


def test_transfer_curve_sums_the_segments_steered_to_the_output():
    units = LSB * np.array([128.0, 128.2, 127.9, 128.1, 128.0, 127.8, 128.3])
    binaries = LSB * 2.0 ** np.arange(7)
    sums = transfer.static_sum(units, binaries, 57e-9)
    assert sums[0] == pytest.approx(57e-9)
    assert sums[127] == pytest.approx(57e-9 + 127 * LSB)
    assert sums[128] == pytest.approx(57e-9 + units[0])
    assert sums[3 * 128 + 5] == pytest.approx(57e-9 + units[:3].sum() + 5 * LSB)
    assert sums[1023] == pytest.approx(57e-9 + units.sum() + 127 * LSB)


def test_a_missing_segment_fails():
    with pytest.raises(ValueError):
        transfer.static_sum(np.full(6, 128 * LSB), LSB * 2.0 ** np.arange(7), 0.0)
    with pytest.raises(ValueError):
        transfer.static_sum(np.full(7, 128 * LSB), LSB * 2.0 ** np.arange(6), 0.0)


def test_output_resistance_moves_the_current_with_the_output_voltage():
    sums = np.array([0.0, 50e-6, 100e-6])
    # at the reference voltage the full-scale current is the sum itself
    currents = transfer.with_output_resistance(sums, 1e6, 2.0 - 100e-6 * 1e3)
    assert currents[-1] == pytest.approx(100e-6, rel=1e-12)

    # half scale sits 50 mV higher, so it gains 50 mV over 2 x 1 MOhm, less the change of its own drop
    half = currents[1]
    expected = 50e-6 * (1 + (2.0 - 1e3 * half - 1.9) / (100e-6 * 1e6))
    assert half == pytest.approx(expected, rel=1e-12)
    assert half - 50e-6 == pytest.approx(25e-9, rel=0.01)
    with pytest.raises(ValueError):
        transfer.with_output_resistance(sums, 0.0, 1.9)


# search through the model's comparator, in currents

def unit_by_code(balance, base=126 * LSB):
    """A unit that equals base + balance steps at trim code balance, one 62.5 nA step a code."""
    reference = base + balance * STEP
    return base + STEP * np.arange(16), reference


def test_r2_offset_of_three_steps_cancels_in_the_average():
    unit, reference = unit_by_code(11.5)
    towards_a = calibration.SenseComparator(LOAD, 0.0, -3 * STEP * LOAD, 0.0)
    stored, code_a, code_b = calibration.calibrate_units([unit], reference, towards_a)[1][0]
    print(f"R2: pass A {code_a}, pass B {code_b}, stored {stored}")
    assert (code_a, code_b, stored) == (8, 14, 11)

    towards_b = calibration.SenseComparator(LOAD, 0.0, 3 * STEP * LOAD, 0.0)
    assert calibration.calibrate_units([unit], reference, towards_b)[1][0] == (11, 14, 8)


def test_r2_load_mismatch_cancels_like_an_offset():
    unit, reference = unit_by_code(11.5)
    # 3 steps of 2.75 mV at 32 uA is a load mismatch of 0.86 %
    mismatch = 3 * STEP / reference
    comparator = calibration.SenseComparator(LOAD, mismatch, 0.0, 0.0)
    stored, code_a, code_b = calibration.calibrate_units([unit], reference, comparator)[1][0]
    assert stored == 11
    assert {code_a, code_b} == {8, 14}


def test_r11_half_step_cell_rounds_to_the_nearest_code():
    comparator = calibration.SenseComparator(LOAD, 0.0, 0.0, 0.0)
    unit, reference = unit_by_code(10.6)
    assert calibration.calibrate_units([unit], reference, comparator)[0] == [10]
    assert calibration.calibrate_units([unit], reference + STEP / 2, comparator)[0] == [11]
    unit, reference = unit_by_code(10.4)
    assert calibration.calibrate_units([unit], reference + STEP / 2, comparator)[0] == [10]


@pytest.mark.parametrize("offset_v", [1.0, -1.0])
def test_s1_stuck_decision_stores_eight(offset_v):
    unit, reference = unit_by_code(4.2)
    stuck = calibration.SenseComparator(LOAD, 0.0, offset_v, 0.0)
    stored, code_a, code_b = calibration.calibrate_units([unit], reference, stuck)[1][0]
    assert {code_a, code_b} == {0, 15}
    assert stored == 8


def test_comparator_noise_needs_a_generator_and_a_sign():
    with pytest.raises(ValueError):
        calibration.SenseComparator(LOAD, 0.0, 0.0, 1e-3)
    with pytest.raises(ValueError):
        calibration.SenseComparator(LOAD, 0.0, 0.0, -1e-3, np.random.default_rng(1))
    with pytest.raises(ValueError):
        calibration.unit_decision(np.zeros(15), 0.0, calibration.SenseComparator(LOAD, 0.0, 0.0, 0.0))


# spectrum

def test_ideal_ten_bit_sine_gives_the_sfdr_of_quantisation():
    # SNR is 6.02 x 10 + 1.76 = 61.96 dB. One coherent period of 200 samples puts the quantisation error on
    # the 99 harmonics up to 5 MHz, and the half-wave symmetry of the record leaves it on the odd ones, about
    # 50 bins at -79 dBc on average. The largest of them stands about 6 dB higher, so about 73 dBc.
    ideal = transfer.static_sum(np.full(7, 128 * LSB), LSB * 2.0 ** np.arange(7), 0.0)
    codes = spectrum.sine_codes()
    assert codes.min() == 0 and codes.max() == 1023
    sfdr = spectrum.sfdr_of_records(ideal[codes], 1)
    print(f"ideal 10-bit sine: SFDR {sfdr:.2f} dBc")
    assert sfdr == pytest.approx(72.77, abs=0.01)


def test_known_third_harmonic_sets_the_sfdr_of_each_record():
    phase = 2 * np.pi * np.arange(spectrum.SAMPLES) / spectrum.SAMPLES
    records = np.stack([128e-6 + 100e-6 * (np.sin(phase) + level * np.sin(3 * phase)) for level in (1e-3, 1e-2)])
    sfdr = spectrum.sfdr_of_records(records, 1)
    print(f"third harmonic at -60 and -40 dBc: SFDR {sfdr[0]:.3f} and {sfdr[1]:.3f} dBc")
    assert sfdr == pytest.approx([60.0, 40.0], abs=0.01)


@pytest.mark.parametrize("spurs", [(1e-3, 3e-3), (3e-3, 1e-3)])
def test_sfdr_takes_the_larger_spur_in_either_order(spurs):
    phase = 2 * np.pi * 13 * np.arange(128) / 128
    currents = 100e-6 * (np.sin(phase) + spurs[0] * np.sin(2 * phase) + spurs[1] * np.sin(5 * phase))
    sfdr = spectrum.sfdr_of_records(currents, 13)
    assert sfdr == pytest.approx(-20 * math.log10(3e-3), abs=0.02)


def test_records_of_make_sine():
    assert [(record.name, record.samples, record.cycles) for record in spectrum.RECORDS] == [
        ("sine", 200, 1), ("sine_234k", 128, 3), ("sine_1m", 128, 13)]
    assert spectrum.RECORDS[2].frequency_hz == pytest.approx(1.015625e6)


# deck results

def test_results_file_reads_back():
    values = readout.read(CASES / "model_static_small.txt", ("unit0_code0", "binary0"))
    assert values["unit0_code0"] == pytest.approx(31.5809e-6)
    assert values["keepalive"] == pytest.approx(57.1629e-9)


def test_garbled_results_fail():
    with pytest.raises(ValueError, match="name value"):
        readout.read(CASES / "model_static_garbled.txt")


@pytest.mark.parametrize("text", ["unit0 3e-5\nunit0 3e-5\n", "unit0 nan\n", "unit0 3e-5x\n", "unit0\n"])
def test_bad_results_fail(text):
    with pytest.raises(ValueError):
        readout.parse(text)


def test_missing_result_fails(tmp_path):
    with pytest.raises(ValueError, match="missing"):
        readout.read(CASES / "model_static_small.txt", ("unit0_code0", "unit1_code0"))
    with pytest.raises(OSError):
        readout.read(tmp_path / "absent.txt")


# step response

def exponential(tau, rising=True):
    time = np.linspace(0, 200e-9, 4001)
    size = 0.256 if rising else -0.256
    value = np.where(time < 10e-9, 2.0, 2.0 - size + size * np.exp(-(time - 10e-9) / tau))
    return time, value, 2.0 - size


@pytest.mark.parametrize("rising", [True, False])
def test_time_constant_of_an_exponential(rising):
    time, value, final = exponential(5.2e-9, rising)
    tau = settling.time_constant(time, value, 10e-9, 200e-9, final)
    print(f"exponential of 5.2 ns: {tau * 1e9:.4f} ns")
    assert tau == pytest.approx(5.2e-9, rel=0.005)


def test_tail_keeps_what_the_falling_step_adds():
    # both steps carry the same mirrored drain-capacitance current, and only the falling one a 1/t tail
    time = np.linspace(0, 420e-9, 8401)
    low, high = 57e-9, 256e-6
    after_rise, after_fall = np.maximum(time - 10e-9, 0), np.maximum(time - 210e-9, 0)
    pin = np.where(time < 210e-9, high - 1e-6 * np.exp(-after_rise / 5e-9) * (time > 10e-9),
                   low + 1e-6 * np.exp(-after_fall / 5e-9) + 1e-15 / np.maximum(after_fall, 1e-12))
    tail = settling.tail(time, pin, 10e-9, 210e-9, low, high, [20e-9, 40e-9])
    assert tail == pytest.approx([50e-9, 25e-9], rel=0.01)
    with pytest.raises(ValueError):
        settling.tail(time, pin, 210e-9, 10e-9, low, high, [20e-9, 40e-9])
    with pytest.raises(ValueError):
        settling.tail(time, pin, 10e-9, 210e-9, low, high, [250e-9])


def test_garbled_waveform_fails():
    with pytest.raises(ValueError, match="columns"):
        settling.read_waveform(CASES / "model_wave_garbled.txt")


def test_waveform_reads_back(tmp_path):
    time, value, _ = exponential(5e-9)
    path = tmp_path / "wave.txt"
    path.write_text("".join(f" {t:.9e} {v:.9e} {t:.9e} {1e-6:.9e}\n" for t, v in zip(time, value)))
    read_time, (volts, pin) = settling.read_waveform(path)
    assert read_time == pytest.approx(time)
    assert volts == pytest.approx(value)
    assert pin[0] == pytest.approx(1e-6)


# mismatch draws

def charge_of(rise, fall):
    # H of rise and fall LSB x 100 ns at full scale, straight in the code
    knots = np.array(dynamics.KNOTS, dtype=float) / 1023
    return dynamics.StepCharge(rise * LSB * 100e-9 * knots, fall * LSB * 100e-9 * knots)


def parameters(**changes):
    trim = np.array([0.23, 0.46, 1.0, 2.0]) * LSB
    bits = (np.arange(16)[:, None] >> np.arange(4)) & 1
    unit = 126 * LSB + bits @ trim
    values = dict(
        unit_codes=np.tile(unit, (7, 1)), binaries=LSB * 2.0 ** np.arange(7), extra_lsb=LSB, half_step=0.115 * LSB,
        keepalive=0.23 * LSB, r_out=3e8, v_ref=1.744, step_charge=charge_of(0.5, 0.7), cell_sigma=0.011, load_ohm=LOAD,
        load_mismatch_sigma=0.0012, offset_sigma_v=1.8e-3, noise_v=0.31e-3)
    values.update(changes)
    return draws.Parameters(**values)


def test_split_trim_rebuilds_every_code():
    params = parameters()
    main, groups, bits, rest = draws.split_trim(params.unit_codes)
    rebuilt = main[:, None] + groups @ bits.T + rest
    assert rebuilt == pytest.approx(params.unit_codes)
    assert np.abs(rest).max() < 1e-18
    assert groups[0] == pytest.approx(np.array([0.23, 0.46, 1.0, 2.0]) * LSB)


def test_draws_without_mismatch_calibrate_every_unit_to_its_reference():
    params = parameters(cell_sigma=0.0, load_mismatch_sigma=0.0, offset_sigma_v=0.0, noise_v=0.0)
    result = draws.run(params, draws.generator("tt", 1), count=3)
    # reference 127 + 1 + 0.115 LSB against 126 + 0.23 c + ... : code 8 gives 128, code 9 gives 128.23
    assert np.all(result.trims == 8)
    assert result.dnl.max() < 0.01
    assert result.dnl_untrimmed.max() < 0.01


def test_draws_with_mismatch_trim_better_than_preset():
    result = draws.run(parameters(), draws.generator("tt", 1), count=200)
    trimmed, untrimmed = np.percentile(result.dnl, 99), np.percentile(result.dnl_untrimmed, 99)
    print(f"200 draws: DNL p99 {trimmed:.3f} trimmed, {untrimmed:.3f} preset; SFDR p1 "
          f"{np.percentile(result.sfdr_db['sine'], 1):.1f} dBc")
    assert trimmed < untrimmed
    for record in spectrum.RECORDS:
        assert 55 < np.percentile(result.sfdr_db[record.name], 1) < 80


def test_generator_depends_on_corner_and_seed():
    first = draws.generator("tt", 1).standard_normal(4)
    assert first == pytest.approx(draws.generator("tt", 1).standard_normal(4))
    assert not np.allclose(first, draws.generator("tt", 2).standard_normal(4))
    assert not np.allclose(first, draws.generator("ff_hot", 1).standard_normal(4))


@pytest.mark.parametrize("change", [{"r_out": 0.0}, {"cell_sigma": -0.01}, {"unit_codes": np.zeros((7, 15))},
                                    {"binaries": np.zeros(7)}])
def test_bad_parameters_fail(change):
    with pytest.raises(ValueError):
        parameters(**change).check()


# the sequencer's codes through the model

def test_sequencer_plan_keeps_forty_periods_and_the_point_budget():
    assert draws.sequencer_plan(1, 1000) == (1 << 19, 32)
    assert draws.sequencer_plan(50, 1000) == (1 << 14, 1000)
    assert draws.sequencer_plan(1000, 3) == (1 << 14, 3)


def test_sequencer_through_an_ideal_dac_reads_as_its_codes():
    from model import sequencer, sine_sfdr
    ideal = np.arange(transfer.CODES) * LSB
    still = dynamics.StepCharge(np.zeros(16), np.zeros(16))
    figures = draws.sequencer_sfdr(ideal, still, frequencies_khz=(250,))
    codes = sequencer.record(sequencer.frequency_word(250e3), 0, draws.SEQUENCER_SAMPLES)
    print(f"250 kHz through an ideal DAC: {figures[250][0]:.2f} dBc, codes alone {sine_sfdr.sfdr(codes):.2f} dBc")
    assert figures[250][0] == pytest.approx(sine_sfdr.sfdr(codes), abs=0.5)


def test_sequencer_through_a_bent_dac_loses_its_sfdr():
    # a square law of 0.5 LSB at mid-scale puts a second harmonic near -66 dBc
    bent = (np.arange(transfer.CODES) + 2e-6 * (np.arange(transfer.CODES) - 511.5) ** 2) * LSB
    still = dynamics.StepCharge(np.zeros(16), np.zeros(16))
    straight = draws.sequencer_sfdr(np.arange(transfer.CODES) * LSB, still, frequencies_khz=(100,))[100][0]
    curved = draws.sequencer_sfdr(bent, still, frequencies_khz=(100,))[100][0]
    assert curved < straight - 3
    with pytest.raises(ValueError):
        draws.sequencer_sfdr(np.full(transfer.CODES, np.nan), still, frequencies_khz=(100,))
