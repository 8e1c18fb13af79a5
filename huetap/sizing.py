# ----------------------------------------------------------------------
# sizing.py    Follower sizing and the design record
# ----------------------------------------------------------------------

import argparse
import json
import math
import pathlib
import sys

import numpy

from huetap import junctions, kits, netlist

# ----------------------------------------------------------------------
# Rows
# ----------------------------------------------------------------------

TARGET_MHZ        = 650.0
ROW_MHZ           = 500.0
TRACK_GAIN_ROW_DB = -2.5
FOLLOWER_GAIN_DB  = -2.0
SUPPLY_ROW_UA     = 300.0

# ----------------------------------------------------------------------
# Design choices
# ----------------------------------------------------------------------

SIZING_CORNER     = "ss_hot_low"
SUPPLY_CORNER     = "ff_hot_high"
HOLD_FF           = 267.0
EXTERNAL_LOAD_FF  = 30.0
ROUTE_FF          = 10.0
REFERENCE_UA      = 20.0
DRIVER_RESERVE_UA = 20.0
SIGMAS            = 3.0
RATIO_MAX         = 100
INPUT_HIGH_V      = 0.16
BOOST_FRACTION    = 0.85
HAND_TOLERANCE    = 0.20
BOLTZMANN         = 1.380649e-23

# The driver reserve is the driver's share of the supply bench at
# ff_hot_high, clocked at the 25 ns test period, with a quarter added and
# rounded up. With MB, MR, MCH and the inverters' sources each on a
# supply of their own, the extracted SKY130 sampler of the commit that set
# this reserve drew 15.9 uA beside MB and the reference, 10.6 uA of it
# through MCH as CB recharged. The switch gate takes that charge from CB
# in every track phase, so the share scales with the clock and not with
# the follower.

# Droop is held at the mean plus three sigma below this target, inside
# the 0.5 mV row. The trace reads the currents this long after the hold
# edge, the middle of the 200 ns window.
DROOP_TARGET_MV      = 0.45
DROOP_WINDOW_NS      = 200.0
LEAKAGE_TRACE_NS     = 100.0
REFERENCE_UNITS_MAX  = 6
HOLD_SIDE            = "HOLD-M"
LEAKAGE_DESIGN_KEYS  = ("hold_units", "reference_units", "hold_side_fingers")

# The route and substrate parts of the coupling to HOLD allow this length
# of HOLD wiring over bare substrate. The budget itself is the kit's.
HOLD_EXPOSED_UM    = 2.0

# Height of MF's source bar and well-tie row, past the finger width and
# the well enclosures, for the hand estimate of MF's well area.
TIE_ROW_UM        = 1.2

# HOLD's stated maximum external load, the release 2 comparator's input
# and route, sits in the track time constant beside CH.
LOAD_FF           = HOLD_FF + EXTERNAL_LOAD_FF

# Finger sizes and MF's current density are the kit table's design
# choices. The density sits close to the least current of the density
# scan written to the record, with a narrower MF than the least needs,
# because MF's n-well capacitance to the substrate grows with width and no
# schematic holds it.
#
# Source and drain junctions are counted from the areas and perimeters
# that huetap.netlist writes (huetap.junctions), at the kit's JUNCTION
# figures: the swept follower figures hold only the gate edges, and on
# kits whose models take strips of their own without areas, those strips.

CORNERS = ("tt", "ss_hot_low", "ss_cold_low", "ff_cold_high", "ff_hot_high")
PMOS_KEYS = ("id_per_w_ua_um", "gm_over_id_per_v", "vsg_v", "vdsat_v", "gds_us_um",
             "source_well_ff_um", "drain_ff_um")
NMOS_KEYS = ("w_um", "l_um", "boost_fraction", "vsb_v", "vth_v", "mu_cox_ua_v2")


class SizingError(Exception):
    pass


# ----------------------------------------------------------------------
# Device constants
# ----------------------------------------------------------------------

def constants_path(kit):
    return pathlib.Path(kits.__file__).parent / f"{kit.name}_devices.json"


def characterised_path(kit):
    return pathlib.Path(kits.__file__).parent / f"{kit.name}_characterised.json"


def _optional_json(path, what):
    """A generated kit file, or None where it is not written yet."""
    path = pathlib.Path(path)
    if not path.is_file():
        return None
    try:
        return json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise SizingError(f"{what} {path} are not read: {error}") from None


def load_characterised(kit, path=None):
    """The kit's characterised figures of the extracted sampler, or None before its first run."""
    path = pathlib.Path(path or characterised_path(kit))
    found = _optional_json(path, "characterised figures")
    if found is None:
        return None
    for key in ("runs", "pedestal", "noise", "distortion_db"):
        if not isinstance(found, dict) or key not in found:
            raise SizingError(f"characterised figures {path} hold no '{key}'")
    if found.get("kit") != kit.name:
        raise SizingError(f"characterised figures {path} are for kit '{found.get('kit')}'")
    return found


def _require(table, key, where):
    if not isinstance(table, dict) or key not in table:
        raise SizingError(f"device constants: {where} has no '{key}'")
    return table[key]


def _same(first, second):
    return abs(first - second) < 1e-9


def _number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def _check_pmos(table, where):
    lengths = {len(_require(table, key, where)) for key in PMOS_KEYS}
    if len(lengths) != 1:
        raise SizingError(f"device constants: {where} columns differ in length")
    if not all(_number(value) for key in PMOS_KEYS for value in table[key]):
        raise SizingError(f"device constants: {where} holds a value that is not a number")


def _check_mismatch(table, mirror_lengths, where):
    lengths = _require(table, "l_um", where)
    sigmas = _require(table, "vsg_sigma_mv_um", where)
    if not isinstance(lengths, list) or not isinstance(sigmas, list) or len(lengths) != len(sigmas):
        raise SizingError(f"device constants: {where} lengths and spreads differ in length")
    if not all(_number(value) and value > 0 for value in sigmas):
        raise SizingError(f"device constants: {where} holds a spread that is not a positive number")
    for length in mirror_lengths:
        if not any(_same(length, value) for value in lengths):
            raise SizingError(f"device constants: {where} has no spread at L {length} um")


def load_constants(kit, path=None):
    """Device constants written by tools/sweep_devices.py, checked whole."""
    path = pathlib.Path(path or constants_path(kit))
    switch_size = (kit.design["switch"]["w_um"], kit.design["switch"]["l_um"])
    mirror_lengths = kit.design["mirror_lengths_um"]
    if not path.is_file():
        raise SizingError(f"device constants {path} not found; run tools/sweep_devices.py")
    try:
        constants = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise SizingError(f"device constants {path} are not valid JSON: {error}") from None

    corners = _require(constants, "corners", str(path))
    for corner in CORNERS:
        data = _require(corners, corner, "corners")
        for key in ("vdd_v", "pmos_follower", "pmos_mirror", "nmos_switch"):
            _require(data, key, corner)
        _check_pmos(data["pmos_follower"], f"{corner}.pmos_follower")
        mirrors = data["pmos_mirror"]
        if not isinstance(mirrors, list):
            raise SizingError(f"device constants: {corner}.pmos_mirror is not a list of lengths")
        swept = [_require(table, "l_um", f"{corner}.pmos_mirror") for table in mirrors]
        for length in mirror_lengths:
            if not any(_same(length, value) for value in swept):
                raise SizingError(f"device constants: {corner}.pmos_mirror has no table at "
                                  f"L {length} um")
        for table, length in zip(mirrors, swept):
            _check_pmos(table, f"{corner}.pmos_mirror at L {length} um")
        _check_mismatch(_require(data, "mirror_mismatch", corner), mirror_lengths,
                        f"{corner}.mirror_mismatch")
        switch = data["nmos_switch"]
        for key in NMOS_KEYS:
            _require(switch, key, f"{corner}.nmos_switch")
        if (switch["w_um"], switch["l_um"]) != switch_size:
            raise SizingError(f"device constants: {corner}.nmos_switch is not a "
                              f"{switch_size[0]}/{switch_size[1]} um finger")

    # well capacitance to the substrate
    well = constants.get("well_substrate")
    if well is not None:
        for key in ("area_af_um2", "perimeter_af_um", "per_well_af"):
            value = _require(well, key, "well_substrate")
            if not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
                raise SizingError(f"device constants: well_substrate.{key} is not a number")
        for corner in CORNERS:
            corners[corner]["well_substrate"] = well
    return constants


