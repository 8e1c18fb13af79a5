# ----------------------------------------------------------------------
# test_sizing.py    Follower sizing and its design record
# ----------------------------------------------------------------------

import copy
import csv
import json
import pathlib
import statistics

import pytest

from huetap import junctions, kits, netlist, sizing

# Track bandwidth of the SKY130 sampler at ss_hot_low, spec item
# track_bandwidth of signoff run signoff/sampler_sky130.toml on commit
# 27f701c, with CH over the pocket, MF and MB at 12 fingers and the mirror
# at L 1.0 um.
EXTRACTED_TRACK_MHZ = 513.839

# The same design on its schematic netlists: signoff sim
# signoff/sampler_sky130.toml track --schematic --corner ss_hot_low.
SCHEMATIC_TRACK_MHZ = 635.794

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


def test_mirror_ratio_sets_current(kit, record):
    follower = record["follower"]
    ratio = follower["mirror_ratio"]
    assert isinstance(ratio, int)
    assert follower["mb"]["fingers"] == ratio
    assert follower["mr"]["fingers"] == 1
    assert follower["mb"]["w_um"] == follower["mr"]["w_um"]
    assert follower["mb"]["l_um"] == follower["mr"]["l_um"]
    assert follower["mb"]["l_um"] in kit.design["mirror_lengths_um"]
    assert follower["current_ua"] == ratio * 20.0


def test_sizing_corner_against_target_and_row(record):
    hand = record["follower"]["hand"]["ss_hot_low"]
    allocation = record["follower"]["allocation"]
    less = record["follower"]["mismatch"]["bandwidth_less_three_sigma_mhz"]
    assert allocation["path_bandwidth_mhz_sized"] == hand["bandwidth_mhz"]
    assert less < hand["bandwidth_mhz"]
    assert allocation["target_met"] == (less >= 650.0)
    assert less > 500.0
    assert allocation["margin_over_row"] == pytest.approx(less / 500.0 - 1)
    assert allocation["bandwidth_mhz_target"] > allocation["bandwidth_mhz_row"] > 500.0


def test_external_load_in_time_constant(kit, constants, record):
    data = constants["corners"]["ss_hot_low"]
    loaded = sizing.figures(kit, data, 11, 11, record["follower"]["mb"]["l_um"])
    ron = loaded["switch_ron_ohm"]
    conductance = (loaded["gm_ms"] + loaded["gds_ms"]) * 1e-3
    wiring = kit.wiring or {"S": 0.0, "BOT": 0.0, "HOLD": 0.0}
    load = (267.0 + 30.0 + wiring["HOLD"]) * 1e-15
    output = loaded["output_ff"] - loaded["output_parts_ff"]["route"] + wiring["S"] + wiring["BOT"]
    if not kit.wiring:
        output = loaded["output_ff"]
    tau = (1 / conductance + ron) * load + output * 1e-15 / conductance
    assert loaded["bandwidth_mhz"] == pytest.approx(1 / (2 * 3.141592653589793 * tau) / 1e6)
    assert sizing.LOAD_FF == 297.0


def test_first_cut_path_carries_the_kit_wiring(kit, constants, record):
    data = constants["corners"]["ss_hot_low"]
    length = record["follower"]["mb"]["l_um"]
    wired = sizing.figures(kit, data, 11, 11, length)["bandwidth_mhz"]
    bare = copy.copy(kit)
    bare.wiring = None
    plain = sizing.figures(bare, data, 11, 11, length)["bandwidth_mhz"]
    if kit.wiring:
        assert wired < plain
    else:
        assert wired == plain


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
    assert supply["estimate_ua"] == pytest.approx(supply["follower_ua"] + 20.0 + supply["driver_reserve_ua"])
    assert sizing.supply_estimate(100.0) - 100.0 - sizing.DRIVER_RESERVE_UA == 20.0
    assert supply["estimate_ua"] + supply["three_sigma_ua"] <= supply["row_ua"]


