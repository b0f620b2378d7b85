# Datasheet table
import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
spec = importlib.util.spec_from_file_location("datasheet", ROOT / "doc" / "datasheet.py")
datasheet = importlib.util.module_from_spec(spec)
spec.loader.exec_module(datasheet)


def test_reads_corners_and_samples():
    values = datasheet.read_values(CASES / "datasheet_values.csv")
    assert [corner for corner, _, _ in values["dnl"]] == ["tt", "tt", "ff_hot", "ff_hot"]
    assert values["settling"][1] == ("ss_cold", 52.55, "ns")


def test_reads_a_sigma_row():
    values = datasheet.read_values(CASES / "datasheet_values.csv")
    assert values["comparator_offset"] == [("ff_hot", 2.0564, "mV")]


def test_spread_takes_least_and_greatest_in_either_order():
    entries = [("tt", 46.65, "ns"), ("ss_cold", 52.55, "ns"), ("ff_hot", 47.84, "ns")]
    assert datasheet.spread(entries) == (46.65, [46.65], 52.55)
    assert datasheet.spread(list(reversed(entries))) == (46.65, [46.65], 52.55)


def test_typical_keeps_every_tt_sample():
    values = datasheet.read_values(CASES / "datasheet_values.csv")
    least, typical, greatest = datasheet.spread(values["dnl"])
    assert (least, typical, greatest) == (0.39, [0.41, 0.44], 0.52)


def test_table_names_a_row_without_values():
    values = datasheet.read_values(CASES / "datasheet_values.csv")
    text, missing = datasheet.table(values, {})
    line = next(line for line in text.splitlines() if line.startswith("| Full-scale step settling"))
    cells = [cell.strip() for cell in line.strip("|").split("|")]
    assert cells[2:5] == ["46.6", "46.6", "52.5"]
    assert "msb_error" in missing and "settling" not in missing


def test_garbled_value_fails():
    with pytest.raises(ValueError):
        datasheet.read_values(CASES / "datasheet_values_garbled.csv")


def test_missing_file_fails():
    with pytest.raises(FileNotFoundError):
        datasheet.read_values(CASES / "no_such_values.csv")


def test_table_goes_between_the_markers(tmp_path):
    document = tmp_path / "datasheet.md"
    document.write_text(f"intro\n{datasheet.START}\nold\n{datasheet.END}\nrest\n")
    datasheet.write_table(document, "new")
    assert document.read_text() == f"intro\n{datasheet.START}\nnew\n{datasheet.END}\nrest\n"
    document.write_text("no markers\n")
    with pytest.raises(ValueError):
        datasheet.write_table(document, "new")
