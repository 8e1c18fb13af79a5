# ----------------------------------------------------------------------
# test_junctions.py    Source and drain areas and perimeters of a finger row
# ----------------------------------------------------------------------

import json
import math

import pytest

from huetap import junctions, kits, netlist

# SKY130 strips: inner 2 x 0.055 + 0.17 = 0.28 um, outer 0.17 + 2 x 0.06 = 0.29 um.
# SG13G2 strips: 0.38 um, inner and outer alike.


@pytest.fixture(scope="module")
def sg13g2():
    return kits.load("sg13g2")


# ----------------------------------------------------------------------
# Areas and perimeters by hand
# ----------------------------------------------------------------------

def test_one_finger_by_hand(sky130):
    sides = junctions.sides(sky130, {"w_um": 2.0, "fingers": 1})
    for side in sides.values():
        assert side.area_um2 == pytest.approx(0.29 * 2.0)
        assert side.perimeter_um == pytest.approx(2 * (0.29 + 2.0))
        assert side.gate_um == pytest.approx(2.0)
    share = junctions.instance(sky130, {"w_um": 2.0, "fingers": 1})
    assert share == pytest.approx({"ad": 0.58, "as": 0.58, "pd": 4.58, "ps": 4.58})


def test_eight_fingers_turned_round_by_hand(sky130):
    # MS1: nine strips of 3 um; its drain on the even ones, two ends and three inner
    ends = junctions.terminals(sky130, {"w_um": 3.0, "fingers": 8}, drain_even=True)
    assert ends["drain"].area_um2 == pytest.approx(2 * 0.87 + 3 * 0.84)
    assert ends["drain"].perimeter_um == pytest.approx(2 * 6.58 + 3 * 6.56)
    assert ends["drain"].gate_um == pytest.approx(8 * 3.0)
    assert ends["source"].area_um2 == pytest.approx(4 * 0.84)
    assert ends["source"].perimeter_um == pytest.approx(4 * 6.56)
    assert ends["source"].gate_um == pytest.approx(8 * 3.0)
    share = junctions.instance(sky130, {"w_um": 3.0, "fingers": 8}, drain_even=True)
    assert share == pytest.approx({"ad": 4.26 / 8, "as": 3.36 / 8, "pd": 32.84 / 8, "ps": 26.24 / 8})


def test_mirror_rows_by_hand(sky130):
    assert junctions.mirror_islands(12) == [6, 6]
    assert junctions.mirror_islands(9) == [5, 4]
    assert junctions.mirror_islands(1) == [1]
    # MB: two rows of six 5 um fingers, three inner drain strips in each
    ends = junctions.terminals(sky130, {"w_um": 5.0, "fingers": 12}, islands=[6, 6])
    assert ends["drain"].area_um2 == pytest.approx(6 * 0.28 * 5.0)
    assert ends["drain"].perimeter_um == pytest.approx(6 * 2 * 5.28)
    assert ends["source"].area_um2 == pytest.approx(2 * (2 * 1.45 + 2 * 1.4))
    assert ends["source"].perimeter_um == pytest.approx(2 * (2 * 10.58 + 2 * 10.56))


def test_sg13g2_strips_as_magic_writes_them(sg13g2):
    # Magic gives an end strip of a 5 um SG13G2 finger ad=1.9p pd=10.76u
    side = junctions.sides(sg13g2, {"w_um": 5.0, "fingers": 1})["even"]
    assert side.area_um2 == pytest.approx(1.9)
    assert side.perimeter_um == pytest.approx(10.76)


def test_instances_carry_the_drawn_totals(sky130):
    device = {"w_um": 5.0, "fingers": 12}
    ends = junctions.terminals(sky130, device, islands=[6, 6])
    share = junctions.instance(sky130, device, islands=[6, 6])
    assert 12 * share["ad"] == pytest.approx(ends["drain"].area_um2)
    assert 12 * share["ps"] == pytest.approx(ends["source"].perimeter_um)


# ----------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------

