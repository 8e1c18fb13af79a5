# ----------------------------------------------------------------------
# sweep_devices.py    Device constants for sizing, from ngspice
# ----------------------------------------------------------------------

import argparse
import json
import math
import os
import pathlib
import re
import sys

import numpy

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from huetap import kits, spice  # noqa: E402
from huetap.corners import CORNERS  # noqa: E402

# ----------------------------------------------------------------------
# Conditions
# ----------------------------------------------------------------------

DENSITIES_UA_UM     = [0.5, 0.75, 1.0, 1.5, 2.0, 2.5, 3.0, 3.5, 4.0, 4.5, 5.0,
                       6.0, 7.0, 8.0, 10.0, 12.0, 15.0, 20.0]
NMOS_VDS_V          = 0.01
BOOST_FRACTIONS     = [0.80, 0.85, 0.90, 0.95, 1.00]
AC_HZ               = 1.0e6

# Three wells, so that the well diode's fixed corner term separates from
# its area and perimeter terms.
WELL_SIZES_UM       = [(10.0, 10.0), (20.0, 20.0), (40.0, 10.0)]

# Mirror mismatch: diode-connected fingers at the reference current,
# each drawing its own mismatch from the kit's mismatch section.
MISMATCH_CURRENT_UA = 20.0
MISMATCH_SAMPLES    = 2000
MISMATCH_SEED       = 4001
MISMATCH_SECTIONS   = {
    "sky130": {"tt": "tt_mm", "ss": "ss_mm", "ff": "ff_mm"},
    "sg13g2": {"tt": "mos_tt_mismatch", "ss": "mos_ss_mismatch", "ff": "mos_ff_mismatch"},
}

# At the table's VSD a long mirror needs a larger |VGS| than the kit grid
# holds to reach the top density, so the mirror copies continue the grid
# in its own step for this much further. Past the supply these rows are
# model figures only; the mirror itself runs near 4 uA/um.
MIRROR_VSG_EXTRA_V  = 1.2

CHANNEL_FRACTION    = 1e-3

UNIT_SUFFIXES       = {"um": "", "m": "u"}
SWEEP_KEYS          = ("pmos_vsd_v", "pmos_vsg_v", "nmos_vgs_v", "nmos_vsb_v", "instance", "outputs")
OUTPUT_NAMES        = ("gm", "gds", "vth", "vdsat")

KITS_FOLDER = ROOT / "huetap" / "kits"
WORK        = ROOT / "build" / "sweep_devices"


# ----------------------------------------------------------------------
# Plan
# ----------------------------------------------------------------------

def _grid(span):
    return [round(span["from"] + span["step"] * index, 4) for index in range(span["points"])]


