# ----------------------------------------------------------------------
# test_sizing.py    Follower sizing and its design record
# ----------------------------------------------------------------------

import copy
import json

import pytest

from huetap import junctions, kits, netlist, sizing

# Track bandwidth of the SKY130 sampler at ss_hot_low, spec item
# track_bandwidth of signoff run signoff/sampler_sky130.toml on the tree of
# the commit that set this figure, with CH over the pocket and MF and MB at
# 13 fingers.
EXTRACTED_TRACK_MHZ = 534.133

# The same design on its schematic netlists: signoff sim
# signoff/sampler_sky130.toml track --schematic --corner ss_hot_low.
SCHEMATIC_TRACK_MHZ = 664.496

TRACK_TOLERANCE = 0.10


@pytest.fixture(scope="module")
def kit():
    return kits.load("sky130")


@pytest.fixture(scope="module")
def constants(kit):
    return sizing.load_constants(kit)


@pytest.fixture(scope="module")
def record(kit, constants):
    return sizing.size(kit, constants)


# ----------------------------------------------------------------------
# Record
# ----------------------------------------------------------------------

def test_record_keys(record):
    assert record["kit"] == "sky130"
    assert record["generator"] == "huetap.sizing"
    follower = record["follower"]
    for key in ("mf", "mb", "mr", "mirror_ratio", "reference_ua", "current_ua",
                "hold_ff", "output_ff", "hand", "allocation"):
        assert key in follower, key
    for device in ("mf", "mb", "mr"):
        assert set(follower[device]) == {"w_um", "l_um", "fingers"}
    for corner in ("tt", "ss_hot_low"):
        for key in ("gm_ms", "bandwidth_mhz", "current_ua"):
            assert key in follower["hand"][corner]
    for key in ("bandwidth_mhz_target", "bandwidth_mhz_row", "gain_db_row"):
        assert key in follower["allocation"]
    assert follower["allocation"]["gain_db_row"] == -2.0


def test_mirror_ratio_sets_current(record):
    follower = record["follower"]
    ratio = follower["mirror_ratio"]
    assert isinstance(ratio, int)
    assert follower["mb"]["fingers"] == ratio
    assert follower["mr"]["fingers"] == 1
    assert follower["mb"]["w_um"] == follower["mr"]["w_um"]
    assert follower["current_ua"] == ratio * 20.0


def test_sizing_corner_against_target_and_row(record):
    hand = record["follower"]["hand"]["ss_hot_low"]
    allocation = record["follower"]["allocation"]
    assert allocation["path_bandwidth_mhz_sized"] == hand["bandwidth_mhz"]
    assert allocation["target_met"] == (hand["bandwidth_mhz"] >= 650.0)
    assert hand["bandwidth_mhz"] > 500.0
    assert allocation["margin_over_row"] == pytest.approx(hand["bandwidth_mhz"] / 500.0 - 1)
    assert allocation["bandwidth_mhz_target"] > allocation["bandwidth_mhz_row"] > 500.0


def test_external_load_in_time_constant(kit, constants):
    data = constants["corners"]["ss_hot_low"]
    loaded = sizing.figures(kit, data, 11, 11)
    ron = loaded["switch_ron_ohm"]
    conductance = (loaded["gm_ms"] + loaded["gds_ms"]) * 1e-3
    load = (267.0 + 30.0) * 1e-15
    tau = (1 / conductance + ron) * load + loaded["output_ff"] * 1e-15 / conductance
    assert loaded["bandwidth_mhz"] == pytest.approx(1 / (2 * 3.141592653589793 * tau) / 1e6)
    assert sizing.LOAD_FF == 297.0


# ----------------------------------------------------------------------
# Track bandwidth against simulation
# ----------------------------------------------------------------------

def _bare_path(kit, constants, record):
    """The record's track path at ss_hot_low with no wiring counted."""
    bare = copy.copy(kit)
    bare.wiring = None
    switch = record["switch"]
    series = 2 if switch["topology"] == "t_switch" else 1
    return sizing.path(bare, constants["corners"]["ss_hot_low"], "ss_hot_low",
                       record["follower"]["hand"]["ss_hot_low"], switch["ms"]["fingers"], series,
                       switch["bootstrap"]["boost_fraction"])


def test_hand_track_bandwidth_without_wiring_against_the_schematic(kit, constants, record):
    # the schematic netlists carry junctions but no wiring
    hand = _bare_path(kit, constants, record)["bandwidth_mhz"]
    sizing.compare("track bandwidth at ss_hot_low", hand, SCHEMATIC_TRACK_MHZ, TRACK_TOLERANCE)


def test_hand_track_bandwidth_against_the_extracted_sampler(record):
    hand = record["switch"]["hand"]["ss_hot_low"]["bandwidth_mhz"]
    sizing.compare("track bandwidth at ss_hot_low", hand, EXTRACTED_TRACK_MHZ, TRACK_TOLERANCE)