def _at_density(table, key, density):
    densities = table["id_per_w_ua_um"]
    if not densities[0] <= density <= densities[-1]:
        raise SizingError(f"current density {density:.3g} uA/um is outside the swept "
                          f"{densities[0]} to {densities[-1]} uA/um")
    return float(numpy.interp(math.log(density), numpy.log(densities), table[key]))


# ----------------------------------------------------------------------
# Switch estimate
# ----------------------------------------------------------------------

def switch_ron(kit, data, vsb, fingers=None, boost=BOOST_FRACTION):
    """Channel resistance of one boosted switch device at one corner.

    Without a finger count this is the first-cut switch of the kit table.
    """
    table = data["nmos_switch"]
    if not table["vsb_v"][0] <= vsb <= table["vsb_v"][-1]:
        raise SizingError(f"switch source at {vsb:.3f} V is outside the swept body bias")
    fractions = table["boost_fraction"]
    if not fractions[0] - 0.05 <= boost <= fractions[-1] + 0.05:
        raise SizingError(f"boost fraction {boost:.3f} is outside the swept drives")
    vth = float(numpy.interp(vsb, table["vsb_v"], table["vth_v"]))
    by_drive = [float(numpy.interp(vsb, table["vsb_v"], column))
                for column in zip(*table["mu_cox_ua_v2"])]
    mu_cox = float(numpy.interp(boost, fractions, by_drive)) * 1e-6
    switch = kit.design["switch"]
    ratio = switch["w_um"] * (fingers or switch["fingers"]) / switch["l_um"]
    drive = boost * data["vdd_v"] - vth
    if drive <= 0:
        raise SizingError(f"boosted switch does not turn on: drive {drive:.3f} V")
    return 1.0 / (mu_cox * ratio * drive), vth, mu_cox


# ----------------------------------------------------------------------
# Follower figures
# ----------------------------------------------------------------------

def drain_junction_ff(kit, fingers, mirror):
    """MF's (VSS to its well on OUT) or MB's (OUT to VDD) drain junction on OUT.

    This is the drawn drain's junction less the one-finger devices' that
    the swept figures already hold, both without their gate edges, which
    the sweep holds too. MB is the mirror's two output rows.
    """
    finger = kit.design["finger_w_um"]
    device = {"w_um": finger, "fingers": fingers}
    islands = junctions.mirror_islands(fingers) if mirror else None
    drawn = junctions.terminals(kit, device, islands=islands, name="MB" if mirror else "MF")["drain"]
    swept = junctions.unlisted(kit, finger)
    return (junctions.capacitance_ff(kit, "pmos", drawn, gate_edge=False)
            - fingers * junctions.capacitance_ff(kit, "pmos", swept, gate_edge=False))


# ----------------------------------------------------------------------
# Bias mirror
# ----------------------------------------------------------------------

def mirror_table(data, length):
    """The swept mirror figures at one gate length."""
    for table in data["pmos_mirror"]:
        if _same(table["l_um"], length):
            return table
    raise SizingError(f"the mirror is not swept at L {length} um")


def mirror_spread(kit, data, length, ratio):
    """One sigma of the follower current over its nominal, from MR and MB.

    The kit's spread of |VGS| at the reference current, scaled by gate
    area, is taken to current through the diode's gm/Id. MR is one
    finger and MB ratio fingers, each finger drawing on its own.
    """
    table = data["mirror_mismatch"]
    index = next(i for i, value in enumerate(table["l_um"]) if _same(value, length))
    finger = kit.design["finger_w_um"]
    density = REFERENCE_UA / finger
    vgs_sigma = table["vsg_sigma_mv_um"][index] * 1e-3 / math.sqrt(finger * length)
    gm_over_id = _at_density(mirror_table(data, length), "gm_over_id_per_v", density)
    return gm_over_id * vgs_sigma * math.sqrt(1 + 1 / ratio)


def mirror_copy_ua(kit, data, length, ratio, out_v):
    """MB's current at a corner, with its drain-source voltage off MR's.

    MR's drain sits at its own gate, MB's at the follower output, so MB's
    drain conductance moves its copy off the ratio.
    """
    table = mirror_table(data, length)
    density = REFERENCE_UA / kit.design["finger_w_um"]
    modulation = _at_density(table, "gds_us_um", density) / density
    difference = (data["vdd_v"] - out_v) - _at_density(table, "vsg_v", density)
    return ratio * REFERENCE_UA * (1 + modulation * difference)


def figures(kit, data, ratio, fingers, length, scale=1.0):
    """Hand figures of the follower and the track path at one corner.

    The follower's output conductance is gm plus both drain conductances:
    MF's well is on its source, so there is no body term, and at L 0.15
    the drain conductances add a tenth to a fifth to gm across the corners.
    A scale other than one moves the current alone, as mismatch does.
    """
    follower, mirror = data["pmos_follower"], mirror_table(data, length)
    current = ratio * REFERENCE_UA * 1e-6 * scale
    finger = kit.design["finger_w_um"]
    width_follower = fingers * finger
    width_source = ratio * finger
    density_follower = current * 1e6 / width_follower
    density_mirror = REFERENCE_UA / finger

    gm = _at_density(follower, "gm_over_id_per_v", density_follower) * current
    gds = (_at_density(follower, "gds_us_um", density_follower) * width_follower
           + _at_density(mirror, "gds_us_um", density_mirror) * width_source) * 1e-6
    conductance = gm + gds

    # output node
    parts = {
        "mf_source_well": _at_density(follower, "source_well_ff_um", density_follower) * width_follower,
        "mb_drain":       _at_density(mirror, "drain_ff_um", density_mirror) * width_source,
        "mf_drain_junction": drain_junction_ff(kit, fingers, mirror=False),
        "mb_drain_junction": drain_junction_ff(kit, ratio, mirror=True),
        "route":          ROUTE_FF,
        "mf_well_substrate": well_substrate_ff(kit, data, fingers),
    }
    output = sum(parts.values())

    # The switch source is taken at the follower output with IN at 0 V,
    # the bias of the bandwidth bench; IN at +160 mV raises its threshold.
    vout = _at_density(follower, "vsg_v", density_follower)
    ron, vth, mu_cox = switch_ron(kit, data, vout)
    hold = LOAD_FF * 1e-15
    tau_follower = (hold + output * 1e-15) / conductance
    # The path carries the kit's extracted wiring where it has a table:
    # S and BOT in place of the route allowance, and HOLD's beside CH.
    wiring = _wiring(kit, {"output_parts_ff": parts})
    tau = ((1 / conductance + ron) * (hold + wiring["HOLD"] * 1e-15)
           + (output + wiring["S"]) * 1e-15 / conductance)

    # headroom
    vout_high = vout + INPUT_HIGH_V
    headroom = data["vdd_v"] - vout_high - _at_density(mirror, "vdsat_v", density_mirror)

    return {
        "current_ua":             current * 1e6,
        "density_ua_um":          density_follower,
        "gm_ms":                  gm * 1e3,
        "gds_ms":                 gds * 1e3,
        "gain_db":                20 * math.log10(gm / conductance),
        "output_ff":              output,
        "output_parts_ff":        parts,
        "out_v":                  vout,
        "switch_ron_ohm":         ron,
        "switch_vth_v":           vth,
        "switch_mu_cox_ua_v2":    mu_cox * 1e6,
        "follower_bandwidth_mhz": 1 / (2 * math.pi * tau_follower) / 1e6,
        "bandwidth_mhz":          1 / (2 * math.pi * tau) / 1e6,
        "mb_headroom_v":          headroom,
    }