class Plan:
    """Devices and bias grids of one kit, from its design and sweep tables."""

    def __init__(self, kit):
        sweep = kit.sweep
        if sweep is None:
            raise kits.KitError(f"kit {kit.name} has no SWEEP table; "
                                f"add one to huetap/kits/{kit.name}.py for the device sweep")
        missing = [key for key in SWEEP_KEYS if key not in sweep]
        missing += [f"outputs.{name}" for name in OUTPUT_NAMES if name not in sweep.get("outputs", {})]
        if missing:
            raise kits.KitError(f"kit {kit.name} SWEEP table lacks {', '.join(missing)}")

        if kit.name not in MISMATCH_SECTIONS:
            raise kits.KitError(f"kit {kit.name} has no mismatch sections in tools/sweep_devices.py")
        design = kit.design
        lengths = design.get("mirror_lengths_um")
        if (not isinstance(lengths, list) or not lengths
                or not all(isinstance(length, (int, float)) and length > 0 for length in lengths)
                or any(second <= first for first, second in zip(lengths, lengths[1:]))):
            raise kits.KitError(f"kit {kit.name} DESIGN mirror_lengths_um is not a rising list "
                                f"of positive lengths: {lengths!r}")

        switch = design["switch"]
        self.kit = kit
        span = sweep["pmos_vsg_v"]
        mirror_span = dict(span, points=span["points"] + round(MIRROR_VSG_EXTRA_V / span["step"]))
        self.follower = {"w_um": design["finger_w_um"], "l_um": design["follower_l_um"], "tag": "f",
                         "vsg_v": _grid(span)}
        self.mirrors = [{"w_um": design["finger_w_um"], "l_um": length, "tag": f"m{index}",
                         "vsg_v": _grid(mirror_span)}
                        for index, length in enumerate(lengths)]
        self.pmos = [self.follower, *self.mirrors]
        self.nmos = {"nmos_switch": {"w_um": switch["w_um"], "l_um": switch["l_um"], "tag": "n"}}
        self.vsd_v    = sweep["pmos_vsd_v"]
        self.vgs_v    = _grid(sweep["nmos_vgs_v"])
        self.vsb_v    = list(sweep["nmos_vsb_v"])
        self.instance = sweep["instance"]
        self.outputs  = dict(sweep["outputs"])
        self.notes    = dict(sweep.get("notes", {}))
        self.well     = sweep.get("well_substrate")
        self.suffix   = UNIT_SUFFIXES[kit.devices["mos_units"]]

    def size(self, device):
        return f"w={device['w_um']}{self.suffix} l={device['l_um']}{self.suffix}"

    def operating_point(self, kind, tag, name):
        """The printed vector of one model output of one device copy."""
        instance = self.instance.format(tag=tag, device=self.kit.devices[kind])
        return f"{instance}[{self.outputs[name]}]"


# ----------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------

def deck(plan, corner):
    """One deck per corner: a copy of each device at each bias point.

    Every copy has its own sources, so one operating point and one AC
    point read every bias at once. Copy 'a' moves source and well
    together (the follower output), copy 'd' moves the drain. Each
    mirror length carries its own tag (m0, m1 and so on).
    """
    kit = plan.kit
    condition = CORNERS[corner]
    lines = [f"* device sweep at {corner}",
             spice.library(kit, condition["process"]),
             f".temp {condition['temperature_c']}"]
    operating_prints = []
    ac_prints = []

    # pmos copies
    for device in plan.pmos:
        for index, vsg in enumerate(device["vsg_v"]):
            for copy in ("a", "d"):
                tag = f"{device['tag']}{copy}{index}"
                source_ac = " ac 1" if copy == "a" else ""
                drain_ac  = " ac 1" if copy == "d" else ""
                lines += [
                    f"X{tag} {tag}d {tag}g {tag}s {tag}s {kit.devices['pmos']} {plan.size(device)}",
                    f"V{tag}s {tag}s 0 {plan.vsd_v}{source_ac}",
                    f"V{tag}g {tag}g 0 {plan.vsd_v - vsg:.4f}",
                    f"V{tag}d {tag}d 0 0{drain_ac}",
                ]
                for terminal in "sgd":
                    ac_prints.append(f"imag(i(v{tag}{terminal}))")
            tag = f"{device['tag']}a{index}"
            operating_prints.append(f"i(v{tag}s)")
            for name in OUTPUT_NAMES:
                operating_prints.append(plan.operating_point("pmos", tag, name))

    # nmos copies
    for device in plan.nmos.values():
        for row, vsb in enumerate(plan.vsb_v):
            for index, vgs in enumerate(plan.vgs_v):
                tag = f"{device['tag']}{row}_{index}"
                lines += [
                    f"X{tag} {tag}d {tag}g {tag}s 0 {kit.devices['nmos']} {plan.size(device)}",
                    f"V{tag}s {tag}s 0 {vsb}",
                    f"V{tag}x {tag}d {tag}s {NMOS_VDS_V}",
                    f"V{tag}g {tag}g 0 {vsb + vgs:.4f}",
                ]
                operating_prints.append(f"i(v{tag}x)")

    lines.append(spice.control(
        ["op", *[f"print {name}" for name in operating_prints],
         f"ac lin 1 {AC_HZ:g} {AC_HZ:g}", *[f"print {name}" for name in ac_prints]]))
    lines.append(".end")
    return "\n".join(lines) + "\n", operating_prints + ac_prints


