# ----------------------------------------------------------------------
# test_switch_sizing.py    Switch topology, CB, CH and coupling budget
# ----------------------------------------------------------------------

import pytest

from huetap import kits, netlist, sizing


@pytest.fixture(scope="module")
def kit():
    return kits.load("sky130")


@pytest.fixture(scope="module")
def record(kit):
    return sizing.size(kit, sizing.load_constants(kit))


def _single_estimate(kit, strap_af_um):
    table = dict(kit.coupling, strap_af_um=strap_af_um)
    original, kit.coupling = kit.coupling, table
    try:
        return sizing.topology(kit, kit.design["switch"]["fingers"])
    finally:
        kit.coupling = original


# ----------------------------------------------------------------------
# Topology
# ----------------------------------------------------------------------

def test_topology_turns_to_a_t_switch_just_past_the_budget(kit):
    width = kit.design["switch"]["w_um"] * kit.design["switch"]["fingers"]
    others = sum(sizing.coupling(kit, 1, 1).values()) - sizing.coupling(kit, 1, 1)["switch_straps"]
    at_budget = (sizing.COUPLING_BUDGET_FF - others) * 1000 / width

    series, single = _single_estimate(kit, at_budget * 1.01)
    assert series == 2 and single > sizing.COUPLING_BUDGET_FF
    series, single = _single_estimate(kit, at_budget * 0.99)
    assert series == 1 and single < sizing.COUPLING_BUDGET_FF


def test_t_switch_couples_less_than_a_single_switch(kit):
    single = sizing.coupling(kit, 8, 1)["switch_straps"]
    tee = sizing.coupling(kit, 8, 2)["switch_straps"]
    assert tee < single / 5


def test_chosen_topology_fits_the_budget(record):
    coupling = record["switch"]["coupling_ff"]
    assert coupling["total"] <= coupling["budget"] == 0.37
    assert record["switch"]["topology"] == "t_switch"
    assert coupling["single_switch_estimate"] > coupling["budget"]


# ----------------------------------------------------------------------
# Capacitors
# ----------------------------------------------------------------------

def test_mim_unit_by_hand(kit):
    side = 5.62 - 0.025
    assert sizing.mim_ff(kit, 1) == pytest.approx(2.0 * side * side + 0.19 * 4 * side)
    assert sizing.mim_ff(kit, 4, "high") > sizing.mim_ff(kit, 4) > sizing.mim_ff(kit, 4, "low")


def test_hold_capacitor_is_the_planned_value(record):
    assert record["switch"]["hold"]["ff"]["tt"] == pytest.approx(sizing.HOLD_FF, rel=0.01)


def test_bootstrap_is_the_fewest_units_for_the_target(kit, record):
    switch = record["switch"]
    cap = switch["bootstrap"]
    target = kit.switch["boost_target"]
    assert cap["boost_fraction"] >= target
    fewer = sizing.mim_ff(kit, cap["units"] - 1)
    assert fewer / (fewer + cap["gate_load_ff"]) < target


# ----------------------------------------------------------------------
# Fingers
# ----------------------------------------------------------------------

def test_fingers_are_the_fewest_that_meet_the_target(kit, record):
    switch = record["switch"]
    fingers = switch["ms"]["fingers"]
    constants = sizing.load_constants(kit)
    corner = sizing.SIZING_CORNER
    follower = record["follower"]["hand"][corner]
    series = 2 if switch["topology"] == "t_switch" else 1

    def bandwidth(count):
        cap = sizing.bootstrap(kit, count, series)
        return sizing.path(kit, constants["corners"][corner], corner, follower, count, series,
                           cap["boost_fraction"])["bandwidth_mhz"]

    assert switch["target_met"]
    assert bandwidth(fingers) >= sizing.TARGET_MHZ > bandwidth(fingers - 1)
    assert switch["path_bandwidth_mhz_sized"] == pytest.approx(bandwidth(fingers))


def test_series_resistance_slows_the_path(kit, record):
    constants = sizing.load_constants(kit)
    corner = sizing.SIZING_CORNER
    follower = record["follower"]["hand"][corner]
    single = sizing.path(kit, constants["corners"][corner], corner, follower, 8, 1, 0.88)
    tee = sizing.path(kit, constants["corners"][corner], corner, follower, 8, 2, 0.88)
    assert tee["bandwidth_mhz"] < single["bandwidth_mhz"]


def test_boost_fraction_outside_the_sweep_fails(kit, record):
    constants = sizing.load_constants(kit)
    data = constants["corners"]["tt"]
    with pytest.raises(sizing.SizingError, match="boost fraction"):
        sizing.switch_ron(kit, data, 0.8, 8, 0.5)


# ----------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------

def test_switch_netlist_carries_the_record(kit, record):
    text = netlist.switch(kit, record)
    fingers = record["switch"]["ms"]["fingers"]
    assert f"XMS1 M G S VSS {kit.devices['nmos']} w=3 l=0.15 m={fingers}" in text
    assert f"XMS2 HOLD G M VSS {kit.devices['nmos']} w=3 l=0.15 m={fingers}" in text
    sampler = netlist.sampler(kit, record)
    assert f"m={record['switch']['bootstrap']['units']}" in sampler