def supply_estimate(current_ua):
    """Mean VDD current: the reference leaves IBIAS through MR, so it counts once."""
    return current_ua + REFERENCE_UA + DRIVER_RESERVE_UA


def follower_needed_mhz(data, path_mhz, ron):
    """Follower bandwidth into CH, CL and CP for the whole path to reach path_mhz."""
    tau = 1 / (2 * math.pi * path_mhz * 1e6)
    tau_follower = tau - ron * LOAD_FF * 1e-15
    if tau_follower <= 0:
        raise SizingError(f"the switch alone is slower than {path_mhz:.0f} MHz")
    return 1 / (2 * math.pi * tau_follower) / 1e6


def fingers_for(kit, ratio):
    return math.ceil(ratio * REFERENCE_UA / kit.design["density_ua_um"]
                     / kit.design["finger_w_um"] - 1e-9)


def well_size_um(kit, fingers):
    """Hand estimate of MF's n-well width and height from the finger pitch."""
    design = kit.design
    inner, outer = (width * kit.dbu_um for width in kit.source_drain_dbu())
    length = fingers * design["follower_l_um"] + (fingers - 1) * inner + 2 * outer
    enclosure = kit.rule("nwell.pdiffusion_enclosure")
    return length + 2 * enclosure, design["finger_w_um"] + 2 * enclosure + TIE_ROW_UM


def well_substrate_ff(kit, data, fingers):
    """MF's n-well capacitance to the substrate where no simulation holds it.

    Kits whose extraction holds it carry no well_substrate figures, and
    the estimate is zero there.
    """
    well = data.get("well_substrate")
    if well is None:
        return 0.0
    width, height = well_size_um(kit, fingers)
    return (well["area_af_um2"] * width * height + well["perimeter_af_um"] * 2 * (width + height)
            + well["per_well_af"]) / 1000


def _scan(kit, data, target_mhz, length):
    """Least follower current for the target, against current density."""
    follower, mirror = data["pmos_follower"], mirror_table(data, length)
    rows = []
    finger = kit.design["finger_w_um"]
    density_mirror = REFERENCE_UA / finger
    mirror_ff_per_ua = _at_density(mirror, "drain_ff_um", density_mirror) * finger / REFERENCE_UA
    mirror_us_per_ua = _at_density(mirror, "gds_us_um", density_mirror) * finger / REFERENCE_UA
    well_ff_per_um = (well_substrate_ff(kit, data, 2) - well_substrate_ff(kit, data, 1)) / finger
    # junctions per finger of a long row, their strip pattern repeating every four fingers
    mf_junction_per_um = (drain_junction_ff(kit, 8, False) - drain_junction_ff(kit, 4, False)) / 4 / finger
    mirror_ff_per_ua += (drain_junction_ff(kit, 8, True) - drain_junction_ff(kit, 4, True)) / 4 / REFERENCE_UA
    for density in follower["id_per_w_ua_um"]:
        vout = _at_density(follower, "vsg_v", density)
        ron = switch_ron(kit, data, vout)[0]
        tau = 1 / (2 * math.pi * target_mhz * 1e6) - ron * LOAD_FF * 1e-15
        follower_per_ua = (_at_density(follower, "gm_over_id_per_v", density)
                           + _at_density(follower, "gds_us_um", density) / density)
        conductance_per_ua = (follower_per_ua + mirror_us_per_ua) * 1e-6
        capacitance_per_ua = (_at_density(follower, "source_well_ff_um", density) / density
                              + mirror_ff_per_ua + (well_ff_per_um + mf_junction_per_um) / density) * 1e-15
        spare = conductance_per_ua * tau - capacitance_per_ua
        current = (LOAD_FF + ROUTE_FF) * 1e-15 / spare if tau > 0 and spare > 0 else None
        rows.append({"density_ua_um": density,
                     "current_ua": round(current, 1) if current else None})
    return rows


# ----------------------------------------------------------------------
# Capacitors
# ----------------------------------------------------------------------

def mim_ff(kit, units, passive="typical"):
    """Capacitance of MIM units of the kit's unit size at a passive corner."""
    mim = kit.mim
    side = kit.switch["mim_unit_um"] + kits.side_offset_um(mim, passive)
    unit = mim["area_ff_um2"][passive] * side * side + mim["perimeter_ff_um"][passive] * 4 * side
    return units * unit


def hold_ff(kit, corner):
    """CH at a corner's passive skew; kits without a MIM table use the plan's CH."""
    if kit.mim is None:
        return HOLD_FF
    return mim_ff(kit, kit.switch["hold_units"], kit.passives[corner])


# ----------------------------------------------------------------------
# Switch loads
# ----------------------------------------------------------------------

def _gate_ff(kit, w_um, l_um, fingers):
    table = kit.switch
    return fingers * w_um * (l_um * table["gate_ff_um2"] + 2 * table["overlap_ff_um"])


def _driver(kit, name):
    kind, w_um, l_um, fingers = kit.driver[name]
    return {"kind": kind, "w_um": w_um, "l_um": l_um, "fingers": fingers}


def _switch_stage(kit, fingers, series):
    switch = kit.design["switch"]
    return {"topology": "t_switch" if series == 2 else "single",
            "body": kit.switch["body"],
            "ms": {"w_um": switch["w_um"], "l_um": switch["l_um"], "fingers": fingers},
            "driver": {name: _driver(kit, name) for name in kit.driver}}


def junction_ff(kit, fingers, series, net):
    """Source and drain junctions of the switch's devices on one net.

    The areas and perimeters are those that the netlist writes. A drain or
    source counts where it or its device's bulk is on the net and the
    other is not; one tied to its own bulk has no junction to charge.
    """
    total = 0.0
    for name, kind, device, drain, _, source, bulk, drain_even in netlist.switch_devices(
            _switch_stage(kit, fingers, series)):
        ends = junctions.terminals(kit, device, drain_even, name=name)
        for terminal, side in ((drain, ends["drain"]), (source, ends["source"])):
            if terminal != bulk and net in (terminal, bulk):
                total += junctions.capacitance_ff(kit, kind, side)
    return total


def gate_load_ff(kit, fingers, series):
    """CG: every gate and junction that CB charges, beside the switch gates."""
    switch = kit.design["switch"]
    load = series * _gate_ff(kit, switch["w_um"], switch["l_um"], fingers)
    for name in ("MBIN", "MCH"):
        device = _driver(kit, name)
        load += _gate_ff(kit, device["w_um"], device["l_um"], device["fingers"])
    return load + junction_ff(kit, fingers, series, "G")