def mismatch_library(kit, process):
    """The .lib line of a process corner's mismatch section."""
    # kit library and process checks
    spice.library(kit, process)
    path = pathlib.Path(os.path.expandvars(kit.simulation["library"]))
    section = MISMATCH_SECTIONS[kit.name][process]
    heading = re.compile(rf"^\s*\.lib\s+{re.escape(section)}\s*$", re.IGNORECASE | re.MULTILINE)
    if not heading.search(path.read_text(errors="replace")):
        raise spice.SpiceError(f"kit model library {path} has no section {section}")
    return f".lib {kit.simulation['library']} {section}"


def mismatch_deck(plan, corner, mirrors=None):
    """Diode-connected mirror fingers, each on its own current source.

    Every instance draws its own mismatch, so one operating point reads
    every draw of the lengths given, by default all of them. The source
    and well sit on the corner's supply; each print is the finger's |VGS|.
    """
    kit = plan.kit
    condition = CORNERS[corner]
    vdd = kit.supply[condition["supply"]]
    lines = [f"* mirror mismatch at {corner}",
             mismatch_library(kit, condition["process"]),
             f".temp {condition['temperature_c']}",
             f".option seed={MISMATCH_SEED}",
             f"Vtop top 0 {vdd}"]
    prints = {}
    for mirror in mirrors or plan.mirrors:
        names = []
        for draw in range(MISMATCH_SAMPLES):
            tag = f"{mirror['tag']}_{draw}"
            lines += [
                f"X{tag} {tag}d {tag}d top top {kit.devices['pmos']} {plan.size(mirror)}",
                f"I{tag} {tag}d 0 {MISMATCH_CURRENT_UA:g}u",
            ]
            names.append(f"v(top,{tag}d)")
        prints[mirror["tag"]] = names

    # The default print rounds |VGS| to 1 uV, where draws a few mV apart
    # collide; ten digits keep them apart.
    every = [name for names in prints.values() for name in names]
    lines.append(spice.control(["set numdgt=10", "op", *[f"print {name}" for name in every]]))
    lines.append(".end")
    return "\n".join(lines) + "\n", prints


def well_deck(plan):
    """Wells of three sizes on the kit's well diode, reverse biased."""
    well = plan.well
    suffix = UNIT_SUFFIXES[well["units"]]
    lines = ["* well to substrate capacitance",
             well["library"],
             f".temp {CORNERS[well['corner']]['temperature_c']}"]
    prints = []
    for index, (width, length) in enumerate(WELL_SIZES_UM):
        lines += [
            f"Xw{index} w{index} 0 {well['subcircuit']} w={width}{suffix} l={length}{suffix}",
            f"Vw{index} w{index} 0 {well['bias_v']} ac 1",
        ]
        prints.append(f"imag(i(vw{index}))")
    lines.append(spice.control([f"ac lin 1 {AC_HZ:g} {AC_HZ:g}",
                                *[f"print {name}" for name in prints]]))
    lines.append(".end")
    return "\n".join(lines) + "\n", prints


# ----------------------------------------------------------------------
# Reduction
# ----------------------------------------------------------------------

