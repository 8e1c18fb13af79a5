# ----------------------------------------------------------------------
# test_switch_sizing.py    Switch topology, CB, CH and coupling budget
# ----------------------------------------------------------------------

import math

import pytest

from huetap import netlist, sizing


def _single_estimate(sky130, strap_af_um):
    table = dict(sky130.coupling, strap_af_um=strap_af_um)
    original, sky130.coupling = sky130.coupling, table
    try:
        return sizing.topology(sky130, sky130.design["switch"]["fingers"])
    finally:
        sky130.coupling = original


# ----------------------------------------------------------------------
# Topology
# ----------------------------------------------------------------------

def test_topology_turns_to_a_t_switch_just_past_the_budget(sky130):
    width = sky130.design["switch"]["w_um"] * sky130.design["switch"]["fingers"]
    others = sum(sizing.coupling(sky130, 1, 1).values()) - sizing.coupling(sky130, 1, 1)["switch_straps"]
    at_budget = (sky130.switch["coupling_budget_ff"] - others) * 1000 / width

    series, single = _single_estimate(sky130, at_budget * 1.01)
    assert series == 2 and single > sky130.switch["coupling_budget_ff"]
    series, single = _single_estimate(sky130, at_budget * 0.99)
    assert series == 1 and single < sky130.switch["coupling_budget_ff"]


def test_t_switch_couples_less_than_a_single_switch(sky130):
    single = sizing.coupling(sky130, 8, 1)["switch_straps"]
    tee = sizing.coupling(sky130, 8, 2)["switch_straps"]
    assert tee < single / 5


def test_chosen_topology_fits_the_budget(sky130_record):
    coupling = sky130_record["switch"]["coupling_ff"]
    assert coupling["total"] <= coupling["budget"] == 0.37
    assert sky130_record["switch"]["topology"] == "t_switch"
    assert coupling["single_switch_estimate"] > coupling["budget"]


# ----------------------------------------------------------------------
# Capacitors
# ----------------------------------------------------------------------

def test_mim_unit_by_hand(sky130):
    # 2.0 x 5.77^2, 2.23 x 5.865^2 and 1.78 x 5.675^2
    assert sizing.mim_ff(sky130, 1) == pytest.approx(66.5858)
    assert sizing.mim_ff(sky130, 1, "high") == pytest.approx(76.7082, rel=1e-5)
    assert sizing.mim_ff(sky130, 1, "low") == pytest.approx(57.3260, rel=1e-5)
    assert sizing.mim_ff(sky130, 4, "high") > sizing.mim_ff(sky130, 4) > sizing.mim_ff(sky130, 4, "low")


def test_mim_unit_with_one_side_offset(sky130, monkeypatch):
    table = dict(sky130.mim, perimeter_ff_um={"typical": 0.19, "high": 0.35, "low": 0.03},
                 side_offset_um=-0.025)
    monkeypatch.setattr(sky130, "mim", table)
    side = 5.62 - 0.025
    assert sizing.mim_ff(sky130, 1) == pytest.approx(2.0 * side * side + 0.19 * 4 * side)
    assert sizing.mim_ff(sky130, 1, "low") == pytest.approx(1.78 * side * side + 0.03 * 4 * side)


def test_hold_capacitor_is_the_planned_value(sky130_record):
    assert sky130_record["switch"]["hold"]["ff"]["tt"] == pytest.approx(sizing.HOLD_FF, rel=0.01)


def test_bootstrap_is_the_fewest_units_for_the_target(sky130, sky130_record):
    """The fewest units that reach the target and fill an array within one
    column of square: on SKY130 eleven reach it, and twelve are taken."""
    switch = sky130_record["switch"]
    cap = switch["bootstrap"]
    target = sky130.switch["boost_target"]
    assert cap["boost_fraction"] >= target
    assert sizing.array_columns(cap["units"]) <= math.ceil(math.sqrt(cap["units"])) + 1
    for units in range(1, cap["units"]):
        fewer = sizing.mim_ff(sky130, units)
        fills = sizing.array_columns(units) <= math.ceil(math.sqrt(units)) + 1
        assert fewer / (fewer + cap["gate_load_ff"]) < target or not fills


@pytest.mark.parametrize("units, columns", [(8, 4), (9, 3), (11, 11), (12, 4), (13, 13), (16, 4)])
def test_array_columns_follow_the_generator(units, columns):
    assert sizing.array_columns(units) == columns


# ----------------------------------------------------------------------
# Fingers
# ----------------------------------------------------------------------

def _bandwidth(sky130, sky130_record, count):
    constants = sizing.load_constants(sky130)
    corner = sizing.SIZING_CORNER
    follower = sky130_record["follower"]["hand"][corner]
    series = 2 if sky130_record["switch"]["topology"] == "t_switch" else 1
    cap = sizing.bootstrap(sky130, count, series)
    return sizing.path(sky130, constants["corners"][corner], corner, follower, count, series,
                       cap["boost_fraction"])["bandwidth_mhz"]


