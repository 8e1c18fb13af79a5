# ----------------------------------------------------------------------
# test_leakage_paths.py    Trace of the leakage paths out of HOLD
# ----------------------------------------------------------------------

import json

import pytest

from huetap import kits
from toolbox import load_tool

tool = load_tool("leakage_paths")

CELLS = """* extracted cells
.subckt sampler IN HOLD TRACK IBIAS VDD VSS SUB
X1 HOLD xswitch_g xswitch_m bot sg13_lv_nmos ad=0.38p pd=2.38u as=0.76p ps=4.76u w=2u l=0.13u
X2 xswitch_m xswitch_g HOLD bot sg13_lv_nmos ad=0.38p pd=2.38u
+ as=0.38p ps=2.38u w=2u l=0.13u
X3 s xswitch_g xswitch_m bot sg13_lv_nmos w=2u l=0.13u
X4 ref TRACK s VSS sg13_lv_nmos w=0.42u l=2u
X5 s IN VSS s sg13_lv_pmos w=5u l=0.13u
X6 HOLD VSS cap_cmim l=6.4u w=6.4u
X7 HOLD VSS cap_cmim l=6.4u w=6.4u
X8 ref VSS cap_cmim l=6.4u w=6.4u
.ends sampler
"""

# Show output of one device in each orientation, in the model's own
# orientation: X2's netlist source (HOLD) is its model's drain.
SHOW_BLOCK = """trace device {name}
     device n.xdut.{name}.nsg13_lv_n
        ide           9.0e-11
        ise          -8.8e-11
        ige          -1.0e-14
        ibe          -1.99e-12
        ids           8.9e-11
        ijd          -1.0e-12
        ijs          -1.0e-12
      igidl           0
      igisl           0
         gm           1.8e-09
        gmb           0.4e-09
        gds           3.0e-09
        vth           0.36
      sdint           {orientation}
"""
SHOWN = SHOW_BLOCK.format(name="x1", orientation=1) + SHOW_BLOCK.format(name="x2", orientation=-1)


@pytest.fixture(scope="module")
def kit():
    return kits.load("sg13g2")


@pytest.fixture(scope="module")
def found(kit):
    return tool.devices(CELLS, kit)


# ----------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------

def test_devices_and_continuations(found):
    assert set(found) == {"x1", "x2", "x3", "x4", "x5"}
    assert found["x2"] == ("nmos", "xswitch_m", "xswitch_g", "hold", "bot", "2u", "0.13u")


def test_devices_on_the_traced_nets(found):
    traced = tool.on_nets(found, ("hold", "xswitch_m", "ref"))
    assert set(traced) == {"x1", "x2", "x3", "x4"}


def test_capacitor_units_by_top_plate(kit):
    assert tool.capacitor_units(CELLS, kit) == {"hold": 2, "ref": 1}


def test_cells_without_a_sampler_fail(kit):
    with pytest.raises(tool.LeakageError, match="no sampler MOS"):
        tool.devices(CELLS.replace("sampler", "other"), kit)


def test_device_without_a_length_fails(kit):
    with pytest.raises(tool.LeakageError, match="no w or l"):
        tool.devices(CELLS.replace("w=0.42u l=2u", "w=0.42u"), kit)


@pytest.mark.parametrize("count", [0, 2])
def test_run_folder_needs_one_droop_run(tmp_path, count):
    for index in range(count):
        folder = tmp_path / "spec" / "droop" / f"corner_{index}"
        folder.mkdir(parents=True)
        (folder / "run.sp").write_text("deck\n")
        (folder / "cells.spice").write_text(CELLS)
    with pytest.raises(tool.LeakageError, match=f"holds {count} droop runs"):
        tool.bench_files(tmp_path)


# ----------------------------------------------------------------------
# Operating points
# ----------------------------------------------------------------------

def test_both_orientations_give_the_same_current_into_hold(kit, found):
    traced = {name: found[name] for name in ("x1", "x2")}
    rows = tool.paths(traced, tool.shown(SHOWN, traced, kit), kit)
    into = [row["into_pa"] for row in rows]
    assert into[0]["hold"] == pytest.approx(-90.0)
    assert into[1]["hold"] == pytest.approx(-90.0)
    assert into[0]["xswitch_m"] == pytest.approx(into[1]["xswitch_m"]) == pytest.approx(88.0)
    assert all(row["pair"] == "HOLD-M" for row in rows)
    assert rows[0]["source_gm_over_id"] == pytest.approx(2.2e-9 / 8.9e-11)


def test_split_sums_each_node(kit, found):
    traced = {name: found[name] for name in ("x1", "x2")}
    split = tool.split(tool.paths(traced, tool.shown(SHOWN, traced, kit), kit))
    assert split["HOLD"] == {"HOLD-M": pytest.approx(-180.0)}
    assert split["MIDPOINT"] == {"HOLD-M": pytest.approx(176.0)}


def test_show_without_an_output_fails(kit, found):
    traced = {name: found[name] for name in ("x1", "x2")}
    text = SHOWN.replace("        gmb           0.4e-09\n", "", 1)
    with pytest.raises(tool.LeakageError, match="x1: show printed no gmb"):
        tool.shown(text, traced, kit)


def test_show_with_a_garbled_value_fails(kit, found):
    traced = {name: found[name] for name in ("x1", "x2")}
    with pytest.raises(tool.LeakageError, match="reads '9.0e-1x'"):
        tool.shown(SHOWN.replace("9.0e-11", "9.0e-1x", 1), traced, kit)


def test_a_device_never_shown_fails(kit, found):
    traced = {name: found[name] for name in ("x1", "x2", "x3")}
    with pytest.raises(tool.LeakageError, match="x3"):
        tool.shown(SHOWN, traced, kit)


# ----------------------------------------------------------------------
# Mismatch of one finger
# ----------------------------------------------------------------------

def printed(currents):
    return "\n".join(f"i(vd{index}) = {value}" for index, value in enumerate(currents))


def test_log_sigma_of_known_draws():
    currents = [1e-10, 2e-10, 4e-10, 2e-10]
    names = [f"i(vd{index})" for index in range(len(currents))]
    sigma, mean = tool.log_sigma(printed(currents), names)
    assert sigma == pytest.approx(0.5660, rel=1e-3)
    assert mean == pytest.approx(2.25e-10)


def test_identical_draws_fail():
    names = [f"i(vd{index})" for index in range(4)]
    with pytest.raises(tool.LeakageError, match="do not differ"):
        tool.log_sigma(printed([1e-10] * 4), names)


def test_a_missing_draw_fails():
    names = [f"i(vd{index})" for index in range(4)]
    with pytest.raises(tool.spice.SpiceError, match="not printed"):
        tool.log_sigma(printed([1e-10, 2e-10, 3e-10]), names)


def test_a_zero_current_fails():
    names = [f"i(vd{index})" for index in range(3)]
    with pytest.raises(tool.LeakageError, match="not a current"):
        tool.log_sigma(printed([1e-10, 0.0, 3e-10]), names)


# ----------------------------------------------------------------------
# Committed trace
# ----------------------------------------------------------------------

def test_committed_trace_balances_hold_against_its_slope():
    """The current into HOLD over the window, against the traced slope, must
    give HOLD's capacitance: CH and its wiring at the low MIM skew."""
    found = json.loads((tool.ROOT / "huetap" / "kits" / "sg13g2_leakage.json").read_text())
    into = sum(found["split_pa"]["HOLD"].values()) * 1e-12
    capacitance = into * 200e-9 / (found["hold_slope_mv_per_window"] * 1e-3)
    assert 200e-15 < capacitance < 300e-15
