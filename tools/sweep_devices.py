# ----------------------------------------------------------------------
# sweep_devices.py    Device constants for sizing, from ngspice
# ----------------------------------------------------------------------

import argparse
import json
import math
import pathlib
import sys

import numpy

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from huetap import kits, spice  # noqa: E402

# ----------------------------------------------------------------------
# Conditions
# ----------------------------------------------------------------------

CORNERS = {
    "tt":           {"process": "tt", "temperature_c":  27, "supply": "vdd_nominal"},
    "ss_hot_low":   {"process": "ss", "temperature_c": 125, "supply": "vdd_low"},
    "ss_cold_low":  {"process": "ss", "temperature_c": -40, "supply": "vdd_low"},
    "ff_cold_high": {"process": "ff", "temperature_c": -40, "supply": "vdd_high"},
    "ff_hot_high":  {"process": "ff", "temperature_c": 125, "supply": "vdd_high"},
}

PMOS = {
    "pmos_follower": {"w_um": 5.0, "l_um": 0.15, "tag": "f"},
    "pmos_mirror":   {"w_um": 5.0, "l_um": 0.5,  "tag": "m"},
}
NMOS = {"nmos_switch": {"w_um": 3.0, "l_um": 0.15, "tag": "n"}}

PMOS_VSD_V      = 0.7
PMOS_VSG_V      = [round(0.30 + 0.02 * step, 3) for step in range(76)]
DENSITIES_UA_UM = [0.5, 0.75, 1.0, 1.5, 2.0, 2.5, 3.0, 3.5, 4.0, 4.5, 5.0,
                   6.0, 7.0, 8.0, 10.0, 12.0, 15.0, 20.0]
NMOS_VDS_V      = 0.01
NMOS_VGS_V      = [round(0.20 + 0.025 * step, 4) for step in range(73)]
NMOS_VSB_V      = [0.0, 0.3, 0.6, 0.9, 1.2]
BOOST_FRACTIONS = [0.80, 0.85, 0.90, 0.95, 1.00]
AC_HZ           = 1.0e6

OUTPUT = ROOT / "huetap" / "kits" / "sky130_devices.json"
WORK   = ROOT / "build" / "sweep_devices"


def _instance(kit, kind, tag):
    return f"@m.x{tag}.m{kit.devices[kind]}"


# ----------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------

