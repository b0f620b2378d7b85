# Flow bench reports
import importlib.util
import pathlib
import shutil

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
RUN = ROOT / "tests" / "cases" / "flow_run"
BASE = pathlib.Path("logs") / "sky130hd" / "steer_logic" / "base"
REPORTS = pathlib.Path("reports") / "sky130hd" / "steer_logic" / "base"

spec = importlib.util.spec_from_file_location("flow_bench", ROOT / "benches" / "flow.py")
flow_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow_bench)


@pytest.fixture
def run(tmp_path):
    copy = tmp_path / "flow"
    shutil.copytree(RUN, copy)
    return copy


def test_known_run():
    figures = flow_bench.read_figures(str(RUN))
    assert figures["route_drc_errors"] == 2
    assert figures["drc_errors"] == 3
    assert figures["antenna_nets"] == 1
    assert figures["antenna_pins"] == 4
    assert figures["violations"] == 10
    assert figures["setup_slack_ns"] == 49.5
    assert figures["hold_slack_ns"] == -0.12
    assert figures["cells"] == 444


def test_garbled_json_fails(run):
    path = run / BASE / "6_report.json"
    path.write_text(path.read_text()[:60])
    with pytest.raises(ValueError, match="6_report.json"):
        flow_bench.read_figures(str(run))


def test_slack_that_is_no_number_fails(run):
    path = run / BASE / "6_report.json"
    path.write_text(path.read_text().replace("49.5", '"N/A"'))
    with pytest.raises(ValueError, match="not a number"):
        flow_bench.read_figures(str(run))


def test_garbled_drc_count_fails(run):
    (run / REPORTS / "6_drc_count.rpt").write_text("DRC not supported on this platform\n")
    with pytest.raises(ValueError, match="expected a count"):
        flow_bench.read_figures(str(run))


def test_missing_metric_fails(run):
    path = run / BASE / "5_2_route.json"
    path.write_text(path.read_text().replace("detailedroute__route__drc_errors\"", "other\""))
    with pytest.raises(ValueError, match="no detailedroute__route__drc_errors"):
        flow_bench.read_figures(str(run))


def test_missing_report_fails(run):
    (run / REPORTS / "6_drc_count.rpt").unlink()
    with pytest.raises(OSError):
        flow_bench.read_figures(str(run))


def test_single_corner_run_fails(run):
    path = run / BASE / "6_report.log"
    path.write_text(path.read_text().replace("-corner fast", "-corner slow"))
    with pytest.raises(ValueError, match="corner fast not read"):
        flow_bench.read_figures(str(run))
