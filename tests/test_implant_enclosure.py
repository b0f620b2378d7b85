# Tests of the implant enclosure check (psd.5a, nsd.5a) and of the three drawn blocks against it
import importlib.util
import pathlib
import subprocess
import sys

import klayout.db as db
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("implant_enclosure", ROOT / "layout" / "implant_enclosure.py")
implant_enclosure = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(implant_enclosure)

TAP = (0, 0, 1000, 420)  # nm


def write(path, boxes):
    """A one-cell GDS of (layer name, (x1, y1, x2, y2)) boxes in nm."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    for name, (x1, y1, x2, y2) in boxes:
        top.shapes(layout.layer(*implant_enclosure.LAYERS[name])).insert(db.Box(x1, y1, x2, y2))
    layout.write(str(path))
    return path


def around(box, left=125, bottom=125, right=125, top=125):
    x1, y1, x2, y2 = box
    return (x1 - left, y1 - bottom, x2 + right, y2 + top)


def test_full_enclosure_is_clean(tmp_path):
    path = write(tmp_path / "clean.gds", [("tap", TAP), ("psdm", around(TAP))])
    assert implant_enclosure.misses(path) == []


@pytest.mark.parametrize("side, expected", [("left", (-0.125, 0.0)), ("right", (1.0, 1.125))])
def test_flush_end_is_found_on_its_own_side(tmp_path, side, expected):
    path = write(tmp_path / f"{side}.gds", [("tap", TAP), ("psdm", around(TAP, **{side: 0}))])
    found = implant_enclosure.misses(path)
    assert len(found) == 1
    implant, (x1, y1, x2, y2) = found[0]
    assert implant == "psdm"
    assert (x1, x2) == pytest.approx(expected)
    assert (y1, y2) == pytest.approx((-0.125, 0.545))


@pytest.mark.parametrize("short", [62, 124])
def test_short_enclosure_is_found(tmp_path, short):
    path = write(tmp_path / "short.gds", [("tap", TAP), ("psdm", around(TAP, bottom=short))])
    found = implant_enclosure.misses(path)
    assert len(found) == 1
    implant, (x1, y1, x2, y2) = found[0]
    assert implant == "psdm"
    assert (y1, y2) == pytest.approx((-0.125, -short / 1000))


def test_nsdm_on_diffusion_is_judged_too(tmp_path):
    path = write(tmp_path / "ndiff.gds", [("diff", TAP), ("nsdm", around(TAP, top=0))])
    found = implant_enclosure.misses(path)
    assert [implant for implant, _ in found] == ["nsdm"]
    assert found[0][1][1:4:2] == pytest.approx((0.42, 0.545))


def test_butting_edge_is_excused_and_the_others_are_not(tmp_path):
    ndiff = (1000, 0, 2000, 420)
    butting = [("tap", TAP), ("diff", ndiff), ("psdm", around(TAP, right=0)), ("nsdm", around(ndiff, left=0))]
    assert implant_enclosure.misses(write(tmp_path / "butting.gds", butting)) == []
    flush = [("tap", TAP), ("diff", ndiff), ("psdm", around(TAP, right=0, bottom=0)), ("nsdm", around(ndiff, left=0))]
    found = implant_enclosure.misses(write(tmp_path / "flush.gds", flush))
    assert len(found) == 1 and found[0][0] == "psdm"
    assert found[0][1][1] == pytest.approx(-0.125) and found[0][1][3] == pytest.approx(0.0)


def test_two_misses_come_sorted_in_either_order(tmp_path):
    far = (5000, 0, 6000, 420)
    shapes = [("tap", TAP), ("psdm", around(TAP, left=0)), ("tap", far), ("psdm", around(far, right=60))]
    for name, order in (("forward", shapes), ("reversed", list(reversed(shapes)))):
        found = implant_enclosure.misses(write(tmp_path / f"{name}.gds", order))
        assert [box[0] for _, box in found] == pytest.approx([-0.125, 6.06])


def test_unreadable_input_fails(tmp_path, capsys):
    with pytest.raises(Exception):
        implant_enclosure.misses(tmp_path / "missing.gds")
    garbled = tmp_path / "garbled.gds"
    garbled.write_text("not a stream file\n")
    with pytest.raises(Exception):
        implant_enclosure.misses(garbled)
    no_active = write(tmp_path / "metal.gds", [("psdm", TAP)])
    with pytest.raises(ValueError):
        implant_enclosure.misses(no_active)
    assert implant_enclosure.main([str(garbled)]) == 2
    assert implant_enclosure.main([]) == 2


def test_command_exit_codes(tmp_path):
    clean = write(tmp_path / "clean.gds", [("tap", TAP), ("psdm", around(TAP))])
    flush = write(tmp_path / "flush.gds", [("tap", TAP), ("psdm", around(TAP, left=0))])
    assert implant_enclosure.main([str(clean)]) == 0
    assert implant_enclosure.main([str(clean), str(flush)]) == 1


@pytest.mark.parametrize("block", ["unit_array", "switch_driver", "cascode_bias"])
def test_drawn_block_meets_the_enclosure(tmp_path, block):
    gds = tmp_path / f"{block}.gds"
    subprocess.run([sys.executable, str(ROOT / "layout" / f"{block}.py"), str(gds)], cwd=ROOT / "layout",
                   check=True, capture_output=True)
    assert implant_enclosure.misses(gds) == []