def top_plate_ff(kit, fingers, series):
    """CB's top plate: the P+ junctions of the devices in its own well."""
    return junction_ff(kit, fingers, series, "CT")


def array_columns(units):
    """Columns of a MIM array as the generator lays it: the fewest at or
    above the square root that divide the units into whole rows."""
    columns = math.ceil(math.sqrt(units))
    while units % columns:
        columns += 1
    return columns


def bootstrap(kit, fingers, series):
    """CB in MIM units for the boost fraction target, and the fraction it gives.

    A count that fills no array within one column of square is rounded
    up, because a prime count is laid as one long row that widens the
    block and lengthens BOT.
    """
    target = kit.switch["boost_target"]
    load = gate_load_ff(kit, fingers, series) + top_plate_ff(kit, fingers, series)
    need = target / (1 - target) * load
    units = math.ceil(need / mim_ff(kit, 1) - 1e-9)
    while array_columns(units) > math.ceil(math.sqrt(units)) + 1:
        units += 1
    capacitance = mim_ff(kit, units)
    return {"units": units, "ff": capacitance, "gate_load_ff": load,
            "boost_fraction": capacitance / (capacitance + load)}


# ----------------------------------------------------------------------
# Feedthrough coupling
# ----------------------------------------------------------------------

def coupling(kit, fingers, series, exposed_um=HOLD_EXPOSED_UM, reference_units=None):
    """The three parts of the coupling to HOLD, in fF, for one topology.

    A single switch couples through its interleaved source and drain
    strips along its whole width. A T-switch's midpoint sits on CREF
    while holding, so its strips couple to HOLD only through that divider.
    """
    table = kit.coupling
    width = kit.design["switch"]["w_um"] * fingers
    strips = table["strap_af_um"] * width / 1000
    if series == 1:
        straps = strips
    else:
        reference = mim_ff(kit, reference_units or kit.switch["reference_units"], "low")
        straps = strips * strips / (reference + strips)
    return {
        "switch_straps":  straps,
        "follower_route": table["route_af_um"] * exposed_um / 1000,
        "substrate":      table["substrate_af_um"] * exposed_um / 1000,
    }


def topology(kit, fingers):
    """Single switch where its estimate fits the budget, else a T-switch."""
    single = sum(coupling(kit, fingers, 1).values())
    return (1 if single <= kit.switch["coupling_budget_ff"] else 2), single


# ----------------------------------------------------------------------
# Track path
# ----------------------------------------------------------------------

def _wiring(kit, follower):
    """Wiring beyond the follower's route allowance on S, HOLD and M, in fF.

    The kit's extracted wiring replaces the allowance on S, where BOT's
    bottom plate also sits while tracking. A kit without it adds none.
    """
    if kit.wiring is None:
        return {"S": 0.0, "HOLD": 0.0, "M": 0.0}
    for net in ("S", "BOT", "HOLD", "M"):
        if net not in kit.wiring:
            raise SizingError(f"kit {kit.name} WIRING table has no '{net}'")
    route = follower["output_parts_ff"]["route"]
    return {"S": kit.wiring["S"] + kit.wiring["BOT"] - route, "HOLD": kit.wiring["HOLD"],
            "M": kit.wiring["M"]}


def path(kit, data, corner, follower, fingers, series, boost):
    """Track bandwidth from the follower's figures and the sized switch.

    A switch body on VSS sits the follower output below the source; a
    body on BOT follows the source while tracking.
    """
    vsb = 0.0 if kit.switch["body"] == "BOT" else follower["out_v"]
    ron = switch_ron(kit, data, vsb, fingers, boost)[0]
    conductance = (follower["gm_ms"] + follower["gds_ms"]) * 1e-3
    nets = ("S", "M", "HOLD") if series == 2 else ("S", "HOLD")
    junction = {net: junction_ff(kit, fingers, series, net) for net in nets}
    wiring = _wiring(kit, follower)
    output = (follower["output_ff"] + junction["S"] + wiring["S"]) * 1e-15
    hold = (hold_ff(kit, corner) + EXTERNAL_LOAD_FF + junction["HOLD"] + wiring["HOLD"]) * 1e-15
    middle = (junction.get("M", 0.0) + wiring["M"]) * 1e-15 if series == 2 else 0.0
    tau = (1 / conductance + series * ron) * hold + output / conductance + ron * middle
    return {"ron_ohm": ron, "series": series, "fingers": fingers,
            "hold_ff": hold * 1e15, "junction_ff": junction, "wiring_ff": wiring,
            "bandwidth_mhz": 1 / (2 * math.pi * tau) / 1e6}


def pedestal(kit, data, corner, follower, fingers, series, boost):
    """Hand pedestal at HOLD, unloaded, for IN at 0 V, in mV.

    The device next to HOLD dumps its whole channel charge there, not
    half: the middle node of a T-switch is a few tens of fF, so the half
    that it takes keeps the device on and passes on to HOLD. Its overlap
    on HOLD sees the whole gate swing, from the boosted gate to VSS. Both
    parts grow with VDD at the rate given per 100 mV.
    """
    vsb = 0.0 if kit.switch["body"] == "BOT" else follower["out_v"]
    _, vth, _ = switch_ron(kit, data, vsb, fingers, boost)
    switch = kit.design["switch"]
    width = switch["w_um"] * fingers
    channel_ff = kit.switch["gate_ff_um2"] * width * switch["l_um"]
    overlap_ff = kit.switch["overlap_ff_um"] * width
    hold = path(kit, data, corner, follower, fingers, series, boost)["hold_ff"] - EXTERNAL_LOAD_FF
    drive = boost * data["vdd_v"]
    channel_fc = channel_ff * (drive - vth)
    overlap_fc = overlap_ff * (follower["out_v"] + drive)
    return {
        "corner":          corner,
        "hold_ff":         hold,
        "channel_fc":      channel_fc,
        "overlap_fc":      overlap_fc,
        "pedestal_mv":     -1e3 * (channel_fc + overlap_fc) / hold,
        "per_100mv_vdd_mv": -100.0 * (channel_ff + overlap_ff) * boost / hold,
    }


# ----------------------------------------------------------------------
# Droop
# ----------------------------------------------------------------------

def leakage_path(kit):
    return pathlib.Path(kits.__file__).parent / f"{kit.name}_leakage.json"


def load_leakage(kit, path=None):
    """The kit's traced leakage paths out of HOLD, or None where none is traced."""
    path = pathlib.Path(path or leakage_path(kit))
    found = _optional_json(path, "leakage paths")
    if found is None:
        return None
    if not isinstance(found, dict) or found.get("kit") != kit.name:
        raise SizingError(f"leakage paths {path} are not for kit '{kit.name}'")
    for key, inner in (("condition", ("corner", "temp_c")), ("design", LEAKAGE_DESIGN_KEYS),
                       ("steps_mv", ("HOLD", "M")), ("split_pa", ("HOLD", "MIDPOINT")),
                       ("hold_side", ("log_sigma", "bias_v")), ("levels_v", ("trace",))):
        for name in inner:
            if not isinstance(found.get(key), dict) or name not in found[key]:
                raise SizingError(f"leakage paths {path} hold no {key}.{name}")
    for key in ("thermal_v", "paths"):
        if key not in found:
            raise SizingError(f"leakage paths {path} hold no {key}")
    if not any(row.get("pair") == HOLD_SIDE for row in found["paths"]):
        raise SizingError(f"leakage paths {path} hold no {HOLD_SIDE} device")
    return found


