# Trim search
import pytest

from model.search import calibrate, combine, search_pass, step_comparator


def test_offset_cancels_in_the_average():
    stored, code_a, code_b = calibrate(step_comparator(11.5, 3.0))
    print(f"balance 11.5, offset +3: pass A {code_a}, pass B {code_b}, stored {stored}")
    assert (code_a, code_b, stored) == (8, 14, 11)


def test_offset_of_other_sign_swaps_the_passes():
    stored, code_a, code_b = calibrate(step_comparator(11.5, -3.0))
    assert (code_a, code_b, stored) == (14, 8, 11)


def test_no_offset_gives_the_balance_rounded_down_in_both_passes():
    assert calibrate(step_comparator(9.3, 0.0)) == (9, 9, 9)


def test_half_step_turns_truncation_into_rounding():
    # a unit equal to its reference at code 10.6 truncates to 10 without the half-step cell, and the
    # cell's half step on the reference side moves the balance to 11.1, the nearest code
    assert calibrate(step_comparator(10.6, 0.0))[0] == 10
    assert calibrate(step_comparator(10.6 + 0.5, 0.0))[0] == 11
    assert calibrate(step_comparator(10.4 + 0.5, 0.0))[0] == 10


@pytest.mark.parametrize("level", [False, True])
def test_stuck_decision_stores_eight(level):
    stored, code_a, code_b = calibrate(lambda code, swap: level)
    assert {code_a, code_b} == {0, 15}
    assert stored == 8


def test_every_code_is_reachable():
    for target in range(16):
        assert search_pass(step_comparator(target + 0.5, 0.0), 0) == target
        assert search_pass(step_comparator(target + 0.5, 0.0), 1) == target


def test_combine_rounds_half_up():
    assert combine(8, 14) == 11
    assert combine(8, 9) == 9
    assert combine(0, 15) == 8
