# Bit source tests
import importlib.util
import pathlib
import re

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("code_pwl", ROOT / "benches" / "code_pwl.py")
code_pwl = importlib.util.module_from_spec(spec)
spec.loader.exec_module(code_pwl)


def levels(lines, bit):
    # the PWL points of one bit source, as (time_ns, level) pairs
    text = " ".join(line.lstrip("+ ") for line in lines)
    source = re.search(rf"vd{bit} rd{bit} 0 pwl\((.*?)\)", text).group(1).split()
    values = [(float(time.rstrip("n")), 1 if value == "{vdd}" else 0) for time, value in zip(source[::2], source[1::2])]
    return values


def level_at(points, time_ns):
    level = points[0][1]
    for point_time, value in points:
        if point_time <= time_ns:
            level = value
    return level


def test_each_bit_follows_its_code():
    codes = [0, 5, 1023, 512]
    lines = code_pwl.bit_sources(codes, start_ns=0, period_ns=100)
    for index, code in enumerate(codes):
        for bit in range(10):
            assert level_at(levels(lines, bit), index * 100 + 50) == (code >> bit) & 1


def test_edges_end_at_the_period_boundary():
    points = levels(code_pwl.bit_sources([0, 1], start_ns=300, period_ns=100), 0)
    assert points[-2:] == [(399.8, 0), (400.0, 1)]


def test_repeat_returns_to_the_first_code():
    lines = code_pwl.bit_sources([512, 0], start_ns=0, period_ns=100, repeat=True)
    assert lines[-1].endswith("r=0")
    points = levels(lines, 9)
    assert points[-1] == (200.0, 1)


def test_code_out_of_range_fails():
    with pytest.raises(SystemExit):
        code_pwl.main(["code_pwl.py", "--start-ns", "100", "1024"])