def midpoint_ff(kit, units, passive, fingers):
    """The midpoint node while holding: CREF, M's junctions and its wiring."""
    return mim_ff(kit, units, passive) + junction_ff(kit, fingers, 2, "M") + _wiring_on(kit, "M")


def _wiring_on(kit, net):
    return 0.0 if kit.wiring is None else kit.wiring[net]


def droop_spreads(kit, data, mf, current_ua, mirror_sigma, characterised):
    """Spreads that every hold-side finger shares, in mV one sigma.

    The held level moves with MF's |VGS| and with the mirror's current,
    MF's spread taken from the kit's PMOS constant at its shortest swept
    length. M moves against HOLD by the spread of both pedestals, taken as
    the square root of two times the characterised pedestal's spread at
    tt, where the kit has one.
    """
    table = data["mirror_mismatch"]
    shortest = min(range(len(table["l_um"])), key=lambda index: table["l_um"][index])
    area = mf["fingers"] * mf["w_um"] * mf["l_um"]
    vsg_mv = table["vsg_sigma_mv_um"][shortest] / math.sqrt(area)
    density = current_ua / (mf["fingers"] * mf["w_um"])
    mirror_mv = 1e3 * mirror_sigma / _at_density(data["pmos_follower"], "gm_over_id_per_v", density)
    across = None
    if characterised is not None:
        across = math.sqrt(2) * characterised["pedestal"]["mismatch_at_tt"]["sigma_mv"]
    return {"level_mv": math.hypot(vsg_mv, mirror_mv), "mf_vsg_mv": vsg_mv, "mirror_mv": mirror_mv,
            "across_mv": across or 0.0, "across_source": "characterised pedestal at tt" if across else None}


def droop(kit, leakage, fingers, reference_units, spreads=None):
    """Droop over the window at the traced corner, mean and sigma over mismatch.

    The hold-side device leaks in subthreshold with its gate on VSS, so
    its current follows the voltage between HOLD and M as one less the
    exponential of that voltage over kT/q, and the lower of the two as
    its source. M's step at the hold edge is the traced charge on the
    midpoint over its capacitance with the units given, and the currents
    into the midpoint raise it until the middle of the window. Each finger
    draws its own threshold, so its current spreads lognormally.
    """
    design = leakage["design"]
    passive = kit.passives[leakage["condition"]["corner"]]
    thermal = leakage["thermal_v"]
    traced = [row for row in leakage["paths"] if row["pair"] == HOLD_SIDE]

    # midpoint level against HOLD, traced and with the units given
    traced_ff = midpoint_ff(kit, design["reference_units"], passive, design["hold_side_fingers"])
    middle_ff = midpoint_ff(kit, reference_units, passive, fingers)
    charge_fc = leakage["steps_mv"]["M"] * traced_ff
    into_middle = sum(value for pair, value in leakage["split_pa"]["MIDPOINT"].items() if pair != HOLD_SIDE)
    rise_mv = into_middle * 1e-12 * (LEAKAGE_TRACE_NS - 2.0) * 1e-9 / (middle_ff * 1e-15) * 1e3
    across_mv = charge_fc / middle_ff - leakage["steps_mv"]["HOLD"] + rise_mv
    level = leakage["levels_v"]["trace"]
    traced_across_mv = 1e3 * (level["M"] - level["HOLD"])
    if traced_across_mv == 0:
        raise SizingError("the trace holds M exactly at HOLD, so the hold-side current has no scale")

    # one finger's current, scaled from the traced bias
    finger_pa = sum(abs(row["channel_pa"]) for row in traced) / len(traced)
    source_slope = sum(row["source_gm_over_id"] for row in traced) / len(traced)
    saturated_pa = finger_pa / (1 - math.exp(-abs(traced_across_mv) * 1e-3 / thermal))
    source_shift = 1e-3 * (min(across_mv, 0.0) - min(traced_across_mv, 0.0))
    current_pa = (saturated_pa * math.exp(-source_shift * source_slope)
                  * (1 - math.exp(-abs(across_mv) * 1e-3 / thermal)))

    # other paths on HOLD, as traced
    channel_into_hold = sum(row["into_pa"].get("hold", 0.0) for row in traced)
    other_pa = sum(leakage["split_pa"]["HOLD"].values()) - channel_into_hold

    # lognormal fingers, and the level and M against HOLD, which every
    # finger shares
    sigma = leakage["hold_side"]["log_sigma"]
    spread = math.exp(sigma * sigma / 2)
    mean_pa = fingers * current_pa * spread + abs(other_pa)
    own_pa = math.sqrt(fingers) * current_pa * spread * math.sqrt(math.exp(sigma * sigma) - 1)
    spreads = spreads or {"level_mv": 0.0, "across_mv": 0.0}
    level_pa = fingers * current_pa * spread * source_slope * spreads["level_mv"] * 1e-3
    across_pa = (fingers * spread * saturated_pa * math.exp(-source_shift * source_slope)
                 * math.exp(-abs(across_mv) * 1e-3 / thermal) / thermal * spreads["across_mv"] * 1e-3)
    sigma_pa = math.sqrt(own_pa ** 2 + level_pa ** 2 + across_pa ** 2)
    corner = leakage["condition"]["corner"]
    hold = (hold_ff(kit, corner) + junction_ff(kit, fingers, 2, "HOLD") + _wiring_on(kit, "HOLD")) * 1e-15
    per_pa = 1e-12 * DROOP_WINDOW_NS * 1e-9 / hold * 1e3
    mean_mv, sigma_mv = mean_pa * per_pa, sigma_pa * per_pa
    return {
        "corner":             corner,
        "temp_c":             leakage["condition"]["temp_c"],
        "reference_units":    reference_units,
        "midpoint_ff":        middle_ff,
        "hold_ff":            hold * 1e15,
        "m_above_hold_mv":    across_mv,
        "finger_pa":          current_pa,
        "finger_log_sigma":   sigma,
        "spreads_mv":         spreads,
        "mean_mv":            mean_mv,
        "sigma_mv":           sigma_mv,
        "three_sigma_mv":     mean_mv + SIGMAS * sigma_mv,
        "target_mv":          DROOP_TARGET_MV,
        "margin_mv":          DROOP_TARGET_MV - mean_mv - SIGMAS * sigma_mv,
    }


def choose_reference(kit, leakage, fingers, spreads=None):
    """CREF units whose droop, mean plus three sigma, is least."""
    options = [droop(kit, leakage, fingers, units, spreads) for units in range(1, REFERENCE_UNITS_MAX + 1)]
    return min(options, key=lambda option: (option["three_sigma_mv"], option["reference_units"]))


def leakage_split(leakage):
    """The traced currents into HOLD and the midpoint, by device pair, in pA."""
    condition = leakage["condition"]
    return {"corner": condition["corner"], "temp_c": condition["temp_c"],
            "input_v": condition.get("input_v"), "design": leakage["design"],
            "steps_mv": leakage["steps_mv"], "into_pa": leakage["split_pa"]}