def test_wiring_replaces_the_route_allowance_on_s(kit, record):
    path = record["switch"]["hand"]["ss_hot_low"]
    route = record["follower"]["output_parts_ff"]["route"]
    assert path["wiring_ff"]["S"] == pytest.approx(kit.wiring["S"] + kit.wiring["BOT"] - route)
    assert path["wiring_ff"]["HOLD"] == kit.wiring["HOLD"]
    assert path["wiring_ff"]["M"] == kit.wiring["M"]


def test_wiring_slows_the_hand_path(kit, constants, record):
    bare = _bare_path(kit, constants, record)
    assert bare["wiring_ff"] == {"S": 0.0, "HOLD": 0.0, "M": 0.0}
    assert record["switch"]["hand"]["ss_hot_low"]["bandwidth_mhz"] < bare["bandwidth_mhz"]


@pytest.mark.parametrize("net", ["S", "BOT", "HOLD", "M"])
def test_wiring_table_without_a_net_fails(kit, constants, net):
    broken = copy.copy(kit)
    broken.wiring = {name: value for name, value in kit.wiring.items() if name != net}
    with pytest.raises(sizing.SizingError, match=f"no '{net}'"):
        sizing.size(broken, constants)


def _netlist_sides(kit, text, net):
    """Each device side on net in a written cell, as (kind, totals, bulk)."""
    found = []
    for line in text.splitlines():
        if not line.startswith("XM"):
            continue
        words = line.split()
        drain, source, bulk = words[1], words[3], words[4]
        kind = "pmos" if words[5] == kit.devices["pmos"] else "nmos"
        values = dict(word.split("=") for word in words[6:])
        m, w = int(values["m"]), float(values["w"])
        for terminal, area, perimeter in ((drain, "ad", "pd"), (source, "as", "ps")):
            if terminal == net:
                side = junctions.Side(m * float(values[area]), m * float(values[perimeter]), m * w)
                found.append((kind, side, bulk))
    return found


@pytest.mark.parametrize("net", ["S", "M", "HOLD", "G"])
def test_switch_junctions_are_the_netlists(kit, record, net):
    text = netlist.switch(kit, record)
    written = sum(junctions.capacitance_ff(kit, kind, side)
                  for kind, side, bulk in _netlist_sides(kit, text, net) if bulk != net)
    switch = record["switch"]
    series = 2 if switch["topology"] == "t_switch" else 1
    assert written > 0
    assert sizing.junction_ff(kit, switch["ms"]["fingers"], series, net) == pytest.approx(written, rel=1e-4)


def test_follower_junctions_are_the_netlists(kit, record):
    # MF's drain on VSS lies in its well on OUT, MB's drain on OUT in its well on VDD
    text = netlist.follower(kit, record)
    follower = record["follower"]
    swept = junctions.capacitance_ff(kit, "pmos", junctions.unlisted(kit, follower["mf"]["w_um"]),
                                     gate_edge=False)
    for name, net, part in (("MF", "VSS", "mf_drain_junction"), ("MB", "OUT", "mb_drain_junction")):
        line = next(line for line in text.splitlines() if line.startswith(f"X{name} "))
        (kind, side, _), = _netlist_sides(kit, line, net)
        written = (junctions.capacitance_ff(kit, kind, side, gate_edge=False)
                   - follower[name.lower()]["fingers"] * swept)
        assert follower["output_parts_ff"][part] == pytest.approx(written, rel=1e-4)


# ----------------------------------------------------------------------
# Supply
# ----------------------------------------------------------------------

def test_reference_counted_once(record):
    supply = record["supply"]
    current = record["follower"]["current_ua"]
    assert supply["estimate_ua"] == current + 20.0 + supply["driver_reserve_ua"]
    assert sizing.supply_estimate(100.0) - 100.0 - sizing.DRIVER_RESERVE_UA == 20.0
    assert supply["estimate_ua"] <= supply["row_ua"]