def _pmos_table(plan, device, found):
    """Figures per um of width at each tabulated current density."""
    omega = 2 * math.pi * AC_HZ
    width = device["w_um"]
    columns = {key: [] for key in ("id_per_w", "gm", "gds", "vth", "vdsat",
                                   "cgs", "cgd", "cdb", "source_well", "drain")}
    for index in range(len(device["vsg_v"])):
        source = f"{device['tag']}a{index}"
        drain = f"{device['tag']}d{index}"
        columns["id_per_w"].append(-found[f"i(v{source}s)"] / width * 1e6)
        for name in OUTPUT_NAMES:
            value = found[plan.operating_point("pmos", source, name)]
            columns[name].append(abs(value) if name in ("vth", "vdsat") else value)
        columns["cgs"].append(found[f"imag(i(v{source}g))"] / omega / width * 1e15)
        columns["source_well"].append(-found[f"imag(i(v{source}s))"] / omega / width * 1e15)
        columns["cgd"].append(found[f"imag(i(v{drain}g))"] / omega / width * 1e15)
        columns["cdb"].append(found[f"imag(i(v{drain}s))"] / omega / width * 1e15)
        columns["drain"].append(-found[f"imag(i(v{drain}d))"] / omega / width * 1e15)

    # Deep below threshold gmin and the junctions hold a long device's
    # current flat near a pA, where printed values repeat, so only the
    # channel's range from a thousandth of the least tabulated density up
    # must rise. It must run unbroken to the top of the sweep.
    swept = numpy.array(columns["id_per_w"])
    low, high = DENSITIES_UA_UM[0], DENSITIES_UA_UM[-1]
    channel = swept > CHANNEL_FRACTION * low
    start = int(numpy.argmax(channel))
    if not channel.any() or not channel[start:].all() or numpy.any(numpy.diff(swept[start:]) <= 0):
        raise spice.SpiceError(f"{device['tag']}: drain current does not rise with |VGS|")
    kept = {key: numpy.array(values)[start:] for key, values in columns.items()}
    density = kept["id_per_w"]
    if density[0] > low or density[-1] < high:
        raise spice.SpiceError(
            f"{device['tag']}: |VGS| sweep covers {density[0]:.3g} to {density[-1]:.3g} uA/um, "
            f"not {low} to {high}")

    where = numpy.log(DENSITIES_UA_UM)
    scale = numpy.log(density)

    def at(values):
        return [float(v) for v in numpy.interp(where, scale, values)]

    gm = kept["gm"]
    return {
        "w_um": device["w_um"], "l_um": device["l_um"], "vsd_v": plan.vsd_v,
        "id_per_w_ua_um":    list(DENSITIES_UA_UM),
        "gm_over_id_per_v":  at(gm / (density * width * 1e-6)),
        "vsg_v":             at(numpy.array(device["vsg_v"])[start:]),
        "vth_v":             at(kept["vth"]),
        "vdsat_v":           at(kept["vdsat"]),
        "gm_us_um":          at(gm / width * 1e6),
        "gds_us_um":         at(kept["gds"] / width * 1e6),
        "cgs_ff_um":         at(kept["cgs"]),
        "cgd_ff_um":         at(kept["cgd"]),
        "cdb_ff_um":         at(kept["cdb"]),
        "source_well_ff_um": at(kept["source_well"]),
        "drain_ff_um":       at(kept["drain"]),
    }


def _nmos_table(plan, device, found, vdd):
    """Threshold and effective mu Cox of the switch at each boosted drive.

    With VDS small, Id/VDS = mu Cox (W/L) (VGS - VTH - VDS/2). VTH is
    extrapolated from the steepest point of that line. mu Cox is then
    solved at each gate drive, so the RON equation gives back the
    simulated channel resistance there despite mobility loss at high VGS.
    """
    ratio = device["w_um"] / device["l_um"]
    vgs_grid = numpy.array(plan.vgs_v)
    vth, mu_cox = [], []
    for row, _ in enumerate(plan.vsb_v):
        conductance = numpy.array([-found[f"i(v{device['tag']}{row}_{index}x)"] / NMOS_VDS_V
                                   for index in range(len(plan.vgs_v))])
        # Below threshold the drain junction's leakage and gmin hold the
        # current flat at a few pA, so only the channel's range must rise.
        channel = conductance > 1e-3 * conductance[-1]
        if numpy.any(numpy.diff(conductance[channel]) <= 0):
            raise spice.SpiceError(f"{device['tag']}: conductance does not rise with VGS")

        # steepest point
        slope = numpy.gradient(conductance, vgs_grid)
        steepest = int(numpy.argmax(slope))
        if steepest in (0, len(vgs_grid) - 1):
            raise spice.SpiceError(f"{device['tag']}: steepest point at the sweep edge")
        threshold = float(vgs_grid[steepest] - conductance[steepest] / slope[steepest]
                          - NMOS_VDS_V / 2)

        row_mu_cox = []
        for fraction in BOOST_FRACTIONS:
            vgs = fraction * vdd
            if not vgs_grid[0] <= vgs <= vgs_grid[-1]:
                raise spice.SpiceError(f"{device['tag']}: gate drive {vgs:.3f} V is outside the sweep")
            drive = vgs - threshold - NMOS_VDS_V / 2
            value = float(numpy.interp(vgs, vgs_grid, conductance)) / (ratio * drive)
            row_mu_cox.append(value * 1e6)
        vth.append(threshold)
        mu_cox.append(row_mu_cox)
    return {
        "w_um": device["w_um"], "l_um": device["l_um"], "vds_v": NMOS_VDS_V,
        "boost_fraction": list(BOOST_FRACTIONS),
        "vsb_v":          list(plan.vsb_v),
        "vth_v":          vth,
        "mu_cox_ua_v2":   mu_cox,
    }