def deck(kit, corner):
    """One deck per corner: a copy of each device at each bias point.

    Every copy has its own sources, so one operating point and one AC
    point read every bias at once. Copy 'a' moves source and well
    together (the follower output), copy 'd' moves the drain.
    """
    condition = CORNERS[corner]
    lines = [f"* device sweep at {corner}",
             spice.library(kit, condition["process"]),
             f".temp {condition['temperature_c']}"]
    operating_prints = []
    ac_prints = []

    # pmos copies
    for device in PMOS.values():
        for index, vsg in enumerate(PMOS_VSG_V):
            for copy in ("a", "d"):
                tag = f"{device['tag']}{copy}{index}"
                source_ac = " ac 1" if copy == "a" else ""
                drain_ac  = " ac 1" if copy == "d" else ""
                lines += [
                    f"X{tag} {tag}d {tag}g {tag}s {tag}s {kit.devices['pmos']} "
                    f"w={device['w_um']} l={device['l_um']}",
                    f"V{tag}s {tag}s 0 {PMOS_VSD_V}{source_ac}",
                    f"V{tag}g {tag}g 0 {PMOS_VSD_V - vsg:.4f}",
                    f"V{tag}d {tag}d 0 0{drain_ac}",
                ]
                for terminal in "sgd":
                    ac_prints.append(f"imag(i(v{tag}{terminal}))")
            tag = f"{device['tag']}a{index}"
            operating_prints.append(f"i(v{tag}s)")
            for name in ("gm", "gds", "vth", "vdsat"):
                operating_prints.append(f"{_instance(kit, 'pmos', tag)}[{name}]")

    # nmos copies
    for device in NMOS.values():
        for row, vsb in enumerate(NMOS_VSB_V):
            for index, vgs in enumerate(NMOS_VGS_V):
                tag = f"{device['tag']}{row}_{index}"
                lines += [
                    f"X{tag} {tag}d {tag}g {tag}s 0 {kit.devices['nmos']} "
                    f"w={device['w_um']} l={device['l_um']}",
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


# ----------------------------------------------------------------------
# Reduction
# ----------------------------------------------------------------------

def _pmos_table(kit, device, found):
    """Figures per um of width at each tabulated current density."""
    omega = 2 * math.pi * AC_HZ
    width = device["w_um"]
    columns = {key: [] for key in ("id_per_w", "gm", "gds", "vth", "vdsat",
                                   "cgs", "cgd", "cdb", "source_well", "drain")}
    for index in range(len(PMOS_VSG_V)):
        source = f"{device['tag']}a{index}"
        drain = f"{device['tag']}d{index}"
        instance = _instance(kit, "pmos", source)
        columns["id_per_w"].append(-found[f"i(v{source}s)"] / width * 1e6)
        columns["gm"].append(found[f"{instance}[gm]"])
        columns["gds"].append(found[f"{instance}[gds]"])
        columns["vth"].append(abs(found[f"{instance}[vth]"]))
        columns["vdsat"].append(abs(found[f"{instance}[vdsat]"]))
        columns["cgs"].append(found[f"imag(i(v{source}g))"] / omega / width * 1e15)
        columns["source_well"].append(-found[f"imag(i(v{source}s))"] / omega / width * 1e15)
        columns["cgd"].append(found[f"imag(i(v{drain}g))"] / omega / width * 1e15)
        columns["cdb"].append(found[f"imag(i(v{drain}s))"] / omega / width * 1e15)
        columns["drain"].append(-found[f"imag(i(v{drain}d))"] / omega / width * 1e15)

    density = numpy.array(columns["id_per_w"])
    if numpy.any(numpy.diff(density) <= 0) or numpy.any(density <= 0):
        raise spice.SpiceError(f"{device['tag']}: drain current does not rise with |VGS|")
    low, high = DENSITIES_UA_UM[0], DENSITIES_UA_UM[-1]
    if density[0] > low or density[-1] < high:
        raise spice.SpiceError(
            f"{device['tag']}: |VGS| sweep covers {density[0]:.3g} to {density[-1]:.3g} uA/um, "
            f"not {low} to {high}")

    where = numpy.log(DENSITIES_UA_UM)
    scale = numpy.log(density)

    def at(values):
        return [float(v) for v in numpy.interp(where, scale, numpy.array(values))]

    gm = numpy.array(columns["gm"])
    gm_over_id = gm / (density * width * 1e-6)
    return {
        "w_um": device["w_um"], "l_um": device["l_um"], "vsd_v": PMOS_VSD_V,
        "id_per_w_ua_um":    list(DENSITIES_UA_UM),
        "gm_over_id_per_v":  at(gm_over_id),
        "vsg_v":             at(PMOS_VSG_V),
        "vth_v":             at(columns["vth"]),
        "vdsat_v":           at(columns["vdsat"]),
        "gm_us_um":          at(gm / width * 1e6),
        "gds_us_um":         at(numpy.array(columns["gds"]) / width * 1e6),
        "cgs_ff_um":         at(columns["cgs"]),
        "cgd_ff_um":         at(columns["cgd"]),
        "cdb_ff_um":         at(columns["cdb"]),
        "source_well_ff_um": at(columns["source_well"]),
        "drain_ff_um":       at(columns["drain"]),
    }


def _nmos_table(device, found, vdd):
    """Threshold and effective mu Cox of the switch at each boosted drive.

    With VDS small, Id/VDS = mu Cox (W/L) (VGS - VTH - VDS/2). VTH is
    extrapolated from the steepest point of that line. mu Cox is then
    solved at each gate drive, so the RON equation gives back the
    simulated channel resistance there despite mobility loss at high VGS.
    """
    ratio = device["w_um"] / device["l_um"]
    vgs_grid = numpy.array(NMOS_VGS_V)
    vth, mu_cox = [], []
    for row, _ in enumerate(NMOS_VSB_V):
        conductance = numpy.array([-found[f"i(v{device['tag']}{row}_{index}x)"] / NMOS_VDS_V
                                   for index in range(len(NMOS_VGS_V))])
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
        "vsb_v":          list(NMOS_VSB_V),
        "vth_v":          vth,
        "mu_cox_ua_v2":   mu_cox,
    }


def sweep(kit, corner, folder):
    text, names = deck(kit, corner)
    output = spice.run(kit, folder, corner, text)
    found = spice.values(output, names, where=f"sweep at {corner}")
    condition = CORNERS[corner]
    vdd = kit.supply[condition["supply"]]
    result = {
        "process":       condition["process"],
        "temperature_c": condition["temperature_c"],
        "vdd_v":         vdd,
    }
    for name, device in PMOS.items():
        result[name] = _pmos_table(kit, device, found)
    for name, device in NMOS.items():
        result[name] = _nmos_table(device, found, vdd)
    return result


def _rounded(value):
    if isinstance(value, float):
        return float(f"{value:.5g}")
    if isinstance(value, list):
        return [_rounded(item) for item in value]
    if isinstance(value, dict):
        return {key: _rounded(item) for key, item in value.items()}
    return value


# ----------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Sweep the SKY130 devices for sizing")
    parser.add_argument("--out", default=str(OUTPUT))
    parser.add_argument("--work", default=str(WORK))
    args = parser.parse_args(argv)

    kit = kits.load("sky130")
    record = {
        "generator": "generated by tools/sweep_devices.py; do not edit, run the tool again",
        "kit":       kit.name,
        "library":   kit.simulation["library"],
        "ac_hz":     AC_HZ,
        "notes": {
            "pmos": "body tied to source; capacitances per um of width from an AC point; "
                    "cgs is gate to source and well, source_well the whole source-and-well node, "
                    "cgd and cdb seen from the drain, drain the whole drain node",
            "nmos": "body on ground; vth extrapolated from the steepest point of Id/VDS at each vsb_v, mu_cox_ua_v2 "
                    "[vsb][boost] the effective value at a gate drive of boost_fraction * vdd_v",
        },
        "corners": {},
    }
    try:
        for corner in CORNERS:
            print(f"sweep_devices: {corner}", flush=True)
            record["corners"][corner] = sweep(kit, corner, pathlib.Path(args.work) / corner)
    except spice.SpiceError as error:
        sys.exit(f"sweep_devices: {error}")

    out = pathlib.Path(args.out)
    out.write_text(json.dumps(_rounded(record), indent=1) + "\n")
    print(f"sweep_devices: wrote {out}")


if __name__ == "__main__":
    main()