@pytest.mark.parametrize("kit_name", ["sky130", "sg13g2"])
def test_three_sigma_margins_are_not_negative(kit_name):
    other = kits.load(kit_name)
    record = sizing.size(other, sizing.load_constants(other))
    assert record["supply"]["corner"] == "ff_hot_high"
    assert record["supply"]["margin_ua"] >= 0
    assert record["supply"]["three_sigma_ua"] == pytest.approx(3 * record["supply"]["sigma_ua"])
    assert record["follower"]["allocation"]["margin_over_row"] >= 0
    if "switch" in record:
        assert record["switch"]["mismatch"]["margin_over_row_mhz"] >= 0


def _chosen(kit, constants, record):
    follower = record["follower"]
    return sizing.mirror_option(kit, constants["corners"], follower["mb"]["l_um"],
                                follower["mirror_ratio"], follower["mf"]["fingers"])


def test_supply_margin_just_negative_takes_a_longer_mirror_or_less_current(kit, constants, record,
                                                                           monkeypatch):
    chosen = _chosen(kit, constants, record)
    monkeypatch.setattr(sizing, "SUPPLY_ROW_UA", 300.0 - chosen["supply"]["margin_ua"] - 0.01)
    follower = sizing.size(kit, constants)["follower"]
    assert (follower["mb"]["l_um"] > chosen["l_um"]
            or follower["mirror_ratio"] < chosen["ratio"])


def test_supply_margin_just_inside_keeps_the_choice(kit, constants, record, monkeypatch):
    chosen = _chosen(kit, constants, record)
    monkeypatch.setattr(sizing, "SUPPLY_ROW_UA", 300.0 - chosen["supply"]["margin_ua"] + 0.01)
    follower = sizing.size(kit, constants)["follower"]
    assert (follower["mb"]["l_um"], follower["mirror_ratio"]) == (chosen["l_um"], chosen["ratio"])


def test_shortest_affordable_length_whatever_the_listed_order(kit, constants, record):
    reversed_kit = copy.copy(kit)
    reversed_kit.design = dict(kit.design, mirror_lengths_um=sorted(kit.design["mirror_lengths_um"],
                                                                     reverse=True))
    follower = sizing.size(reversed_kit, constants)["follower"]
    assert follower["mb"]["l_um"] == record["follower"]["mb"]["l_um"]
    assert follower["mirror_ratio"] == record["follower"]["mirror_ratio"]
    shorter = [length for length in kit.design["mirror_lengths_um"]
               if length < record["follower"]["mb"]["l_um"]]
    for length in shorter:
        option = sizing.mirror_option(kit, constants["corners"], length, follower["mirror_ratio"],
                                      follower["mf"]["fingers"])
        assert option["supply"]["margin_ua"] < 0 or option["headroom_v"] <= 0


def test_no_affordable_length_fails(kit, constants, monkeypatch):
    monkeypatch.setattr(sizing, "SUPPLY_ROW_UA", 20.0)
    with pytest.raises(sizing.SizingError, match="no mirror length affords"):
        sizing.size(kit, constants)


def _largest_reach(kit, constants, record):
    """The largest affordable ratio and its bandwidth less three sigma."""
    chosen = _chosen(kit, constants, record)
    return chosen["ratio"], chosen["bandwidth_less_three_sigma_mhz"]


def test_target_just_within_supply(kit, constants, record):
    largest, reach = _largest_reach(kit, constants, record)
    allocation = sizing.size(kit, constants, target_mhz=reach * 0.999)["follower"]
    assert allocation["mirror_ratio"] <= largest
    assert allocation["allocation"]["target_met"]


def test_target_just_past_supply_takes_largest(kit, constants, record):
    largest, reach = _largest_reach(kit, constants, record)
    follower = sizing.size(kit, constants, target_mhz=reach * 1.01)["follower"]
    assert follower["mirror_ratio"] == largest
    assert not follower["allocation"]["target_met"]
    assert follower["mismatch"]["bandwidth_less_three_sigma_mhz"] == pytest.approx(reach)


def test_row_just_past_supply_fails(kit, constants, record, monkeypatch):
    _, reach = _largest_reach(kit, constants, record)
    monkeypatch.setattr(sizing, "ROW_MHZ", reach * 1.01)
    with pytest.raises(sizing.SizingError, match="supply allows"):
        sizing.size(kit, constants)


