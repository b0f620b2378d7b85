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


def test_limits_are_every_binding_row():
    rows = [{"figure": "sense.trim_step_mv", "min": 2.0},
            {"figure": "sense.input_margin_v", "min": 0},
            {"figure": "sense.spread_mv", "max": 9.0, "stretch": True},
            {"figure": "settling.settle_ns", "max": 60},
            {"figure": "sense.settle_error_steps", "max": 0.1}]
    assert convergence.limits_of("sense", rows) == [("trim_step_mv", 2.0), ("settle_error_steps", 0.1)]
    assert convergence.limits_of("settling", rows) == [("settle_ns", 60)]
    with pytest.raises(ValueError):
        convergence.limits_of("nothing", rows)


def test_corner_reaches_the_command():
    command = convergence.sim_command("build/convergence/sense_ss_cold.toml", ["sense", "sense_half"], "ss_cold",
                                      "build/convergence/sense_ss_cold_runs")
    assert command[-2:] == ["--corner", "ss_cold"]
    assert command[3:5] == ["sense", "sense_half"]
    assert command[5:11] == ["--samples", "0", "-j", "2", "--out", "build/convergence/sense_ss_cold_runs"]


def test_corner_defaults_to_typical():
    corners = ["tt", "ss_cold", "ff_hot"]
    assert convergence.parse_arguments(["sense"], corners).corner == "tt"
    options = convergence.parse_arguments(["--corner", "ff_hot", "sense", "settling"], corners)
    assert options.corner == "ff_hot"
    assert options.benches == ["sense", "settling"]


def test_unknown_corner_or_no_bench_fails():
    corners = ["tt", "ss_cold", "ff_hot"]
    with pytest.raises(SystemExit):
        convergence.parse_arguments(["--corner", "slow_hot", "sense"], corners)
    with pytest.raises(SystemExit):
        convergence.parse_arguments(["--corner", "ss_cold"], corners)


def test_corners_come_from_the_limits():
    limits = {"corner": [{"name": "tt"}, {"name": "ss_cold"}, {"name": "ff_hot"}]}
    assert convergence.corner_names(limits) == ["tt", "ss_cold", "ff_hot"]


def test_scratch_bench_keeps_its_post_script():
    entry = convergence.bench_entry("agreement_half", "build/convergence/agreement_half.sp",
                                    "python3 benches/agreement.py")
    assert entry == ('[[bench]]\nname = "agreement_half"\ndeck = "build/convergence/agreement_half.sp"\n'
                     'post = "python3 benches/agreement.py"\n')
    assert "post" not in convergence.bench_entry("sense", "benches/sense.sp")


def run_folder(tmp_path, post, log="run.log"):
    folder = tmp_path / "spec" / "agreement" / "tt"
    folder.mkdir(parents=True)
    (folder / log).write_text(post)
    return tmp_path


def test_figure_is_read_from_the_post_log(tmp_path):
    folder = run_folder(tmp_path, "agreement: worst at code 640\nworst_error_lsb = -0.17\nmax_error_lsb = 0.17878\n",
                        "post.log")
    assert convergence.figure_from_logs(folder, "agreement", "tt", "max_error_lsb") == pytest.approx(0.17878)
    assert convergence.figure_from_logs(folder, "agreement", "tt", "worst_error_lsb") == pytest.approx(-0.17)


def test_figure_missing_twice_or_garbled_in_the_logs_fails(tmp_path):
    folder = run_folder(tmp_path, "max_error_lsb = 0.1\nmax_error_lsb = 0.2\n")
    with pytest.raises(ValueError, match="2 times"):
        convergence.figure_from_logs(folder, "agreement", "tt", "max_error_lsb")
    with pytest.raises(ValueError, match="not in the logs"):
        convergence.figure_from_logs(folder, "agreement", "tt", "settle_ns")
    with pytest.raises(ValueError):
        convergence.figure_from_logs(run_folder(tmp_path / "x", "max_error_lsb = 0.1x\n"), "agreement", "tt",
                                     "max_error_lsb")
