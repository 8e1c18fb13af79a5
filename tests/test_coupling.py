# ----------------------------------------------------------------------
# test_coupling.py    Tests of the extracted coupling report
# ----------------------------------------------------------------------

import copy
import pathlib

import pytest

from huetap import sizing
from huetap.measure import coupling
from toolbox import load_tool

CASES = pathlib.Path(__file__).parent / "cases" / "coupling"


@pytest.fixture(scope="module")
def pairs():
    return coupling.read_capacitors(CASES / "sampler.spice")


# ----------------------------------------------------------------------
# Netlist reading
# ----------------------------------------------------------------------

def test_both_orders_of_a_pair_are_summed(pairs):
    assert coupling._between(pairs, "hold", "s") == pytest.approx(0.02)
    assert coupling._between(pairs, "s", "hold") == pytest.approx(0.02)


def test_suffixes_and_exponents_read_alike(pairs):
    assert coupling._between(pairs, "s", "xswitch_m") == pytest.approx(4.0)
    assert coupling._between(pairs, "hold", "xswitch_m") == pytest.approx(4.0)
    assert coupling._between(pairs, "in", "hold") == pytest.approx(0.005)


def test_a_garbled_value_fails():
    with pytest.raises(coupling.CouplingError, match="not a capacitance"):
        coupling.read_capacitors(CASES / "garbled.spice")


def test_a_capacitor_without_value_fails():
    with pytest.raises(coupling.CouplingError, match="has no value"):
        coupling.read_capacitors(CASES / "no_value.spice")


def test_a_missing_netlist_fails(tmp_path):
    with pytest.raises(coupling.CouplingError, match="no extracted netlist"):
        coupling.read_capacitors(tmp_path / "absent.spice")


def test_a_netlist_without_capacitors_fails(tmp_path):
    empty = tmp_path / "empty.spice"
    empty.write_text(".subckt sampler IN HOLD\n.ends sampler\n")
    with pytest.raises(coupling.CouplingError, match="no capacitors"):
        coupling.read_capacitors(empty)


# ----------------------------------------------------------------------
# Budget parts
# ----------------------------------------------------------------------

def test_parts_match_the_hand_figures(pairs):
    # 4 fF from S to M and from M to HOLD, through 100 fF of CREF
    found = coupling.parts(pairs, 100.0)
    assert found["switch_straps"] == pytest.approx(4.0 * 4.0 / 108.0)
    assert found["follower_route"] == pytest.approx(0.025)
    assert found["substrate"] == pytest.approx(0.12)


def test_a_larger_cref_divides_the_straps_more(pairs):
    small = coupling.parts(pairs, 50.0)["switch_straps"]
    large = coupling.parts(pairs, 200.0)["switch_straps"]
    assert large < small


def test_a_missing_substrate_net_fails():
    pairs = coupling.read_capacitors(CASES / "no_substrate.spice")
    with pytest.raises(coupling.CouplingError, match="no capacitance on sub"):
        coupling.parts(pairs, 100.0)


def test_a_cref_that_is_not_positive_fails(pairs):
    with pytest.raises(coupling.CouplingError, match="not a capacitance"):
        coupling.parts(pairs, 0.0)


# ----------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------

def test_report_takes_cref_at_the_corner_skew(sky130, sky130_record, pairs):
    lines = coupling.report(sky130, sky130_record, pairs, "ff_cold_high")
    reference = sizing.mim_ff(sky130, sky130_record["switch"]["reference"]["units"], "low")
    straps = 16.0 / (reference + 8.0)
    assert f"coupling_straps_ff    = {straps:.5f}" in lines
    assert f"coupling_total_ff     = {straps + 0.025 + 0.12:.5f}" in lines


def test_report_of_an_unknown_corner_fails(sky130, sky130_record, pairs):
    with pytest.raises(coupling.CouplingError, match="no passive skew"):
        coupling.report(sky130, sky130_record, pairs, "nokit_corner")


def test_report_of_a_single_switch_fails(sky130, sky130_record, pairs):
    single = copy.deepcopy(sky130_record)
    single["switch"]["topology"] = "single"
    with pytest.raises(coupling.CouplingError, match="reads a T-switch"):
        coupling.report(sky130, single, pairs, "tt")


def test_command_without_netlist_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    with pytest.raises(SystemExit, match="no netlist given"):
        coupling.main(["--kit", "sky130", "--record", "build/sky130/record.json"])


# ----------------------------------------------------------------------
# Wiring on the track path
# ----------------------------------------------------------------------

def test_wiring_sums_each_net_and_leaves_out_cb_plates():
    tool = load_tool("wiring_caps")
    found = tool.wiring_ff(coupling.read_capacitors(CASES / "wiring.spice"))
    assert found == pytest.approx({"S": 19.0, "BOT": 25.0, "HOLD": 24.0, "M": 11.0})


def test_wiring_of_a_netlist_without_bot_fails():
    tool = load_tool("wiring_caps")
    with pytest.raises(coupling.CouplingError, match="no capacitance on bot"):
        tool.wiring_ff(coupling.read_capacitors(CASES / "sampler.spice"))