def hold_for_bound(record, measured, bound, corner, power):
    """The CH that brings a held figure to its bound, and its cost.

    The figure falls as the hold node's capacitance to the given power:
    one half for the held noise, whose shares from the follower and the
    switch both go as the square root, and one for the pedestal spread of
    today's switch, whose charge spread is fixed. The bandwidth is the hand
    figure at the sizing corner with that CH at today's follower current,
    and the current is what restores today's bandwidth with every width
    and conductance of the track path scaled alike.
    """
    if measured <= 0 or bound <= 0 or power <= 0:
        raise SizingError("a figure, its bound and its power must be positive")
    switch = record["switch"]
    node = switch["hand"][corner]["hold_ff"] - EXTERNAL_LOAD_FF
    hold = switch["hold"]["ff"][corner]
    needed = hold + node * ((measured / bound) ** (1 / power) - 1)
    units = max(switch["hold"]["units"],
                math.ceil(needed / (hold / switch["hold"]["units"]) - 1e-9))

    sized = switch["hand"][SIZING_CORNER]
    follower = record["follower"]["hand"][SIZING_CORNER]
    conductance = (follower["gm_ms"] + follower["gds_ms"]) * 1e-3
    added = switch["hold"]["ff"][SIZING_CORNER] * (units / switch["hold"]["units"] - 1) * 1e-15
    tau = 1 / (2 * math.pi * sized["bandwidth_mhz"] * 1e6)
    longer = tau + (1 / conductance + sized["series"] * sized["ron_ohm"]) * added
    current = record["follower"]["current_ua"]
    extra = current * (longer / tau - 1)
    return {
        "corner":             corner,
        "measured":           measured,
        "bound":              bound,
        "hold_ff_needed":     needed,
        "hold_units":         units,
        "bandwidth_mhz_now":  sized["bandwidth_mhz"],
        "bandwidth_mhz":      1 / (2 * math.pi * longer) / 1e6,
        "follower_ua":        current + extra,
        "supply_ua":          record["supply"]["estimate_ua"] + extra,
    }


def fewest_fingers(kit, constants, follower_hand, target_mhz, series):
    """Fewest switch fingers, with their CB, for the target at the sizing corner.

    Where no count up to the kit's largest reaches the target, the largest
    is taken.
    """
    data = constants["corners"][SIZING_CORNER]
    for fingers in range(1, kit.switch["fingers_max"] + 1):
        cap = bootstrap(kit, fingers, series)
        sized = path(kit, data, SIZING_CORNER, follower_hand[SIZING_CORNER], fingers, series,
                     cap["boost_fraction"])
        if sized["bandwidth_mhz"] >= target_mhz:
            break
    return fingers, cap


def size_switch(kit, constants, follower_hand, target_mhz, leakage=None, spreads=None):
    """Topology, finger count and CB for the track target at the sizing corner.

    The single switch is sized first, and its coupling at that size
    decides whether a T-switch is sized in its place.
    """
    corners = constants["corners"]
    fingers, cap = fewest_fingers(kit, constants, follower_hand, target_mhz, 1)
    series, single_ff = topology(kit, fingers)
    if series == 2:
        fingers, cap = fewest_fingers(kit, constants, follower_hand, target_mhz, 2)
    hand = {corner: path(kit, corners[corner], corner, follower_hand[corner], fingers, series,
                         cap["boost_fraction"]) for corner in CORNERS}
    # CREF sets the midpoint's level against HOLD while holding, so it is
    # sized on the traced leakage where the kit has a trace.
    leakage = leakage if series == 2 else None
    held = choose_reference(kit, leakage, fingers, spreads) if leakage else None
    units = held["reference_units"] if held else kit.switch["reference_units"]
    parts = coupling(kit, fingers, series, reference_units=units)
    reference = {"units": units, "ff": mim_ff(kit, units)} if series == 2 else None
    switch = kit.design["switch"]
    return {
        "topology":        "t_switch" if series == 2 else "single",
        "body":            kit.switch["body"],
        "ms":              {"w_um": switch["w_um"], "l_um": switch["l_um"], "fingers": fingers},
        "driver":          {name: _driver(kit, name) for name in kit.driver},
        "bootstrap":       cap,
        "reference":       reference,
        "hold":            {"units": kit.switch["hold_units"], "unit_um": kit.switch["mim_unit_um"],
                            "ff": {corner: hold_ff(kit, corner) for corner in CORNERS}},
        "coupling_ff":     {"budget": kit.switch["coupling_budget_ff"], "single_switch_estimate": single_ff,
                            "parts": parts, "total": sum(parts.values())},
        "hand":            hand,
        "path_bandwidth_mhz_sized": hand[SIZING_CORNER]["bandwidth_mhz"],
        "target_met":      hand[SIZING_CORNER]["bandwidth_mhz"] >= target_mhz,
        "ktc_noise_uv":    math.sqrt(BOLTZMANN * 300.15 / (hold_ff(kit, "tt") * 1e-15)) * 1e6,
        "pedestal_hand":   pedestal(kit, corners["tt"], "tt", follower_hand["tt"], fingers, series,
                                    cap["boost_fraction"]),
        "droop":           held,
        "leakage":         leakage_split(leakage) if leakage else None,
    }


# ----------------------------------------------------------------------
# Sizing
# ----------------------------------------------------------------------

def supply_at_corner(kit, corners, length, ratio, fingers):
    """Mean supply current at the supply corner and its three-sigma margin."""
    data = corners[SUPPLY_CORNER]
    out_v = figures(kit, data, ratio, fingers, length)["out_v"]
    follower = mirror_copy_ua(kit, data, length, ratio, out_v)
    estimate = supply_estimate(follower)
    sigma = follower * mirror_spread(kit, data, length, ratio)
    return {
        "corner":         SUPPLY_CORNER,
        "follower_ua":    follower,
        "estimate_ua":    estimate,
        "sigma_ua":       sigma,
        "three_sigma_ua": SIGMAS * sigma,
        "margin_ua":      SUPPLY_ROW_UA - estimate - SIGMAS * sigma,
    }


def bandwidth_spread(path_of, spread):
    """One sigma of a bandwidth whose follower current spreads by spread."""
    return (path_of(1 + spread) - path_of(1 - spread)) / 2


def mirror_option(kit, corners, length, ratio, fingers):
    """One mirror length at one ratio: its supply, headroom and bandwidth."""
    data = corners[SIZING_CORNER]
    spread = mirror_spread(kit, data, length, ratio)
    nominal = figures(kit, data, ratio, fingers, length)["bandwidth_mhz"]
    sigma = bandwidth_spread(
        lambda scale: figures(kit, data, ratio, fingers, length, scale)["bandwidth_mhz"], spread)
    headroom = min(figures(kit, corners[corner], ratio, fingers, length)["mb_headroom_v"]
                   for corner in CORNERS)
    return {
        "l_um":            length,
        "ratio":           ratio,
        "supply":          supply_at_corner(kit, corners, length, ratio, fingers),
        "headroom_v":      headroom,
        "bandwidth_mhz":   nominal,
        "bandwidth_sigma_mhz": sigma,
        "bandwidth_less_three_sigma_mhz": nominal - SIGMAS * sigma,
    }


