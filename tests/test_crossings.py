# ----------------------------------------------------------------------
# test_crossings.py    Crossing grid, configurations and worst values
# ----------------------------------------------------------------------

import tomllib

import pytest

from toolbox import load_tool

tool = load_tool("crossings")


def table(**overrides):
    """Two crossings that meet every SKY130 row, with some values replaced."""
    base = {
        "track_bandwidth": [560.0, 570.0], "small_signal_gain": [-1.5], "gain_deviation": [0.01],
        "track_distortion": [-45.0], "hold_feedthrough": [-59.0], "hold_droop": [0.1],
        "supply_current": [280.0], "hold_coupling": [0.31], "follower_gain": [-1.0],
        "follower_bandwidth": [900.0], "rebuild_residual": [0.2], "rebuild_gain": [1.0],
    }
    first = dict(base)
    second = dict(base)
    for key, value in overrides.items():
        second[key] = value
    return {"ss_cold_low_passives_low": first, "ff_hot_high_passives_high": second}


# ----------------------------------------------------------------------
# Grid and configurations
# ----------------------------------------------------------------------

@pytest.mark.parametrize("kit, words", [("sky130", {"low", "high"}), ("sg13g2", {"bcs", "wcs"})])
def test_grid(kit, words):
    found = tool.crossings(kit)
    assert len(found) == 32
    assert len({corner["name"] for corner in found}) == 32
    assert {corner["process"] for corner in found} == {"ss", "ff", "sf", "fs"}
    assert {corner["cap"] for corner in found} == words
    assert {corner["vdd"] for corner in found} == set(tool.SUPPLY_V[kit].values())


def test_unknown_kit_fails():
    with pytest.raises(tool.CrossingError, match="nokit"):
        tool.crossings("nokit")


def test_configuration_adds_one_corner_under_its_own_name(tmp_path):
    corner = tool.crossings("sg13g2")[0]
    path = tool.configuration("sg13g2", corner, tmp_path)
    parsed = tomllib.loads(path.read_text())
    assert parsed["name"] == f"crossing_sg13g2_{corner['name']}"
    assert parsed["corner"][-1] == corner


def test_rows_leave_out_mismatch_and_stretch():
    found = tool.rows("sky130")
    assert "track_bandwidth" in found and "hold_coupling" in found
    assert not {"track_bandwidth_mismatch", "pedestal_spread", "ktc_noise"} & set(found)
    assert found["hold_droop"] == ("droop", "max", 0.5)


@pytest.mark.parametrize("kit", ["sky130", "sg13g2"])
def test_rows_carry_distortion(kit):
    assert tool.rows(kit)["track_distortion"] == ("linearity", "max", -40)
    assert "linearity" in tool.benches(kit)
    assert ("track_distortion", "THD (dB)", "{:.2f}") in tool.columns(kit)


DISTORTION_ROW = """
[[spec]]
name      = "track_distortion"
cell      = "sampler"
figure    = "linearity.distortion_db"
max       = -40
unit      = "dB"
"""

MISMATCH_ROW = """
[[spec]]
name      = "track_bandwidth_mismatch"
cell      = "sampler"
figure    = "track.bandwidth_mhz"
min       = 500
samples   = 30
"""


@pytest.mark.parametrize("kit", ["sky130", "sg13g2"])
def test_rows_carry_both_bounds_of_the_rebuild_gain(kit):
    found = tool.rows(kit)
    assert found["rebuild_gain"] == ("rebuild", "both", (0.97, 1.03))
    assert found["rebuild_residual"] == ("rebuild", "max", 1.0)
    assert "rebuild" in tool.benches(kit)
    assert ("rebuild_gain", "RB gain", "{:.4f}") in tool.columns(kit)
    assert ("rebuild_residual", "RB res (mV)", "{:.3f}") in tool.columns(kit)


@pytest.mark.parametrize("where", ["limits", "configuration"])
def test_configuration_with_distortion_yields_its_row(tmp_path, monkeypatch, where):
    signoff = tmp_path / "signoff"
    signoff.mkdir()
    limits        = 'kind = "analog"\n' + MISMATCH_ROW
    configuration = 'include = "signoff/sampler_sky130.limits.toml"\nname = "sampler_sky130"\n'
    if where == "limits":
        limits += DISTORTION_ROW
    else:
        configuration += DISTORTION_ROW
    (signoff / "sampler_sky130.limits.toml").write_text(limits)
    (signoff / "sampler_sky130.toml").write_text(configuration)
    monkeypatch.setattr(tool, "ROOT", tmp_path)
    assert tool.rows("sky130") == {"track_distortion": ("linearity", "max", -40)}
    assert tool.benches("sky130") == ["linearity"]