def test_fingers_are_the_largest_where_the_target_is_out_of_reach(sky130, sky130_record):
    # the extracted wiring in the hand path keeps SKY130 short of 650 MHz
    switch = sky130_record["switch"]
    fingers = switch["ms"]["fingers"]
    assert not switch["target_met"]
    assert fingers == sky130.switch["fingers_max"]
    assert _bandwidth(sky130, sky130_record, fingers) < sizing.TARGET_MHZ
    assert switch["path_bandwidth_mhz_sized"] == pytest.approx(_bandwidth(sky130, sky130_record, fingers))


@pytest.mark.parametrize("count", [3, 5])
def test_fingers_are_the_fewest_that_meet_a_reachable_target(sky130, sky130_record, count):
    constants = sizing.load_constants(sky130)
    series = 2 if sky130_record["switch"]["topology"] == "t_switch" else 1
    reach = _bandwidth(sky130, sky130_record, count)
    follower = sky130_record["follower"]["hand"]
    assert sizing.fewest_fingers(sky130, constants, follower, reach * 0.999, series)[0] == count
    assert sizing.fewest_fingers(sky130, constants, follower, reach * 1.001, series)[0] == count + 1


def test_series_resistance_slows_the_path(sky130, sky130_record):
    constants = sizing.load_constants(sky130)
    corner = sizing.SIZING_CORNER
    follower = sky130_record["follower"]["hand"][corner]
    single = sizing.path(sky130, constants["corners"][corner], corner, follower, 8, 1, 0.88)
    tee = sizing.path(sky130, constants["corners"][corner], corner, follower, 8, 2, 0.88)
    assert tee["bandwidth_mhz"] < single["bandwidth_mhz"]


def test_boost_fraction_outside_the_sweep_fails(sky130, sky130_record):
    constants = sizing.load_constants(sky130)
    data = constants["corners"]["tt"]
    with pytest.raises(sizing.SizingError, match="boost fraction"):
        sizing.switch_ron(sky130, data, 0.8, 8, 0.5)


# ----------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------

def test_switch_netlist_carries_the_record(sky130, sky130_record):
    text = netlist.switch(sky130, sky130_record)
    fingers = sky130_record["switch"]["ms"]["fingers"]
    lines = {line.split()[0]: line for line in text.splitlines() if line.startswith("XMS")}
    assert lines["XMS1"].startswith(f"XMS1 M G S VSS {sky130.devices['nmos']} w=3 l=0.15 ad=")
    assert lines["XMS2"].startswith(f"XMS2 HOLD G M VSS {sky130.devices['nmos']} w=3 l=0.15 ad=")
    assert lines["XMS1"].endswith(f" m={fingers}") and lines["XMS2"].endswith(f" m={fingers}")
    sampler = netlist.sampler(sky130, sky130_record)
    assert f"m={sky130_record['switch']['bootstrap']['units']}" in sampler


def test_topology_is_judged_on_the_single_switch_sized_for_the_target(sky130, sky130_record):
    constants = sizing.load_constants(sky130)
    follower = sky130_record["follower"]["hand"]
    fingers, _ = sizing.fewest_fingers(sky130, constants, follower, sizing.TARGET_MHZ, 1)
    single = sum(sizing.coupling(sky130, fingers, 1).values())
    assert sky130_record["switch"]["coupling_ff"]["single_switch_estimate"] == pytest.approx(single)
    assert fingers > sky130.design["switch"]["fingers"]


# ----------------------------------------------------------------------
# SG13G2
# ----------------------------------------------------------------------

def test_sg13g2_sizes_a_t_switch_against_its_own_budget(sg13g2, sg13g2_record):
    coupling = sg13g2_record["switch"]["coupling_ff"]
    assert coupling["budget"] == 0.35
    assert coupling["single_switch_estimate"] > 0.35
    assert sg13g2_record["switch"]["topology"] == "t_switch"
    assert coupling["total"] <= 0.35


def test_sg13g2_path_meets_the_target_with_the_external_load(sg13g2_record):
    switch = sg13g2_record["switch"]
    assert switch["target_met"]
    assert switch["hand"]["ss_hot_low"]["hold_ff"] >= sizing.EXTERNAL_LOAD_FF + switch["hold"]["ff"]["ss_hot_low"]


def test_switch_body_on_bot_sees_no_body_bias(sg13g2, sg13g2_record):
    corners = sizing.load_constants(sg13g2)["corners"]
    data, follower = corners["ss_hot_low"], sg13g2_record["follower"]["hand"]["ss_hot_low"]
    switch = sg13g2_record["switch"]
    fingers, boost = switch["ms"]["fingers"], switch["bootstrap"]["boost_fraction"]
    at_zero = sizing.switch_ron(sg13g2, data, 0.0, fingers, boost)[0]
    at_output = sizing.switch_ron(sg13g2, data, min(follower["out_v"], data["nmos_switch"]["vsb_v"][-1]),
                                  fingers, boost)[0]
    assert switch["hand"]["ss_hot_low"]["ron_ohm"] == pytest.approx(at_zero)
    assert at_output > at_zero
