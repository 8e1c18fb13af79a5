# ----------------------------------------------------------------------
# test_values.py    Values file from a sign-off run
# ----------------------------------------------------------------------

import pathlib
import re

import numpy
import pytest

from toolbox import load_tool

tool = load_tool("values")

ROOT = pathlib.Path(__file__).resolve().parent.parent

HEADER = "row,where,value,unit,netlist\n"


def write(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    return path


# ----------------------------------------------------------------------
# values.csv
# ----------------------------------------------------------------------

def test_values_by_row_and_place(tmp_path):
    path = write(tmp_path, HEADER + "track_bandwidth,tt,780.02,MHz,layout\n"
                 "hold_droop,tt temp=125,0.06,mV,layout\nhold_droop,tt temp=125,0.061,mV,layout\n")
    values = tool.read_values(path)
    assert tool.at(values, "track_bandwidth", "tt", 1) == [780.02]
    assert tool.at(values, "hold_droop", "tt temp=125", 2) == [0.06, 0.061]


def test_count_at_a_place_must_match(tmp_path):
    values = tool.read_values(write(tmp_path, HEADER + "hold_droop,tt temp=125,0.06,mV,layout\n"))
    with pytest.raises(tool.ValuesError, match="1 figures of hold_droop at tt temp=125, not 3"):
        tool.at(values, "hold_droop", "tt temp=125", 3)


@pytest.mark.parametrize("text, message", [
    (HEADER + "track_bandwidth,tt,fast,MHz,layout\n", "reads 'fast'"),
    ("row;where;value\n", "no row, where and value columns"),
    ("", "no row, where and value columns"),
])
def test_garbled_values_fail(tmp_path, text, message):
    with pytest.raises(tool.ValuesError, match=message):
        tool.read_values(write(tmp_path, text))


def test_missing_values_fail(tmp_path):
    with pytest.raises(tool.ValuesError, match="does not exist"):
        tool.read_values(tmp_path / "values.csv")


# ----------------------------------------------------------------------
# Worst figure of a row
# ----------------------------------------------------------------------

ROWS = [{"name": "track_bandwidth", "owner": "specification", "min": 500, "unit": "MHz"},
        {"name": "hold_droop", "owner": "specification", "max": 0.5, "unit": "mV"}]


@pytest.mark.parametrize("order", [1, -1])
def test_worst_in_either_order(order):
    values = {"track_bandwidth": [("tt", 780.0), ("ss_hot_low", 546.1), ("ff_hot_high", 705.7)][::order],
              "hold_droop": [("tt", 0.061), ("ff_cold_high", 0.068), ("ss_hot_low", 0.054)][::order]}
    table = {row["name"]: row for row in tool.row_table(ROWS, values)}
    assert (table["track_bandwidth"]["worst"], table["track_bandwidth"]["where"]) == (546.1, "ss_hot_low")
    assert (table["hold_droop"]["worst"], table["hold_droop"]["where"]) == (0.068, "ff_cold_high")
    assert table["track_bandwidth"]["limit"] == ">= 500"


BAND = [{"name": "rebuild_gain", "owner": "project", "min": 0.97, "max": 1.03}]


@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("entries, worst", [
    ([("tt", 0.977), ("ff_hot_high", 0.9366), ("ss_hot_low", 0.981)], ("ff_hot_high", 0.9366)),
    ([("tt", 0.977), ("ff_hot_high", 1.0301), ("ss_hot_low", 0.981)], ("ff_hot_high", 1.0301)),
    ([("tt", 1.02), ("ff_hot_high", 0.985), ("ss_hot_low", 0.975)], ("ss_hot_low", 0.975)),
])
def test_band_worst_in_either_order(order, entries, worst):
    table = tool.row_table(BAND, {"rebuild_gain": entries[::order]})
    assert (table[0]["where"], table[0]["worst"]) == worst
    assert table[0]["limit"] == "0.97 to 1.03"


def test_band_with_min_above_max_fails():
    with pytest.raises(tool.ValuesError, match="min above its max"):
        tool.row_table([dict(BAND[0], min=1.05)], {"rebuild_gain": [("tt", 1.0)]})


def test_row_without_figures_fails():
    with pytest.raises(tool.ValuesError, match="no figure of row hold_droop"):
        tool.row_table(ROWS, {"track_bandwidth": [("tt", 780.0)]})


def test_row_without_limit_fails():
    with pytest.raises(tool.ValuesError, match="has no limit"):
        tool.row_table([{"name": "gain", "owner": "project"}], {"gain": [("tt", 1.0)]})


def test_every_report_figure_has_a_tolerance():
    for name in ("sampler.area_um2", "switch.wiring_fF", "spec.track_bandwidth", "spec.follower_bias"):
        assert tool.tolerance(name)
    with pytest.raises(tool.ValuesError, match="no tolerance"):
        tool.tolerance("spec.nokit_row")


# ----------------------------------------------------------------------
# Held waveform
# ----------------------------------------------------------------------

def test_tracked_levels_before_each_edge():
    time = numpy.linspace(0, 83e-9, 831)
    columns = {"time": time, "v(hold)": 0.5 + time * 1e6}
    assert tool.levels(columns, (40.1, 60.1)) == pytest.approx([0.5 + 39.1e-3, 0.5 + 59.1e-3])
    with pytest.raises(tool.ValuesError, match="does not reach"):
        tool.levels(columns, (90.0,))


# ----------------------------------------------------------------------
# Crossing tables
# ----------------------------------------------------------------------

# A table that the crossing tool wrote with two benches run again
RERUN_TABLE = ROOT / "tests" / "cases" / "values" / "crossings_rerun.rst"


def test_committed_crossing_tables_read():
    for kit in ("sky130", "sg13g2"):
        crossings = tool.crossings(ROOT / "doc" / f"crossings_{kit}.rst")
        names = [row["name"] for row in crossings["rows"]]
        assert "track_bandwidth" in names and "hold_droop" in names
        assert crossings["command"].startswith("python tools/crossings.py")
        assert len(crossings["commit"]) >= 7


def test_crossing_table_with_rerun():
    crossings = tool.crossings(RERUN_TABLE)
    assert crossings["commit"] == "3aa3457"
    assert crossings["rerun"]["benches"] == "droop and rebuild"
    assert crossings["rerun"]["command"].endswith("--benches droop rebuild")


def test_crossing_table_without_rerun(tmp_path):
    text = RERUN_TABLE.read_text()
    start = text.index(" The droop and rebuild")
    stop = text.index("that run.", start) + len("that run.")
    path = tmp_path / "crossings.rst"
    path.write_text(text[:start] + text[stop:])
    assert "rerun" not in tool.crossings(path)


def test_garbled_crossing_table_fails(tmp_path):
    text = RERUN_TABLE.read_text()
    path = tmp_path / "crossings.rst"

    path.write_text(text.replace("     - 546.1\n", "     - fast\n", 1))
    with pytest.raises(tool.ValuesError, match="reads worst 'fast'"):
        tool.crossings(path)

    path.write_text(text.replace("2. Worst figures", "2. Figures"))
    with pytest.raises(tool.ValuesError, match="no worst-figure section"):
        tool.crossings(path)

    path.write_text(re.sub(r"on\s+commit", "at", text))
    with pytest.raises(tool.ValuesError, match="names no run"):
        tool.crossings(path)

    with pytest.raises(tool.ValuesError, match="does not exist"):
        tool.crossings(tmp_path / "none.rst")