def vsg_sigma_mv_um(output, names, w_um, l_um, where):
    """Spread of printed |VGS| over the draws, scaled by sqrt(W L) in mV um.

    At least half the draws must differ, so a model whose mismatch is
    drawn once for every instance fails instead of reading as a spread.
    """
    found = spice.values(output, names, where=where)
    vsg = numpy.array([found[name] for name in names])
    if len(vsg) < 2:
        raise spice.SpiceError(f"{where}: {len(vsg)} draws give no spread")
    if numpy.any(vsg <= 0):
        raise spice.SpiceError(f"{where}: a diode |VGS| is not positive")
    distinct = len(set(vsg.tolist()))
    sigma = float(numpy.std(vsg, ddof=1))
    if sigma == 0 or 2 * distinct < len(vsg):
        raise spice.SpiceError(f"{where}: the mismatch draws do not differ "
                               f"({distinct} distinct of {len(vsg)}, sigma {sigma:.3g} V)")
    return sigma * 1e3 * math.sqrt(w_um * l_um)


def mirror_mismatch(plan, corner, folder):
    # One deck for each length, because ngspice's set-up time grows with
    # the square of the instance count: 8000 fingers in one deck took
    # eight times as long as 2000.
    sigmas = []
    for mirror in plan.mirrors:
        text, prints = mismatch_deck(plan, corner, [mirror])
        output = spice.run(plan.kit, folder, f"mirror_mismatch_{mirror['tag']}", text)
        sigmas.append(vsg_sigma_mv_um(output, prints[mirror["tag"]], mirror["w_um"], mirror["l_um"],
                                      where=f"mirror mismatch at {corner}, L {mirror['l_um']} um"))
    return {
        "current_ua":      MISMATCH_CURRENT_UA,
        "w_um":            plan.kit.design["finger_w_um"],
        "samples":         MISMATCH_SAMPLES,
        "seed":            MISMATCH_SEED,
        "l_um":            [mirror["l_um"] for mirror in plan.mirrors],
        "vsg_sigma_mv_um": sigmas,
    }


def sweep(plan, corner, folder):
    kit = plan.kit
    text, names = deck(plan, corner)
    output = spice.run(kit, folder, corner, text)
    found = spice.values(output, names, where=f"sweep at {corner}")
    condition = CORNERS[corner]
    vdd = kit.supply[condition["supply"]]
    result = {
        "process":       condition["process"],
        "temperature_c": condition["temperature_c"],
        "vdd_v":         vdd,
    }
    result["pmos_follower"] = _pmos_table(plan, plan.follower, found)
    result["pmos_mirror"] = [_pmos_table(plan, mirror, found) for mirror in plan.mirrors]
    for name, device in plan.nmos.items():
        result[name] = _nmos_table(plan, device, found, vdd)
    return result