def test_netlist_writes_each_instance_its_share(sky130, sg13g2):
    line = netlist._mos(sky130, "MS1", "M", "G", "S", "VSS", "nmos",
                        {"w_um": 3.0, "l_um": 0.15, "fingers": 8}, drain_even=True)
    assert line.endswith("w=3 l=0.15 ad=0.5325 as=0.42 pd=4.105 ps=3.28 m=8")
    line = netlist._mos(sg13g2, "MR", "IBIAS", "IBIAS", "VDD", "VDD", "pmos",
                        {"w_um": 5.0, "l_um": 0.5, "fingers": 1})
    assert line.endswith("w=5u l=0.5u ad=1.9p as=1.9p pd=10.76u ps=10.76u m=1")


def test_every_device_carries_junctions(sky130_record, sky130):
    for cell in (netlist.follower, netlist.switch):
        for line in cell(sky130, sky130_record).splitlines():
            if line.startswith("XM"):
                assert all(f" {key}=" in line for key in ("ad", "as", "pd", "ps")), line


def test_netlist_command_refuses_a_device_without_fingers(sky130_record, tmp_path):
    record = json.loads(json.dumps(sky130_record))
    del record["follower"]["mf"]["fingers"]
    path = tmp_path / "record.json"
    path.write_text(json.dumps(record))
    with pytest.raises(SystemExit, match="MF: the device has no 'fingers'"):
        netlist.main(["--kit", "sky130", "--record", str(path), "--cell", "follower",
                      "--out", str(tmp_path / "follower.spice")])


# ----------------------------------------------------------------------
# Garbled or missing input
# ----------------------------------------------------------------------

@pytest.mark.parametrize("device", [
    None,
    {"w_um": 3.0},
    {"fingers": 2},
    {"w_um": "3", "fingers": 2},
    {"w_um": -1.0, "fingers": 2},
    {"w_um": math.nan, "fingers": 2},
    {"w_um": 3.0, "fingers": 0},
    {"w_um": 3.0, "fingers": 2.5},
    {"w_um": 3.0, "fingers": True},
    {"w_um": 0.001, "fingers": 2},
])
def test_garbled_or_missing_device_fails(sky130, device):
    with pytest.raises(junctions.JunctionError):
        junctions.sides(sky130, device)


@pytest.mark.parametrize("islands", [[], [6, 5], [6, 0, 6], [6.0, 6]])
def test_islands_must_hold_the_fingers(sky130, islands):
    with pytest.raises(junctions.JunctionError, match="do not hold"):
        junctions.sides(sky130, {"w_um": 5.0, "fingers": 12}, islands=islands)


# ----------------------------------------------------------------------
# Capacitance
# ----------------------------------------------------------------------

def test_capacitance_by_hand(sky130):
    side = junctions.Side(area_um2=4.26, perimeter_um=32.84, gate_um=24.0)
    row = sky130.junction["nmos"]
    without = row["area_ff_um2"] * 4.26 + row["perimeter_ff_um"] * (32.84 - 24.0)
    assert junctions.capacitance_ff(sky130, "nmos", side, gate_edge=False) == pytest.approx(without)
    with_gate = without + row["gate_edge_ff_um"] * 24.0
    assert junctions.capacitance_ff(sky130, "nmos", side) == pytest.approx(with_gate)


def test_unlisted_finger_follows_the_kit(sky130, sg13g2):
    assert junctions.unlisted(sky130, 5.0) == junctions.Side(0.0, 5.0, 5.0)
    assert junctions.unlisted(sg13g2, 5.0) == pytest.approx(junctions.Side(1.7, 10.68, 5.0))


@pytest.mark.parametrize("row", [(1.0, 0.1), (1.0, "a", 0.1), (1.0, math.nan, 0.1), (1.0, -0.1, 0.1),
                                 [1.0, 0.1, 0.1]])
def test_kit_refuses_a_garbled_junction_row(row):
    with pytest.raises(kits.KitError, match="JUNCTION row 'nmos'"):
        kits._junction("test", {"nmos": row})