def choose_mirror(kit, corners, target_mhz):
    """Mirror ratio and length for the target at the sizing corner.

    The smallest ratio whose bandwidth less three sigma meets the target
    is taken, else the largest that some length affords. A length affords
    a ratio when the supply estimate and three sigma of its spread stay
    inside the supply row and MB keeps its headroom at every corner, and
    the shortest length that affords the ratio is taken.
    """
    chosen, scan = None, []
    for ratio in range(1, RATIO_MAX + 1):
        fingers = fingers_for(kit, ratio)
        options = [mirror_option(kit, corners, length, ratio, fingers)
                   for length in sorted(kit.design["mirror_lengths_um"])]
        scan += [{"l_um": option["l_um"], "ratio": ratio,
                  "supply_margin_ua": round(option["supply"]["margin_ua"], 2),
                  "headroom_v": round(option["headroom_v"], 3),
                  "bandwidth_less_three_sigma_mhz": round(option["bandwidth_less_three_sigma_mhz"], 1)}
                 for option in options]
        affordable = [option for option in options
                      if option["supply"]["margin_ua"] >= 0 and option["headroom_v"] > 0]
        if not affordable:
            break
        chosen = dict(affordable[0], fingers=fingers)
        if chosen["bandwidth_less_three_sigma_mhz"] >= target_mhz:
            break
    if chosen is None:
        raise SizingError(f"no mirror length affords even one reference of follower current "
                          f"inside the {SUPPLY_ROW_UA:.0f} uA supply row at {SUPPLY_CORNER}")
    if chosen["bandwidth_less_three_sigma_mhz"] < ROW_MHZ:
        raise SizingError(
            f"the {ROW_MHZ:.0f} MHz row at {SIZING_CORNER} needs more follower current than the "
            f"supply allows: a ratio of {chosen['ratio']} ({chosen['ratio'] * REFERENCE_UA:.0f} uA, "
            f"L {chosen['l_um']} um) reaches {chosen['bandwidth_mhz']:.0f} MHz less three sigma "
            f"of {chosen['bandwidth_sigma_mhz']:.1f} MHz")
    return chosen, scan


def size(kit, constants, target_mhz=TARGET_MHZ):
    """The follower's design record, sized for target_mhz at SIZING_CORNER.

    Where the supply row cannot afford the target, the follower takes the
    largest current that it affords, and the record states the margin left
    over the bandwidth row.
    """
    corners = constants["corners"]
    data = corners[SIZING_CORNER]
    chosen, mirror_scan = choose_mirror(kit, corners, target_mhz)
    ratio, fingers, length = chosen["ratio"], chosen["fingers"], chosen["l_um"]
    sized = figures(kit, data, ratio, fingers, length)
    hand = {corner: figures(kit, corners[corner], ratio, fingers, length) for corner in CORNERS}

    # checks at every corner
    for corner, figure in hand.items():
        if figure["gain_db"] < FOLLOWER_GAIN_DB:
            raise SizingError(f"follower gain {figure['gain_db']:.2f} dB at {corner} is below "
                              f"its {FOLLOWER_GAIN_DB} dB allocation")

    ron = sized["switch_ron_ohm"]
    current = ratio * REFERENCE_UA
    design = kit.design
    switch = design["switch"]
    mirror = {"w_um": design["finger_w_um"], "l_um": length}
    supply = chosen["supply"]
    spread = {corner: mirror_spread(kit, corners[corner], length, ratio)
              for corner in (SIZING_CORNER, SUPPLY_CORNER)}
    record = {
        "kit":       kit.name,
        "generator": "huetap.sizing",
        "follower": {
            "mf":           {"w_um": design["finger_w_um"], "l_um": design["follower_l_um"],
                             "fingers": fingers},
            "mb":           dict(mirror, fingers=ratio),
            "mr":           dict(mirror, fingers=1),
            "mirror_ratio": ratio,
            "reference_ua": REFERENCE_UA,
            "current_ua":   current,
            "hold_ff":      HOLD_FF,
            "external_load_ff": EXTERNAL_LOAD_FF,
            "output_ff":    sized["output_ff"],
            "output_parts_ff": sized["output_parts_ff"],
            "density_ua_um": sized["density_ua_um"],
            "hand":         hand,
            "density_scan": {"corner": SIZING_CORNER, "target_mhz": target_mhz,
                             "rows": _scan(kit, data, target_mhz, length)},
            "mirror_scan":  mirror_scan,
            "mismatch": {
                "sigma_over_current": spread,
                "bandwidth_sigma_mhz": chosen["bandwidth_sigma_mhz"],
                "bandwidth_less_three_sigma_mhz": chosen["bandwidth_less_three_sigma_mhz"],
            },
            "allocation": {
                "path_bandwidth_mhz_target": target_mhz,
                "path_bandwidth_mhz_row":    ROW_MHZ,
                "path_bandwidth_mhz_sized":  sized["bandwidth_mhz"],
                "target_met":                chosen["bandwidth_less_three_sigma_mhz"] >= target_mhz,
                "margin_over_row":           chosen["bandwidth_less_three_sigma_mhz"] / ROW_MHZ - 1,
                "bandwidth_mhz_target":      follower_needed_mhz(data, target_mhz, ron),
                "bandwidth_mhz_row":         follower_needed_mhz(data, ROW_MHZ, ron),
                "corner":                    SIZING_CORNER,
                "gain_db_row":               FOLLOWER_GAIN_DB,
                "track_gain_db_row":         TRACK_GAIN_ROW_DB,
                "switch_and_pedestal_gain_db": TRACK_GAIN_ROW_DB - FOLLOWER_GAIN_DB,
            },
        },
        "switch_estimate": {
            "status":         "estimate for the follower's sizing; the switch is sized later",
            "w_um":           switch["w_um"],
            "l_um":           switch["l_um"],
            "fingers":        switch["fingers"],
            "boost_fraction": BOOST_FRACTION,
            "ron_ohm":        {corner: hand[corner]["switch_ron_ohm"] for corner in CORNERS},
        },
        "supply": dict(
            supply,
            follower_nominal_ua=current,
            reference_ua=REFERENCE_UA,
            driver_reserve_ua=DRIVER_RESERVE_UA,
            row_ua=SUPPLY_ROW_UA,
        ),
    }
    if kit.switch is not None:
        characterised = load_characterised(kit)
        leakage = load_leakage(kit)
        spreads = None
        if leakage is not None:
            corner = leakage["condition"]["corner"]
            spreads = droop_spreads(kit, corners[corner], record["follower"]["mf"], current,
                                    mirror_spread(kit, corners[corner], length, ratio), characterised)
        record["switch"] = size_switch(kit, constants, hand, target_mhz, leakage, spreads)
        record["switch"]["mismatch"] = _path_spread(
            kit, constants, record["switch"], ratio, fingers, length, spread[SIZING_CORNER])
        record["characterised"] = characterised
    return record


def _path_spread(kit, constants, switch, ratio, fingers, length, spread):
    """The sampler's track bandwidth at the sizing corner over mismatch."""
    data = constants["corners"][SIZING_CORNER]
    series = 2 if switch["topology"] == "t_switch" else 1
    boost = switch["bootstrap"]["boost_fraction"]

    def path_of(scale):
        follower = figures(kit, data, ratio, fingers, length, scale)
        return path(kit, data, SIZING_CORNER, follower, switch["ms"]["fingers"], series,
                    boost)["bandwidth_mhz"]

    nominal = switch["hand"][SIZING_CORNER]["bandwidth_mhz"]
    sigma = bandwidth_spread(path_of, spread)
    return {
        "corner":                         SIZING_CORNER,
        "bandwidth_sigma_mhz":            sigma,
        "bandwidth_less_three_sigma_mhz": nominal - SIGMAS * sigma,
        "margin_over_row_mhz":            nominal - SIGMAS * sigma - ROW_MHZ,
    }


# ----------------------------------------------------------------------
# Hand check
# ----------------------------------------------------------------------