@pytest.mark.parametrize("bounds, message", [("min = 1.03\nmax = 0.97\n", "its min above its max"),
                                            ("", "no min or max")])
def test_garbled_bounds_fail(tmp_path, monkeypatch, bounds, message):
    signoff = tmp_path / "signoff"
    signoff.mkdir()
    (signoff / "sampler_sky130.limits.toml").write_text('kind = "analog"\n')
    (signoff / "sampler_sky130.toml").write_text(
        '[[spec]]\nname = "rebuild_gain"\nfigure = "rebuild.rebuild_gain"\n' + bounds)
    monkeypatch.setattr(tool, "ROOT", tmp_path)
    with pytest.raises(tool.CrossingError, match=f"rebuild_gain has {message}"):
        tool.rows("sky130")


# ----------------------------------------------------------------------
# Values and worst
# ----------------------------------------------------------------------

def test_values_of_one_corner(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n"
                    "hold_droop,fs_hot_low_passives_low_temp_125,0.2,mV,layout\n"
                    "hold_droop,tt_temp_125,0.9,mV,layout\n")
    assert tool.values(path, "fs_hot_low_passives_low") == {"hold_droop": [0.2]}


def test_missing_or_garbled_values_fail(tmp_path):
    with pytest.raises(tool.CrossingError, match="does not exist"):
        tool.values(tmp_path / "values.csv", "tt")
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\nhold_droop,tt,0.2x,mV,layout\n")
    with pytest.raises(tool.CrossingError, match="0.2x"):
        tool.values(path, "tt")


@pytest.mark.parametrize("value", ["nan", "inf"])
def test_values_that_are_not_numbers_fail(tmp_path, value):
    path = tmp_path / "values.csv"
    path.write_text(f"row,where,value,unit,netlist\nrebuild_gain,tt,{value},,layout\n")
    with pytest.raises(tool.CrossingError, match=value):
        tool.values(path, "tt")


@pytest.mark.parametrize("values", [[1.0, 2.0], [2.0, 1.0]])
def test_worst_in_either_order(values):
    assert tool.worst("min", values) == 1.0
    assert tool.worst("max", values) == 2.0


@pytest.mark.parametrize("values", [[-45.0, -41.0], [-41.0, -45.0]])
def test_worst_distortion_of_one_crossing_in_either_order(values):
    worst, _ = tool.judge("sky130", table(track_distortion=values))
    assert worst["track_distortion"] == (-41.0, "ff_hot_high_passives_high")


def test_worst_of_nothing_fails():
    with pytest.raises(tool.CrossingError):
        tool.worst("min", [])


def test_judge_picks_the_worst_crossing_in_either_order():
    worst, misses = tool.judge("sky130", table(track_bandwidth=[540.0]))
    assert worst["track_bandwidth"] == (540.0, "ff_hot_high_passives_high")
    assert not misses
    swapped = {name: found for name, found in reversed(list(table(track_bandwidth=[540.0]).items()))}
    assert tool.judge("sky130", swapped)[0]["track_bandwidth"] == (540.0, "ff_hot_high_passives_high")


def test_judge_picks_the_worst_distortion_in_either_order():
    given = table(track_distortion=[-42.0])
    swapped = {name: found for name, found in reversed(list(given.items()))}
    for crossings in (given, swapped):
        worst, misses = tool.judge("sky130", crossings)
        assert worst["track_distortion"] == (-42.0, "ff_hot_high_passives_high")
        assert not misses
    given = table(track_distortion=[-48.0])
    assert tool.judge("sky130", given)[0]["track_distortion"] == (-45.0, "ss_cold_low_passives_low")


@pytest.mark.parametrize("row, value", [("track_bandwidth", 499.9), ("supply_current", 300.1),
                                        ("track_distortion", -39.9)])
def test_just_past_a_limit_is_a_miss(row, value):
    _, misses = tool.judge("sky130", table(**{row: [value]}))
    assert [(miss[0], miss[1]) for miss in misses] == [(row, "ff_hot_high_passives_high")]


@pytest.mark.parametrize("row, value", [("track_bandwidth", 500.0), ("supply_current", 300.0),
                                        ("track_distortion", -40.0)])
def test_on_a_limit_is_met(row, value):
    assert not tool.judge("sky130", table(**{row: [value]}))[1]


# Two-sided rows

def swapped(given):
    return {name: found for name, found in reversed(list(given.items()))}


@pytest.mark.parametrize("values, expected", [([0.96, 1.01], 0.96), ([0.99, 1.04], 1.04),
                                              ([0.975, 1.01], 0.975), ([0.99, 1.025], 1.025)])
