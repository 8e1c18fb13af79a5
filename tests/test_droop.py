# ----------------------------------------------------------------------
# test_droop.py    Hand droop from the traced leakage paths
# ----------------------------------------------------------------------

import copy
import json

import pytest

from huetap import kits, sizing


@pytest.fixture(scope="module")
def kit():
    return kits.load("sg13g2")


@pytest.fixture(scope="module")
def leakage(kit):
    found = sizing.load_leakage(kit)
    assert found is not None, "the SG13G2 leakage trace is not committed"
    return found


@pytest.fixture(scope="module")
def record(kit):
    return sizing.size(kit, sizing.load_constants(kit))


def scaled(leakage, factor):
    """The trace with every hold-side finger's channel current scaled."""
    found = copy.deepcopy(leakage)
    for row in found["paths"]:
        if row["pair"] == sizing.HOLD_SIDE:
            row["channel_pa"] *= factor
    return found


# ----------------------------------------------------------------------
# Reading the trace
# ----------------------------------------------------------------------

def test_missing_trace_is_none(kit, tmp_path):
    assert sizing.load_leakage(kit, tmp_path / "none.json") is None


def test_garbled_trace_fails(kit, tmp_path):
    path = tmp_path / "garbled.json"
    path.write_text('{"kit": "sg13g2", "paths": [')
    with pytest.raises(sizing.SizingError, match="not read"):
        sizing.load_leakage(kit, path)


def test_trace_of_another_kit_fails(kit, leakage, tmp_path):
    path = tmp_path / "nokit.json"
    path.write_text(json.dumps(dict(leakage, kit="nokit")))
    with pytest.raises(sizing.SizingError, match="not for kit"):
        sizing.load_leakage(kit, path)


@pytest.mark.parametrize("key, inner", [("steps_mv", "M"), ("split_pa", "MIDPOINT"),
                                        ("hold_side", "log_sigma"), ("design", "reference_units")])
def test_trace_without_a_figure_fails(kit, leakage, tmp_path, key, inner):
    found = copy.deepcopy(leakage)
    del found[key][inner]
    path = tmp_path / "short.json"
    path.write_text(json.dumps(found))
    with pytest.raises(sizing.SizingError, match=f"{key}.{inner}"):
        sizing.load_leakage(kit, path)


def test_trace_without_a_hold_side_device_fails(kit, leakage, tmp_path):
    found = copy.deepcopy(leakage)
    found["paths"] = [row for row in found["paths"] if row["pair"] != sizing.HOLD_SIDE]
    path = tmp_path / "no_hold_side.json"
    path.write_text(json.dumps(found))
    with pytest.raises(sizing.SizingError, match="HOLD-M"):
        sizing.load_leakage(kit, path)


# ----------------------------------------------------------------------
# Estimate
# ----------------------------------------------------------------------

def test_traced_design_reads_its_own_droop(kit, leakage):
    """At the traced sizes the estimate must give back the traced slope."""
    design = leakage["design"]
    held = sizing.droop(kit, leakage, design["hold_side_fingers"], design["reference_units"])
    assert held["m_above_hold_mv"] == pytest.approx(
        1e3 * (leakage["levels_v"]["trace"]["M"] - leakage["levels_v"]["trace"]["HOLD"]), abs=1.0)
    assert held["mean_mv"] == pytest.approx(abs(leakage["hold_slope_mv_per_window"]), rel=0.2)


@pytest.mark.parametrize("side, sign", [(1.001, -1), (0.999, 1)])
def test_margin_about_the_target(kit, leakage, side, sign):
    design = leakage["design"]
    units, fingers = design["reference_units"], design["hold_side_fingers"]
    once = sizing.droop(kit, scaled(leakage, 1.0), fingers, units)["three_sigma_mv"]
    twice = sizing.droop(kit, scaled(leakage, 2.0), fingers, units)["three_sigma_mv"]
    factor = (sizing.DROOP_TARGET_MV - (2 * once - twice)) / (twice - once)
    held = sizing.droop(kit, scaled(leakage, factor * side), fingers, units)
    assert held["margin_mv"] * sign > 0


@pytest.mark.parametrize("droops", [(0.30, 0.20, 0.25), (0.25, 0.20, 0.30), (0.20, 0.30, 0.25)])
def test_least_droop_is_chosen_in_any_order(kit, leakage, monkeypatch, droops):
    monkeypatch.setattr(sizing, "REFERENCE_UNITS_MAX", len(droops))
    monkeypatch.setattr(sizing, "droop", lambda kit, leakage, fingers, units, spreads=None: {
        "reference_units": units, "three_sigma_mv": droops[units - 1]})
    chosen = sizing.choose_reference(kit, leakage, 6)
    assert chosen["three_sigma_mv"] == min(droops)
    assert chosen["reference_units"] == droops.index(min(droops)) + 1


def test_midpoint_below_and_above_hold_both_leak(kit, leakage):
    """The hold-side device leaks whichever way M sits from HOLD."""
    fingers = leakage["design"]["hold_side_fingers"]
    readings = [sizing.droop(kit, leakage, fingers, units) for units in range(1, 7)]
    below = [held for held in readings if held["m_above_hold_mv"] < 0]
    above = [held for held in readings if held["m_above_hold_mv"] > 0]
    assert below and above
    least = min(readings, key=lambda held: abs(held["m_above_hold_mv"]))
    assert all(held["finger_pa"] >= least["finger_pa"] for held in readings)


# ----------------------------------------------------------------------
# Design record
# ----------------------------------------------------------------------

def test_record_keeps_three_sigma_of_droop_margin(record):
    held = record["switch"]["droop"]
    assert held["margin_mv"] >= 0
    assert held["three_sigma_mv"] == pytest.approx(held["mean_mv"] + 3 * held["sigma_mv"])


def test_record_states_the_split(record, leakage):
    split = record["switch"]["leakage"]
    assert split["into_pa"] == leakage["split_pa"]
    assert split["corner"] == "ff_cold_high"


def test_record_reference_is_the_chosen_one(record):
    assert record["switch"]["reference"]["units"] == record["switch"]["droop"]["reference_units"]


def test_trace_with_m_exactly_at_hold_fails(kit, leakage):
    found = copy.deepcopy(leakage)
    found["levels_v"]["trace"]["M"] = found["levels_v"]["trace"]["HOLD"]
    design = found["design"]
    with pytest.raises(sizing.SizingError, match="exactly at HOLD"):
        sizing.droop(kit, found, design["hold_side_fingers"], design["reference_units"])