def _largest_reach(kit, constants):
    data = constants["corners"]["ss_hot_low"]
    largest = int((300.0 - 20.0 - sizing.DRIVER_RESERVE_UA) // 20.0)
    return largest, sizing.figures(kit, data, largest, sizing.fingers_for(kit, largest))["bandwidth_mhz"]


def test_target_just_within_supply(kit, constants):
    largest, reach = _largest_reach(kit, constants)
    allocation = sizing.size(kit, constants, target_mhz=reach * 0.99)["follower"]
    assert allocation["mirror_ratio"] == largest
    assert allocation["allocation"]["target_met"]


def test_target_just_past_supply_takes_largest(kit, constants):
    largest, reach = _largest_reach(kit, constants)
    follower = sizing.size(kit, constants, target_mhz=reach * 1.01)["follower"]
    assert follower["mirror_ratio"] == largest
    assert not follower["allocation"]["target_met"]
    assert follower["allocation"]["path_bandwidth_mhz_sized"] == reach


def test_row_just_past_supply_fails(kit, constants, monkeypatch):
    _, reach = _largest_reach(kit, constants)
    monkeypatch.setattr(sizing, "ROW_MHZ", reach * 1.01)
    with pytest.raises(sizing.SizingError, match="supply allows"):
        sizing.size(kit, constants)


# ----------------------------------------------------------------------
# Device constants
# ----------------------------------------------------------------------

def test_constants_missing(kit, tmp_path):
    with pytest.raises(sizing.SizingError, match="not found"):
        sizing.load_constants(kit, tmp_path / "absent.json")


def test_constants_garbled(kit, tmp_path):
    path = tmp_path / "garbled.json"
    path.write_text('{"corners": {"tt": [1, 2')
    with pytest.raises(sizing.SizingError, match="not valid JSON"):
        sizing.load_constants(kit, path)


def test_constants_incomplete(kit, tmp_path):
    constants = json.loads(sizing.constants_path(kit).read_text())
    del constants["corners"]["ss_hot_low"]["pmos_mirror"]["drain_ff_um"]
    path = tmp_path / "incomplete.json"
    path.write_text(json.dumps(constants))
    with pytest.raises(sizing.SizingError, match="drain_ff_um"):
        sizing.load_constants(kit, path)


def test_constants_not_numbers(kit, tmp_path):
    constants = json.loads(sizing.constants_path(kit).read_text())
    constants["corners"]["tt"]["pmos_follower"]["gm_over_id_per_v"][3] = "high"
    path = tmp_path / "words.json"
    path.write_text(json.dumps(constants))
    with pytest.raises(sizing.SizingError, match="not a number"):
        sizing.load_constants(kit, path)


# ----------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------

def test_command_writes_record(tmp_path, capsys):
    out = tmp_path / "record.json"
    sizing.main(["--kit", "sky130", "--out", str(out)])
    record = json.loads(out.read_text())
    assert record["follower"]["mirror_ratio"] >= 1
    printed = capsys.readouterr().out
    assert "supply estimate" in printed
    assert "ss_hot_low" in printed and "tt" in printed


def test_command_fails_on_missing_constants(tmp_path):
    with pytest.raises(SystemExit, match="not found"):
        sizing.main(["--kit", "sky130", "--out", str(tmp_path / "r.json"),
                     "--constants", str(tmp_path / "absent.json")])


# ----------------------------------------------------------------------
# Well estimate
# ----------------------------------------------------------------------

def _drawn_mf_well_um(kit, record):
    import klayout.db as db
    from huetap import layout

    drawn, part = layout.build(kit, record, "follower")
    wells = db.Region(part.cell.begin_shapes_rec(drawn.layer(*kit.layer("nwell")))).merged()
    inside = db.Point(kit.dbu(1.0), kit.dbu(1.0))
    boxes = [polygon.bbox() for polygon in wells.each()
             if polygon.holes() == 0 and polygon.bbox().contains(inside)]
    assert len(boxes) == 1
    return boxes[0].width() * kit.dbu_um, boxes[0].height() * kit.dbu_um


@pytest.mark.parametrize("kit_name", ["sky130", "sg13g2"])
def test_well_size_against_the_drawn_well(kit_name):
    other = kits.load(kit_name)
    record = sizing.size(other, sizing.load_constants(other))
    fingers = record["follower"]["mf"]["fingers"]
    hand = sizing.well_size_um(other, fingers)
    drawn = _drawn_mf_well_um(other, record)
    assert hand[0] == pytest.approx(drawn[0], rel=0.1)
    assert hand[1] == pytest.approx(drawn[1], rel=0.2)


def test_well_estimate_only_where_the_kit_gives_figures():
    sky = kits.load("sky130")
    assert sizing.well_substrate_ff(sky, sizing.load_constants(sky)["corners"]["tt"], 12) == 0.0
    ihp = kits.load("sg13g2")
    data = sizing.load_constants(ihp)["corners"]["tt"]
    well = data["well_substrate"]
    width, height = sizing.well_size_um(ihp, 9)
    hand = (well["area_af_um2"] * width * height + well["perimeter_af_um"] * 2 * (width + height)
            + well["per_well_af"]) / 1000
    assert sizing.well_substrate_ff(ihp, data, 9) == pytest.approx(hand)
    assert 5.0 < hand < 40.0


@pytest.mark.parametrize("value", [None, "wide", -1.0, float("nan")])
def test_well_figures_garbled_or_missing_fail(tmp_path, value):
    ihp = kits.load("sg13g2")
    constants = json.loads(sizing.constants_path(ihp).read_text())
    if value is None:
        del constants["well_substrate"]["per_well_af"]
    else:
        constants["well_substrate"]["area_af_um2"] = value
    path = tmp_path / "well.json"
    path.write_text(json.dumps(constants))
    with pytest.raises(sizing.SizingError, match="well_substrate"):
        sizing.load_constants(ihp, path)