def test_worst_of_two_bounds_in_either_order(values, expected):
    assert tool.worst("both", values, (0.97, 1.03)) == expected
    assert tool.worst("both", values[::-1], (0.97, 1.03)) == expected


@pytest.mark.parametrize("values, expected", [([0.96, 1.01], 0.96), ([0.99, 1.04], 1.04)])
def test_judge_picks_the_worst_gain_in_either_order(values, expected):
    for first, second in (values, values[::-1]):
        given = table(rebuild_gain=[second])
        given["ss_cold_low_passives_low"]["rebuild_gain"] = [first]
        corner = "ff_hot_high_passives_high" if second == expected else "ss_cold_low_passives_low"
        for crossings in (given, swapped(given)):
            worst, misses = tool.judge("sky130", crossings)
            assert worst["rebuild_gain"] == (expected, corner)
            assert [(miss[0], miss[1], miss[2]) for miss in misses] == [("rebuild_gain", corner, expected)]


@pytest.mark.parametrize("value", [0.9699, 1.0301])
def test_just_past_either_bound_is_a_miss(value):
    _, misses = tool.judge("sky130", table(rebuild_gain=[value]))
    assert misses == [("rebuild_gain", "ff_hot_high_passives_high", value, (0.97, 1.03))]


@pytest.mark.parametrize("value", [0.97, 1.03])
def test_on_either_bound_is_met(value):
    worst, misses = tool.judge("sky130", table(rebuild_gain=[value]))
    assert not misses
    assert worst["rebuild_gain"] == (value, "ff_hot_high_passives_high")


def test_table_carries_both_bounds():
    text, misses = tool.table_text("sky130", table(rebuild_gain=[1.0, 1.04]), "command", "abc1234")
    assert "   * - rebuild_gain\n     - 0.97 to 1.03\n     - 1.04\n     - ff_hot_high_passives_high" in text
    assert "   * - rebuild_residual\n     - <= 1\n" in text
    assert "rebuild_gain at ff_hot_high_passives_high: 1.04 against 0.97 to 1.03" in text
    assert "least margin to its nearer bound" in " ".join(text.split())
    assert "     - RB res (mV)\n     - RB gain\n" in text
    assert "     - 0.200\n     - 1.0400\n   * - ss_cold_low_passives_low\n" in text
    assert len(misses) == 1
    assert tool.limit_text(misses[0][3]) == "0.97 to 1.03"


def test_missing_row_fails():
    broken = table()
    del broken["ss_cold_low_passives_low"]["hold_droop"]
    with pytest.raises(tool.CrossingError, match="hold_droop"):
        tool.judge("sky130", broken)


def test_table_lists_misses():
    text, misses = tool.table_text("sky130", table(hold_droop=[0.51]), "command", "abc1234")
    assert "hold_droop at ff_hot_high_passives_high: 0.51 against 0.5" in text
    assert len(misses) == 1


def test_table_carries_distortion():
    text, misses = tool.table_text("sky130", table(track_distortion=[-39.9]), "command", "abc1234")
    assert "   * - track_distortion\n     - <= -40\n     - -39.9\n     - ff_hot_high_passives_high" in text
    assert "track_distortion at ff_hot_high_passives_high: -39.9 against -40" in text
    assert "     - THD (dB)" in text
    assert "   * - ss_cold_low_passives_low\n" + "".join(
        f"     - {value}\n" for value in
        ["560.0", "-1.500", "0.0100", "-45.00", "-59.00", "0.100", "280.0", "0.310", "-1.000", "900",
         "0.200", "1.0000"]) in text
    assert len(misses) == 1


def test_row_without_a_column_fails(monkeypatch):
    monkeypatch.setattr(tool, "SHOWN", [entry for entry in tool.SHOWN if entry[0] != "track_distortion"])
    with pytest.raises(tool.CrossingError, match="no table column for row track_distortion"):
        tool.columns("sky130")
    with pytest.raises(tool.CrossingError, match="track_distortion"):
        tool.table_text("sky130", table(), "command", "abc1234")


def test_table_names_the_commit_of_a_bench_run_again():
    text, _ = tool.table_text("sky130", table(), "command", "abc1234", (["droop"], "def5678"))
    flat = " ".join(text.split())
    assert "on commit abc1234" in flat
    assert "The droop bench was run again at every crossing by `command --benches droop` on commit def5678" in flat


@pytest.mark.parametrize("names, text", [
    (["droop"], "droop"), (["droop", "rebuild"], "droop and rebuild"),
    (["track", "droop", "rebuild"], "track, droop and rebuild"),
])
def test_benches_run_again_are_listed_in_words(names, text):
    assert tool.spoken(names) == text