def well_substrate(plan, folder):
    """Area, perimeter and fixed terms of the well diode's capacitance.

    The three wells give three equations C = area a + perimeter p + fixed,
    solved exactly.
    """
    well = plan.well
    text, names = well_deck(plan)
    output = spice.run(plan.kit, folder, "well_substrate", text)
    found = spice.values(output, names, where="well to substrate capacitance")
    omega = 2 * math.pi * AC_HZ
    capacitance = [-found[name] / omega * 1e18 for name in names]
    shapes = [[width * length, 2 * (width + length), 1.0] for width, length in WELL_SIZES_UM]
    area, perimeter, fixed = (float(value) for value in numpy.linalg.solve(shapes, capacitance))
    if area <= 0 or perimeter <= 0:
        raise spice.SpiceError(f"{well['subcircuit']}: area {area:.4g} aF/um2 and perimeter "
                               f"{perimeter:.4g} aF/um are not both positive")
    return {
        "area_af_um2":     area,
        "perimeter_af_um": perimeter,
        "per_well_af":     fixed,
        "bias_v":          well["bias_v"],
        "corner":          well["corner"],
    }


def _rounded(value):
    if isinstance(value, float):
        return float(f"{value:.5g}")
    if isinstance(value, list):
        return [_rounded(item) for item in value]
    if isinstance(value, dict):
        return {key: _rounded(item) for key, item in value.items()}
    return value


# ----------------------------------------------------------------------
# Record
# ----------------------------------------------------------------------

def record(plan, work):
    kit = plan.kit
    notes = {
        "pmos": "body tied to source; capacitances per um of width from an AC point; "
                "cgs is gate to source and well, source_well the whole source-and-well node, "
                "cgd and cdb seen from the drain, drain the whole drain node",
        "nmos": "body on ground; vth extrapolated from the steepest point of Id/VDS at each vsb_v, mu_cox_ua_v2 "
                "[vsb][boost] the effective value at a gate drive of boost_fraction * vdd_v",
        "pmos_mirror": "one pmos table per mirror length, in rising l_um",
        "mirror_mismatch": "sample standard deviation of |VGS| of a diode-connected pmos finger (w_um, l_um, "
                           "body on source) at current_ua over samples mismatch draws of the kit's mismatch "
                           "section, times sqrt(w_um l_um), in mV um",
        **plan.notes,
    }
    result = {
        "generator": "generated by tools/sweep_devices.py; do not edit, run the tool again",
        "kit":       kit.name,
        "library":   kit.simulation["library"],
        "ac_hz":     AC_HZ,
        "notes":     notes,
        "corners":   {},
    }
    for corner in CORNERS:
        print(f"sweep_devices: {kit.name} {corner}", flush=True)
        result["corners"][corner] = sweep(plan, corner, work / corner)
        result["corners"][corner]["mirror_mismatch"] = mirror_mismatch(plan, corner, work / corner)

    if plan.well:
        print(f"sweep_devices: {kit.name} well_substrate", flush=True)
        sizes = ", ".join(f"{width:g}x{length:g}" for width, length in WELL_SIZES_UM)
        notes["well_substrate"] = (
            f"n-well to substrate junction of the kit's {plan.well['subcircuit']} at bias_v reverse bias, "
            f"from an AC point on {sizes} um wells; per_well_af is the diode's fixed term of each well, "
            f"apart from its area and perimeter terms")
        result["well_substrate"] = well_substrate(plan, work / "well_substrate")
    return result


# ----------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Sweep a kit's devices for sizing")
    parser.add_argument("--kit", required=True)
    parser.add_argument("--out")
    parser.add_argument("--work")
    args = parser.parse_args(argv)

    try:
        kit = kits.load(args.kit)
        plan = Plan(kit)
        out = pathlib.Path(args.out or KITS_FOLDER / f"{kit.name}_devices.json")
        work = pathlib.Path(args.work or WORK / kit.name)
        result = record(plan, work)
    except (kits.KitError, spice.SpiceError) as error:
        sys.exit(f"sweep_devices: {error}")

    out.write_text(json.dumps(_rounded(result), indent=1) + "\n")
    print(f"sweep_devices: wrote {out}")


if __name__ == "__main__":
    main()