def compare(name, hand, simulated, tolerance=HAND_TOLERANCE):
    """Fails when a hand figure is off the simulated one by more than tolerance."""
    for label, value in (("hand", hand), ("simulated", simulated)):
        if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise SizingError(f"{name}: {label} figure {value!r} is not a positive number")
    error = hand / simulated - 1
    if abs(error) > tolerance:
        raise SizingError(f"{name}: hand {hand:.4g} is {error:+.0%} off simulated {simulated:.4g}, "
                          f"beyond {tolerance:.0%}")
    return error


# ----------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------

def report(record):
    follower = record["follower"]
    allocation = follower["allocation"]
    supply = record["supply"]
    lines = [
        f"sizing: {record['kit']} follower",
        f"  MF {follower['mf']['fingers']} x {follower['mf']['w_um']}/{follower['mf']['l_um']} um, "
        f"MB {follower['mb']['fingers']} x {follower['mb']['w_um']}/{follower['mb']['l_um']} um, "
        f"MR 1 x {follower['mr']['w_um']}/{follower['mr']['l_um']} um",
        f"  mirror ratio {follower['mirror_ratio']}, follower current {follower['current_ua']:.0f} uA, "
        f"CH {follower['hold_ff']:.0f} fF, CL {follower['external_load_ff']:.0f} fF, "
        f"CP {follower['output_ff']:.1f} fF",
        f"  {'corner':<12} {'gm_ms':>7} {'current_ua':>10} {'ron_ohm':>8} "
        f"{'follower_mhz':>12} {'path_mhz':>9} {'gain_db':>8}",
    ]
    for corner in (SIZING_CORNER, "tt"):
        figure = follower["hand"][corner]
        lines.append(
            f"  {corner:<12} {figure['gm_ms']:>7.3f} {figure['current_ua']:>10.0f} "
            f"{figure['switch_ron_ohm']:>8.0f} {figure['follower_bandwidth_mhz']:>12.0f} "
            f"{figure['bandwidth_mhz']:>9.0f} {figure['gain_db']:>8.2f}")
    if allocation["target_met"]:
        lines.append(f"  path sized for {allocation['path_bandwidth_mhz_target']:.0f} MHz at "
                     f"{allocation['corner']}, three sigma of mismatch included")
    else:
        lines.append(f"  the supply row affords {allocation['path_bandwidth_mhz_sized']:.0f} MHz at "
                     f"{allocation['corner']}, short of the {allocation['path_bandwidth_mhz_target']:.0f} MHz "
                     f"target; less three sigma of mismatch it is {allocation['margin_over_row']:.0%} "
                     f"over the {allocation['path_bandwidth_mhz_row']:.0f} MHz row")
    lines += [
        f"  follower bandwidth needed at {allocation['corner']}: "
        f"{allocation['bandwidth_mhz_target']:.0f} MHz for a {allocation['path_bandwidth_mhz_target']:.0f} MHz path, "
        f"{allocation['bandwidth_mhz_row']:.0f} MHz for the {allocation['path_bandwidth_mhz_row']:.0f} MHz row",
        f"  gain allocation: follower {allocation['gain_db_row']} dB, switch and pedestal "
        f"{allocation['switch_and_pedestal_gain_db']:.1f} dB, row {allocation['track_gain_db_row']} dB",
        f"  mirror L {follower['mb']['l_um']} um, follower current sigma "
        + ", ".join(f"{value:.2%} at {corner}"
                    for corner, value in follower["mismatch"]["sigma_over_current"].items()),
        f"  supply estimate at {supply['corner']}: follower {supply['follower_ua']:.1f} + reference "
        f"{supply['reference_ua']:.0f} + driver reserve {supply['driver_reserve_ua']:.0f} = "
        f"{supply['estimate_ua']:.1f} uA, three sigma {supply['three_sigma_ua']:.1f} uA, "
        f"{supply['margin_ua']:.1f} uA inside the {supply['row_ua']:.0f} uA row",
        f"  follower path less three sigma ({follower['mismatch']['bandwidth_sigma_mhz']:.1f} MHz each): "
        f"{follower['mismatch']['bandwidth_less_three_sigma_mhz']:.0f} MHz at {allocation['corner']}",
        "  switch RON is an estimate for the first-cut switch "
        f"({record['switch_estimate']['fingers']} x {record['switch_estimate']['w_um']}/"
        f"{record['switch_estimate']['l_um']} um, boost fraction {record['switch_estimate']['boost_fraction']})",
    ]
    if "switch" in record:
        lines += switch_report(record["switch"])
    return "\n".join(lines)


def switch_report(switch):
    ms, cap, coupling = switch["ms"], switch["bootstrap"], switch["coupling_ff"]
    parts = coupling["parts"]
    lines = [
        f"sizing: switch, {switch['topology'].replace('_', '-')}",
        f"  MS {ms['fingers']} x {ms['w_um']}/{ms['l_um']} um"
        + (" in each series device" if switch["topology"] == "t_switch" else ""),
        f"  CB {cap['units']} units, {cap['ff']:.1f} fF on {cap['gate_load_ff']:.1f} fF of gate load, "
        f"boost fraction {cap['boost_fraction']:.3f}",
        f"  CH {switch['hold']['units']} units of {switch['hold']['unit_um']} um, "
        f"{switch['hold']['ff']['tt']:.1f} fF typical, kT/C {switch['ktc_noise_uv']:.0f} uV at 27 C",
        f"  coupling to HOLD: single-switch straps {coupling['single_switch_estimate']:.3f} fF; chosen "
        f"straps {parts['switch_straps']:.3f}, follower route {parts['follower_route']:.3f}, "
        f"substrate {parts['substrate']:.3f}, total {coupling['total']:.3f} against {coupling['budget']} fF",
        f"  {'corner':<12} {'ron_ohm':>8} {'hold_ff':>8} {'path_mhz':>9}",
    ]
    for corner, figure in switch["hand"].items():
        lines.append(f"  {corner:<12} {figure['ron_ohm']:>8.0f} {figure['hold_ff']:>8.1f} "
                     f"{figure['bandwidth_mhz']:>9.0f}")
    if switch.get("droop"):
        held = switch["droop"]
        lines.append(f"  droop at {held['corner']}, {held['temp_c']:g} C: CREF {held['reference_units']} units, "
                     f"M {held['m_above_hold_mv']:+.1f} mV from HOLD, mean {held['mean_mv']:.3f} mV, "
                     f"sigma {held['sigma_mv']:.4f} mV, mean plus three sigma {held['three_sigma_mv']:.3f} "
                     f"against {held['target_mv']} mV")
    if "mismatch" in switch:
        spread = switch["mismatch"]
        lines.append(f"  path at {spread['corner']} less three sigma ({spread['bandwidth_sigma_mhz']:.1f} MHz "
                     f"each): {spread['bandwidth_less_three_sigma_mhz']:.0f} MHz, "
                     f"{spread['margin_over_row_mhz']:.0f} MHz over the row")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="Size the follower and write the design record")
    parser.add_argument("--kit", required=True)
    parser.add_argument("--out", required=True)
    parser.add_argument("--constants")
    parser.add_argument("--target-mhz", type=float, default=TARGET_MHZ)
    args = parser.parse_args(argv)

    try:
        kit = kits.load(args.kit)
        constants = load_constants(kit, args.constants)
        record = size(kit, constants, target_mhz=args.target_mhz)
    except (kits.KitError, SizingError) as error:
        sys.exit(f"sizing: {error}")

    out = pathlib.Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(record, indent=1) + "\n")
    print(report(record))
    print(f"sizing: wrote {out}")


if __name__ == "__main__":
    main()
