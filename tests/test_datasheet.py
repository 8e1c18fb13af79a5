# ----------------------------------------------------------------------
# test_datasheet.py    Sampler datasheet from the committed values
# ----------------------------------------------------------------------

import copy
import json
import pathlib

import docutils.core
import docutils.utils
import pytest

from huetap import kits
from huetap.views import datasheet

ROOT = pathlib.Path(__file__).resolve().parent.parent
KITS = ("sky130", "sg13g2")


def inputs(kit):
    values = json.loads((ROOT / "views" / kit / "values.json").read_text())
    characterised = json.loads((ROOT / "huetap" / "kits" / f"{kit}_characterised.json").read_text())
    return values, characterised


# ----------------------------------------------------------------------
# Committed datasheets
# ----------------------------------------------------------------------

@pytest.mark.parametrize("kit", KITS)
def test_committed_datasheet_is_current(kit):
    values, characterised = inputs(kit)
    text = datasheet.document(kit, values, characterised)
    assert (ROOT / "doc" / f"sampler_{kit}.rst").read_text() == text


@pytest.mark.parametrize("kit", KITS)
def test_datasheet_is_clean_rst(kit):
    text = (ROOT / "doc" / f"sampler_{kit}.rst").read_text()
    docutils.core.publish_doctree(text, source_path=str(ROOT / "doc" / f"sampler_{kit}.rst"),
                                  settings_overrides={"halt_level": docutils.utils.Reporter.INFO_LEVEL + 1,
                                                      "report_level": 5})


@pytest.mark.parametrize("kit", KITS)
def test_every_row_and_plot_is_in_the_datasheet(kit):
    values, _ = inputs(kit)
    text = (ROOT / "doc" / f"sampler_{kit}.rst").read_text()
    for row in values["rows"]:
        assert f"   * - {row['name']}\n" in text
    for plot in ("track", "held"):
        name = f"figures/sampler_{kit}_{plot}.svg"
        assert f".. figure:: {name}" in text
        assert (ROOT / "doc" / name).is_file()
    assert values["runs"]["signoff"] in text


@pytest.mark.parametrize("kit, clocked", [("sky130", True), ("sg13g2", False)])
def test_track_row_names_power_up_where_the_switch_has_mnc2(kit, clocked):
    rows = {row[0]: row[2] for row in datasheet.port_rows(kit)}
    assert rows["TRACK"].startswith(datasheet.FUNCTIONS["TRACK"])
    assert (datasheet.TRACK_AFTER_POWER_UP in rows["TRACK"]) is clocked
    text = (ROOT / "doc" / f"sampler_{kit}.rst").read_text()
    assert ("With TRACK high from power-up" in text) is clocked


def test_port_rows_of_an_unknown_kit_fail():
    with pytest.raises(kits.KitError, match="nokit"):
        datasheet.port_rows("nokit")


# ----------------------------------------------------------------------
# Verdicts
# ----------------------------------------------------------------------

@pytest.mark.parametrize("limit, worst, verdict", [
    (">= 500", 500.0, True), (">= 500", 499.99, False),
    ("<= 0.35", 0.35, True), ("<= 0.35", 0.3501, False),
    ("0.97 to 1.03", 0.97, True), ("0.97 to 1.03", 0.9699, False),
    ("0.97 to 1.03", 1.03, True), ("0.97 to 1.03", 1.0301, False),
])
def test_verdict_at_the_limit(limit, worst, verdict):
    assert datasheet.met({"name": "row", "limit": limit, "worst": worst}) is verdict


def test_limit_without_sense_fails():
    with pytest.raises(datasheet.DatasheetError, match="has limit"):
        datasheet.met({"name": "row", "limit": "= 500", "worst": 500.0})


# ----------------------------------------------------------------------
# Garbled inputs
# ----------------------------------------------------------------------

def test_wrong_kit_fails():
    values, characterised = inputs("sky130")
    with pytest.raises(datasheet.DatasheetError, match="unknown kit"):
        datasheet.document("nokit", values, characterised)
    with pytest.raises(datasheet.DatasheetError, match="not both of kit sg13g2"):
        datasheet.document("sg13g2", values, characterised)


def test_missing_area_fails():
    values, characterised = inputs("sky130")
    values = copy.deepcopy(values)
    del values["figures"]["switch.area_um2"]
    with pytest.raises(datasheet.DatasheetError, match="no switch.area_um2"):
        datasheet.document("sky130", values, characterised)


def test_command_fails_on_garbled_files(tmp_path):
    values, characterised = inputs("sky130")
    good = tmp_path / "values.json"
    good.write_text(json.dumps(values))
    characterised_path = tmp_path / "characterised.json"
    characterised_path.write_text(json.dumps(characterised))
    out = tmp_path / "doc" / "sampler_sky130.rst"
    out.parent.mkdir()

    garbled = tmp_path / "garbled.json"
    garbled.write_text("{ not json")
    arguments = ["--kit", "sky130", "--characterised", str(characterised_path), "--out", str(out)]
    assert datasheet.main(arguments + ["--values", str(garbled)]) == 1
    assert datasheet.main(arguments + ["--values", str(tmp_path / "none.json")]) == 1

    del values["typical"]["pedestal_mv"]
    good.write_text(json.dumps(values))
    assert datasheet.main(arguments + ["--values", str(good)]) == 1
    assert not out.exists()


# ----------------------------------------------------------------------
# Crossing runs
# ----------------------------------------------------------------------

@pytest.mark.parametrize("benches, words", [
    ("droop", "The droop bench was run again by `rerun` on commit def5678, and its figures"),
    ("droop and rebuild", "The droop and rebuild benches were run again by `rerun` on commit def5678, "
                          "and their figures"),
])
def test_crossing_rerun_is_named(benches, words):
    crossings = {"rerun": {"benches": benches, "command": "rerun", "commit": "def5678"}}
    assert datasheet.rerun_text(crossings).startswith(" " + words)


def test_crossing_without_rerun_names_none():
    assert datasheet.rerun_text({}) == ""
