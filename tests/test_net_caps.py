# Tests of the extracted wiring sums
import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SPEC = importlib.util.spec_from_file_location("net_caps", ROOT / "layout" / "net_caps.py")
net_caps = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(net_caps)

FEMTO = 1e-15


def test_known_totals():
    found = net_caps.capacitors(CASES / "net_caps_small.spice")
    assert len(found) == 5
    total, ground, coupling = net_caps.net_totals(found, "OUTS")
    assert total == pytest.approx(4.25 * FEMTO, abs=1e-21)
    assert ground == pytest.approx(2.5 * FEMTO, abs=1e-21)
    assert coupling["DMPM"] == pytest.approx(0.75 * FEMTO, abs=1e-21)
    assert coupling["GO"] == pytest.approx(1.0 * FEMTO, abs=1e-21)
    total, ground, _ = net_caps.net_totals(found, "DMPM")
    assert total == pytest.approx(1.05 * FEMTO, abs=1e-21)
    assert ground == pytest.approx(0.3 * FEMTO, abs=1e-21)


def test_largest_coupling_first_in_either_order(tmp_path, capsys):
    lines = (CASES / "net_caps_small.spice").read_text().splitlines()
    body = lines[2:-1]
    joined = [line for line in body if not line.startswith("C3") and not line.startswith("+")]
    joined.append("C3 OUTS GO 1.0f")
    for order, name in ((joined, "forward"), (list(reversed(joined)), "reversed")):
        path = tmp_path / f"{name}.spice"
        path.write_text("\n".join([lines[0], lines[1], *order, lines[-1]]) + "\n")
        assert net_caps.main(["net_caps.py", str(path), "OUTS"]) == 0
        shown = capsys.readouterr().out.splitlines()[-1]
        assert shown.index("GO 1.00") < shown.index("DMPM 0.75"), shown
        assert "4.25 fF" in shown


def test_garbled_value_fails():
    with pytest.raises(ValueError):
        net_caps.capacitors(CASES / "net_caps_garbled.spice")


def test_missing_file_fails():
    with pytest.raises(FileNotFoundError):
        net_caps.capacitors(CASES / "no_such_netlist.spice")


def test_net_without_capacitor_fails(capsys):
    assert net_caps.main(["net_caps.py", str(CASES / "net_caps_small.spice"), "VLOW"]) == 1
    assert "no capacitor on VLOW" in capsys.readouterr().err
