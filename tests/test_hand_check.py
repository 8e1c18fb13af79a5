# ----------------------------------------------------------------------
# test_hand_check.py    Sizing hand figures against ngspice at tt
# ----------------------------------------------------------------------

import shutil

import pytest

from huetap import kits, netlist, sizing, spice


@pytest.fixture(scope="module", params=["sky130", "sg13g2"])
def kit(request):
    return kits.load(request.param)


@pytest.fixture(scope="module")
def record(kit):
    return sizing.size(kit, sizing.load_constants(kit))


def bench(kit, record):
    """The follower at tt with the reference drawn out of IBIAS, IN at 0 V.

    OUT is loaded with CH, HOLD's external load, the route allowance and
    the well estimate only: the rest of CP is the devices' own
    capacitance, which the simulation already holds.
    """
    follower = record["follower"]
    parts = follower["output_parts_ff"]
    load_ff = (follower["hold_ff"] + follower["external_load_ff"]
               + parts["route"] + parts["mf_well_substrate"])
    instance = kit.sweep["instance"].format(tag="1.xmf", device=kit.devices["pmos"])
    gm = f"{instance}[{kit.sweep['outputs']['gm']}]"
    lines = [
        "* follower hand check at tt",
        spice.library(kit, "tt"),
        ".temp 27",
        netlist.follower(kit, record),
        f"VDD   vdd   0 {kit.supply['vdd_nominal']}",
        "VSS   vss   0 0",
        "VIN   in    0 0 ac 1",
        f"IREF  ibias 0 {follower['reference_ua']}u",
        "X1    in out ibias vdd vss vss follower",
        f"CLOAD out   0 {load_ff:.3f}f",
        spice.control([
            "op",
            f"print {gm}",
            "print i(vdd)",
            "ac dec 100 1e6 1e11",
            "let gain = vm(out) / vm(out)[0]",
            "meas ac bandwidth when gain=0.70710678 fall=1",
        ]),
        ".end",
    ]
    return "\n".join(lines) + "\n", [gm, "i(vdd)", "bandwidth"]


@pytest.fixture(scope="module")
def simulated(kit, record, tmp_path_factory):
    deck, names = bench(kit, record)
    output = spice.run(kit, tmp_path_factory.mktemp("hand_check"), "follower_tt", deck)
    found = spice.values(output, names, where="follower hand check")
    return {
        "gm_ms":                  found[names[0]] * 1e3,
        "supply_ua":              -found["i(vdd)"] * 1e6,
        "follower_bandwidth_mhz": found["bandwidth"] / 1e6,
    }


# ----------------------------------------------------------------------
# Simulation
# ----------------------------------------------------------------------

def test_ngspice_present():
    assert shutil.which("ngspice"), "ngspice is not on PATH; the hand check cannot run"


def test_gm_agrees(record, simulated):
    hand = record["follower"]["hand"]["tt"]["gm_ms"]
    sizing.compare("gm_ms", hand, simulated["gm_ms"])


def test_follower_bandwidth_agrees(record, simulated):
    hand = record["follower"]["hand"]["tt"]["follower_bandwidth_mhz"]
    sizing.compare("follower_bandwidth_mhz", hand, simulated["follower_bandwidth_mhz"])


# ----------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------

@pytest.mark.parametrize("hand, simulated", [(1.0, 2.0), (2.0, 1.0)])
def test_comparison_fails_at_factor_two(hand, simulated):
    with pytest.raises(sizing.SizingError, match="beyond"):
        sizing.compare("gm_ms", hand, simulated)


@pytest.mark.parametrize("hand", [1.19, 0.81])
def test_comparison_inside_limit(hand):
    sizing.compare("gm_ms", hand, 1.0)


@pytest.mark.parametrize("hand", [1.21, 0.79])
def test_comparison_just_past_limit(hand):
    with pytest.raises(sizing.SizingError, match="beyond"):
        sizing.compare("gm_ms", hand, 1.0)


@pytest.mark.parametrize("value", [0.0, -1.0, float("nan"), None])
def test_comparison_rejects_bad_figures(value):
    with pytest.raises(sizing.SizingError, match="not a positive number"):
        sizing.compare("gm_ms", value, 1.0)
    with pytest.raises(sizing.SizingError, match="not a positive number"):
        sizing.compare("gm_ms", 1.0, value)