# ----------------------------------------------------------------------
# Mirror matching
# ----------------------------------------------------------------------

def test_spread_falls_with_length_and_with_output_fingers(kit, constants):
    data = constants["corners"]["ff_hot_high"]
    lengths = sorted(kit.design["mirror_lengths_um"])
    spreads = [sizing.mirror_spread(kit, data, length, 13) for length in lengths]
    assert spreads == sorted(spreads, reverse=True)
    assert sizing.mirror_spread(kit, data, lengths[0], 4) > sizing.mirror_spread(kit, data, lengths[0], 13)


# MB's current in the supply bench at ff_hot_high, with MB's sources on a
# supply of their own, on the extracted sampler of commit a81e140 (MR and
# MB at L 0.5 um, ratio 13).
MEASURED_COPY_UA = 267.32


def test_mirror_copy_against_the_extracted_sampler(kit, constants):
    data = constants["corners"]["ff_hot_high"]
    out_v = sizing.figures(kit, data, 13, 13, 0.5)["out_v"]
    hand = sizing.mirror_copy_ua(kit, data, 0.5, 13, out_v)
    assert hand > 260.0
    sizing.compare("MB current at ff_hot_high", hand, MEASURED_COPY_UA, 0.03)


# The 30 mismatch samples of both mismatch rows, the lines of
# spec/values.csv that signoff run signoff/sampler_sky130.toml wrote on
# commit 27f701c, with the mirror at L 1.0 um and the supply bench at the
# 25 ns test period.
SAMPLES = pathlib.Path(__file__).resolve().parent / "fixtures" / "sky130_mismatch_samples.csv"


def _sample_sigma(path, row, count=30):
    """Sample standard deviation of one row's mismatch samples."""
    with open(path, newline="") as handle:
        lines = list(csv.DictReader(handle))
    if not lines or set(lines[0]) != {"row", "where", "value", "unit", "netlist"}:
        raise ValueError(f"{path}: not the columns of a signoff values file")
    values = [float(line["value"]) for line in lines if line["row"] == row]
    if len(values) != count:
        raise ValueError(f"{path}: {len(values)} samples of {row}, not {count}")
    return statistics.stdev(values)


def test_hand_supply_sigma_against_the_samples(record):
    sampled = _sample_sigma(SAMPLES, "supply_current_mismatch")
    sizing.compare("supply current sigma at ff_hot_high", record["supply"]["sigma_ua"], sampled, 0.4)


def test_hand_bandwidth_sigma_against_the_samples(record):
    sampled = _sample_sigma(SAMPLES, "track_bandwidth_mismatch")
    sizing.compare("track bandwidth sigma at ss_hot_low", record["switch"]["mismatch"]["bandwidth_sigma_mhz"],
                   sampled, 0.4)


@pytest.mark.parametrize("hand", [1.0, 4.0])
def test_sigma_comparison_fails_at_a_factor_of_two(hand):
    with pytest.raises(sizing.SizingError, match="beyond"):
        sizing.compare("supply current sigma", hand, 2.0, 0.4)


def test_samples_missing_or_garbled_fail(tmp_path):
    with pytest.raises(FileNotFoundError):
        _sample_sigma(tmp_path / "absent.csv", "supply_current_mismatch")
    garbled = tmp_path / "garbled.csv"
    garbled.write_text("row,where,value,unit,netlist\nsupply_current_mismatch,ff_hot_high sample 1,high,uA,layout\n")
    with pytest.raises(ValueError):
        _sample_sigma(garbled, "supply_current_mismatch", count=1)
    short = tmp_path / "short.csv"
    short.write_text(SAMPLES.read_text().rsplit("\n", 2)[0] + "\n")
    with pytest.raises(ValueError, match="samples of"):
        _sample_sigma(short, "supply_current_mismatch")
    headless = tmp_path / "headless.csv"
    headless.write_text("supply_current_mismatch,ff_hot_high sample 1,280.0,uA,layout\n")
    with pytest.raises(ValueError, match="columns"):
        _sample_sigma(headless, "supply_current_mismatch")


