"""Tests of the datasheet's table of rows."""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import datasheet  # noqa: E402

ROWS = [
    {"name": "range_low", "figure": "dco.f_low_ghz", "max": 3.5, "unit": "GHz"},
    {"name": "bandwidth", "figure": "model.bandwidth_mhz", "min": 6, "max": 14, "unit": "MHz"},
    {"name": "power", "figure": "power.total_mw", "max": 32, "unit": "mW", "corners": ["tt"]},
]


def write_values(path, lines):
    path.write_text("row,where,value,unit,netlist\n" + "".join(line + "\n" for line in lines))
    return path


def test_table_gives_min_tt_max_and_the_least_margin(tmp_path):
    values = datasheet.read_values(write_values(tmp_path / "values.csv", [
        "range_low,tt,3.177,GHz,schematic", "range_low,ss,3.164,GHz,schematic",
        "range_low,ff,3.126,GHz,schematic", "range_low,ff temp=110.0 vdd=0.665,3.4,GHz,schematic",
        "bandwidth,tt,4.41,MHz,model", "bandwidth,ss,13.0,MHz,model", "bandwidth,ff,4.06,MHz,model",
        "power,tt,7.78,mW,schematic"]))
    lines = datasheet.table(ROWS, values).splitlines()
    assert lines[2] == "| range_low | at most 3.5 | GHz | 3.126 | 3.177 | 3.177 | 0.323 | schematic | met |"
    assert lines[3] == "| bandwidth | 6 to 14 | MHz | 4.06 | 4.41 | 13 | -1.94 | model | missed |"
    assert lines[4] == "| power | at most 32 | mW | 7.78 | 7.78 | 7.78 | 24.22 | schematic | met |"


@pytest.mark.parametrize("order", [(4.0, 13.5), (13.5, 4.0)])
def test_margin_takes_the_worse_side_in_either_order(order):
    assert datasheet.margin(ROWS[1], order) == pytest.approx(-2.0)


def test_a_corner_without_a_figure_is_named(tmp_path):
    values = datasheet.read_values(write_values(tmp_path / "values.csv", ["range_low,tt,3.2,GHz,schematic"]))
    assert datasheet.table(ROWS[:1], values).splitlines()[2].endswith("| met, no figure at ss and ff |")
    assert datasheet.table(ROWS[1:2], values).splitlines()[2].endswith("| not measured |")


def test_missing_values_file_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="missing"):
        datasheet.read_values(tmp_path / "values.csv")


def test_unparsed_value_fails(tmp_path):
    path = write_values(tmp_path / "values.csv", ["range_low,tt,fast,GHz,schematic"])
    with pytest.raises(datasheet.DatasheetError, match="unparsed"):
        datasheet.read_values(path)


def test_garbled_header_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("a;b;c\n1;2;3\n")
    with pytest.raises(datasheet.DatasheetError, match="columns"):
        datasheet.read_values(path)


def test_section_is_replaced_between_its_markers():
    text = f"head\n{datasheet.BEGIN}\nold\n{datasheet.END}\ntail\n"
    assert datasheet.replace_section(text, "new") == f"head\n{datasheet.BEGIN}\nnew\n{datasheet.END}\ntail\n"
    with pytest.raises(datasheet.DatasheetError):
        datasheet.replace_section("no markers", "new")


def test_every_row_of_the_configuration_has_a_source_and_limit():
    rows = datasheet.spec_rows()
    assert {"range_low", "phase_spacing", "rms_jitter", "lock", "flow_period"} <= {row["name"] for row in rows}
    for row in rows:
        assert row["figure"].split(".")[0] in datasheet.SOURCES
        datasheet.limit_text(row)


def test_wire_table_prints_both_loads_and_both_margins(tmp_path):
    nominal = datasheet.read_values(write_values(tmp_path / "one.csv", [
        "range_low,tt,3.177,GHz,schematic", "range_low,ss,3.164,GHz,schematic"]))
    doubled = datasheet.read_values(write_values(tmp_path / "two.csv", [
        "range_low,tt,3.6,GHz,schematic", "range_low,ss,3.3,GHz,schematic"]))
    lines = datasheet.wire_table(ROWS[:1], nominal, doubled).splitlines()
    assert lines[2] == "| range_low | tt | at most 3.5 | GHz | 3.177 | 3.6 | 0.323 | -0.1 |"
    assert lines[3] == "| range_low | ss | at most 3.5 | GHz | 3.164 | 3.3 | 0.336 | 0.2 |"
    assert lines[4] == "| range_low | ff | at most 3.5 | GHz |  |  | no figure | no figure |"


def test_doubled_run_is_keyed_by_corner_and_must_be_at_wire_2(tmp_path):
    doubled = datasheet.read_values(write_values(tmp_path / "two.csv", ["range_low,tt wire=2.0,3.6,GHz,schematic"]))
    assert datasheet.at_setting(doubled, "wire=2") == {"range_low": {"tt": 3.6}}
    nominal = datasheet.read_values(write_values(tmp_path / "one.csv", ["range_low,tt,3.2,GHz,schematic"]))
    with pytest.raises(datasheet.DatasheetError, match="not a run at wire=2"):
        datasheet.at_setting(nominal, "wire=2")
    other = datasheet.read_values(write_values(tmp_path / "three.csv", ["range_low,tt wire=1.5,3.6,GHz,schematic"]))
    with pytest.raises(datasheet.DatasheetError, match="not a run at wire=2"):
        datasheet.at_setting(other, "wire=2")
