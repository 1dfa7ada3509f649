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


def test_a_named_section_leaves_the_others_alone():
    begin, end = datasheet.markers("wire2x")
    text = f"{datasheet.BEGIN}\nrows\n{datasheet.END}\n{begin}\nold\n{end}\n"
    assert datasheet.replace_section(text, "new", "wire2x") == f"{datasheet.BEGIN}\nrows\n{datasheet.END}\n{begin}\nnew\n{end}\n"
    with pytest.raises(datasheet.DatasheetError, match="wire2x"):
        datasheet.replace_section(f"{datasheet.BEGIN}\n{datasheet.END}\n", "new", "wire2x")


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


@pytest.mark.parametrize("order", [("3.3", "3.6"), ("3.6", "3.3")])
def test_wire_summary_takes_the_worst_corner_in_either_order(tmp_path, order):
    nominal = datasheet.read_values(write_values(tmp_path / "one.csv", [
        "range_low,tt,3.177,GHz,schematic", "range_low,ss,3.164,GHz,schematic", "range_low,ff,3.1,GHz,schematic"]))
    doubled = datasheet.read_values(write_values(tmp_path / "two.csv", [
        f"range_low,tt,{order[0]},GHz,schematic", f"range_low,ss,{order[1]},GHz,schematic"]))
    worst = "tt" if order[0] == "3.6" else "ss"
    line = datasheet.wire_summary(ROWS[:1], nominal, doubled).splitlines()[2]
    assert line == f"| range_low | at most 3.5 | GHz | 3.177 (tt) | 3.6 ({worst}) | 0.323 | -0.1 | ff at wire 2 |"


def test_wire_summary_names_a_row_without_figures(tmp_path):
    nominal = datasheet.read_values(write_values(tmp_path / "one.csv", ["range_low,tt,3.2,GHz,schematic"]))
    line = datasheet.wire_summary(ROWS[2:], nominal, nominal).splitlines()[2]
    assert line == "| power | at most 32 | mW |  |  | no figure | no figure | tt at wire 1, tt at wire 2 |"


def bench_log(folder, bench, corner, text):
    path = folder / bench / corner / "command.log"
    path.parent.mkdir(parents=True)
    path.write_text(text)
    return path


def test_bench_figure_reads_the_named_line_only(tmp_path):
    log = bench_log(tmp_path, "dco", "tt", "# f_low_ghz is band 0\nf_low_ghz_trim = 9\nf_low_ghz = 3.096\n")
    assert datasheet.bench_figure(log, "f_low_ghz") == pytest.approx(3.096)
    assert datasheet.bench_figure(log, "f_high_ghz") is None
    assert datasheet.bench_figure(tmp_path / "absent.log", "f_low_ghz") is None


def test_garbled_bench_figure_fails(tmp_path):
    log = bench_log(tmp_path, "dco", "tt", "f_low_ghz = fast\n")
    with pytest.raises(datasheet.DatasheetError, match="unparsed"):
        datasheet.bench_figure(log, "f_low_ghz")


def test_logged_figures_fill_only_the_corners_that_values_lack(tmp_path):
    bench_log(tmp_path, "dco", "tt_wire_2.0", "f_low_ghz = 9.9\n")
    bench_log(tmp_path, "dco", "ss_wire_2.0", "f_low_ghz = 3.3\n")
    bench_log(tmp_path, "dco", "ff_wire_2.0", "dco bench failed\n")
    filled, logged = datasheet.logged_figures({"range_low": {"tt": 3.6}}, ROWS[:1], tmp_path, "wire=2")
    assert filled == {"range_low": {"tt": 3.6, "ss": 3.3}}
    assert logged == {("range_low", "ss")}
    line = datasheet.wire_table(ROWS[:1], filled, filled, logged=(set(), logged)).splitlines()[3]
    assert line == "| range_low | ss | at most 3.5 | GHz | 3.3 | 3.3 (log) | 0.2 | 0.2 |"