def test_spread_follows_the_hand_formula(kit, constants):
    data = constants["corners"]["ff_hot_high"]
    length = kit.design["mirror_lengths_um"][0]
    table = data["mirror_mismatch"]
    index = table["l_um"].index(length)
    density = 20.0 / kit.design["finger_w_um"]
    gm_over_id = sizing._at_density(sizing.mirror_table(data, length), "gm_over_id_per_v", density)
    vgs = table["vsg_sigma_mv_um"][index] * 1e-3 / (kit.design["finger_w_um"] * length) ** 0.5
    assert sizing.mirror_spread(kit, data, length, 13) == pytest.approx(gm_over_id * vgs * (1 + 1 / 13) ** 0.5)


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
    del constants["corners"]["ss_hot_low"]["pmos_mirror"][-1]["drain_ff_um"]
    path = tmp_path / "incomplete.json"
    path.write_text(json.dumps(constants))
    with pytest.raises(sizing.SizingError, match="drain_ff_um"):
        sizing.load_constants(kit, path)


def test_constants_without_a_mirror_length(kit, tmp_path):
    constants = json.loads(sizing.constants_path(kit).read_text())
    del constants["corners"]["ff_hot_high"]["pmos_mirror"][-1]
    path = tmp_path / "short.json"
    path.write_text(json.dumps(constants))
    with pytest.raises(sizing.SizingError, match="pmos_mirror has no table at L"):
        sizing.load_constants(kit, path)


@pytest.mark.parametrize("value", [None, 0.0, -2.0, "wide", float("nan")])
def test_constants_mismatch_garbled_or_missing(kit, tmp_path, value):
    constants = json.loads(sizing.constants_path(kit).read_text())
    table = constants["corners"]["ff_hot_high"]["mirror_mismatch"]
    if value is None:
        del table["vsg_sigma_mv_um"]
    else:
        table["vsg_sigma_mv_um"][0] = value
    path = tmp_path / "mismatch.json"
    path.write_text(json.dumps(constants))
    with pytest.raises(sizing.SizingError, match="mirror_mismatch"):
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


# ----------------------------------------------------------------------
# SG13G2 track bandwidth against simulation
# ----------------------------------------------------------------------

# Track bandwidth of the SG13G2 sampler at ss_hot_low with the follower at
# 220 uA, 6 switch fingers and CB of 8 units: the spec item
# track_bandwidth of signoff run signoff/sampler_sg13g2.toml on commit
# 86322a7, and signoff sim signoff/sampler_sg13g2.toml track --schematic
# --corner ss_hot_low on the same tree.
SG13G2_EXTRACTED_TRACK_MHZ = 653.2
SG13G2_SCHEMATIC_TRACK_MHZ = 721.5


def test_sg13g2_hand_track_bandwidth_without_wiring_against_the_schematic(sg13g2, sg13g2_constants,
                                                                         sg13g2_record):
    hand = _bare_path(sg13g2, sg13g2_constants, sg13g2_record)["bandwidth_mhz"]
    sizing.compare("track bandwidth at ss_hot_low", hand, SG13G2_SCHEMATIC_TRACK_MHZ, TRACK_TOLERANCE)


def test_sg13g2_hand_track_bandwidth_against_the_extracted_sampler(sg13g2_record):
    hand = sg13g2_record["switch"]["hand"]["ss_hot_low"]["bandwidth_mhz"]
    sizing.compare("track bandwidth at ss_hot_low", hand, SG13G2_EXTRACTED_TRACK_MHZ, TRACK_TOLERANCE)


def test_sg13g2_follower_takes_the_current_that_the_wired_path_needs(sg13g2_record):
    follower = sg13g2_record["follower"]
    assert follower["mirror_ratio"] == 11
    assert follower["mismatch"]["bandwidth_less_three_sigma_mhz"] >= sizing.TARGET_MHZ
    assert sg13g2_record["supply"]["margin_ua"] > 0
