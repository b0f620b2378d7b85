# Halved-reltol check tests
import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("convergence", ROOT / "benches" / "convergence.py")
convergence = importlib.util.module_from_spec(spec)
spec.loader.exec_module(convergence)


def test_every_reltol_is_halved():
    text = "option reltol=1e-6 vntol=1e-8\n.options reltol = 2e-4\n"
    assert convergence.halve_reltol(text) == "option reltol=5e-07 vntol=1e-8\n.options reltol = 0.0001\n"


def test_deck_without_reltol_fails():
    with pytest.raises(ValueError):
        convergence.halve_reltol("option vntol=1e-8\n")


def test_figure_is_read_from_its_own_bench():
    output = ("settling_half tt: edge_rise=3.5e-07, settle_ns=48.25\n"
              "settling tt: edge_rise=3.5e-07, settle_ns=47.5, worst=47.5\n")
    assert convergence.figure_value(output, "settling", "settle_ns") == pytest.approx(47.5)
    assert convergence.figure_value(output, "settling_half", "settle_ns") == pytest.approx(48.25)


def test_missing_figure_fails():
    with pytest.raises(ValueError):
        convergence.figure_value("settling tt: edge_rise=3.5e-07\n", "settling", "settle_ns")


def test_limit_is_the_binding_row():
    limits = {"spec": [{"figure": "sense.trim_step_mv", "min": 2.0},
                       {"figure": "sense.input_margin_v", "min": 0}]}
    assert convergence.limit_of("sense", limits) == ("trim_step_mv", 2.0)
    with pytest.raises(ValueError):
        convergence.limit_of("nothing", limits)
