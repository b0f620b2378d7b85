# Logic bench output and cases
import filecmp
import importlib.util
import pathlib

import pytest

from model import cases

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches" / "logic.py")
logic_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic_bench)
check_counts = logic_bench.check_counts
count_cases = logic_bench.count_cases
parse_figures = logic_bench.parse_figures

EXPECTED = ("bench_failures", "cases_checked", "checks", "cal_done_us")


def read(name):
    with open(CASES / name) as handle:
        return handle.read()


def test_figures_are_read_and_messages_skipped():
    figures = parse_figures(read("logic_output_good.txt"), EXPECTED)
    assert figures == {"bench_failures": 3, "cases_checked": 294, "checks": 43036, "cal_done_us": 85.543}


def test_garbled_line_fails():
    with pytest.raises(ValueError, match="line 4"):
        parse_figures(read("logic_output_garbled.txt"), EXPECTED)


def test_value_that_is_no_number_fails():
    with pytest.raises(ValueError, match="not a number"):
        parse_figures("bench_failures = none\n", ("bench_failures",))


def test_missing_and_repeated_figures_fail():
    with pytest.raises(ValueError, match="missing figures: checks"):
        parse_figures("bench_failures = 0\n", ("bench_failures", "checks"))
    with pytest.raises(ValueError, match="twice"):
        parse_figures("bench_failures = 0\nbench_failures = 1\n", ("bench_failures",))


def test_missing_case_file_fails():
    with pytest.raises(OSError):
        count_cases(CASES / "no_such_cases.txt")


def test_short_run_fails():
    cases = {"cases_checked": 294}
    check_counts({"bench_failures": 0, "cases_checked": 294}, cases)
    with pytest.raises(ValueError, match="293 cases checked of 294"):
        check_counts({"bench_failures": 0, "cases_checked": 293}, cases)
    with pytest.raises(ValueError, match="not a count"):
        check_counts({"bench_failures": -1, "cases_checked": 294}, cases)
    with pytest.raises(ValueError, match="no samples"):
        check_counts({"reset_unknown_outputs": 0, "reset_samples": 0}, cases)


def test_committed_cases_match_the_model(tmp_path):
    fresh = tmp_path / "logic_units.txt"
    cases.write(str(fresh))
    assert filecmp.cmp(fresh, CASES / "logic_units.txt", shallow=False)
    assert count_cases(str(fresh)) == len(cases.all_units())


def test_named_cases_hold_the_review_results():
    units = {name: cases.expected(balance, offset, kind) for name, balance, offset, kind in cases.NAMED}
    assert units["R2"] == (11, 8, 14)
    assert units["R11_up"][0] == 11 and units["R11_down"][0] == 10
    assert units["S1_high"][0] == 8 and units["S1_low"][0] == 8
