# ----------------------------------------------------------------------
# mim_caps.py    MIM area and perimeter figures by passive corner
# ----------------------------------------------------------------------

import argparse
import math
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from huetap import kits, spice  # noqa: E402

# Capacitor corner sections of each kit, by passive skew, and the side
# offset that the model adds to w and l. The SG13G2 cmim_core model has
# no narrow or short, so its offset is 0. The SKY130 model widens each
# side by sw_cap_mim_dw, which moves with the skew (0.15 um and 95 nm
# either way in the cap_nom, cap_low and cap_high parameter files).
MODELS = {
    "sg13g2": {
        "library":        "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib",
        "sections":       {"typical": "cap_typ", "low": "cap_bcs", "high": "cap_wcs"},
        "side_offset_um": 0.0,
    },
    "sky130": {
        "library":        "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice",
        "sections":       {"typical": "tt", "low": "ll", "high": "hh"},
        "side_offset_um": {"typical": 0.15, "high": 0.245, "low": 0.055},
    },
}

# Two squares set the figures and a narrow rectangle checks them. Every
# run is at 27 C, the models' nominal temperature.
SQUARES_UM   = (5.0, 10.0)
RECTANGLE_UM = (2.0, 8.0)
FREQUENCY_HZ = 1e6
TOLERANCE    = 0.005
PRINT_SHARE  = 1e-5
WORK         = ROOT / "build" / "mim_caps"


class MimError(Exception):
    pass


def geometries():
    return [(side, side) for side in SQUARES_UM] + [RECTANGLE_UM]


def deck(kit, skew):
    model = MODELS[kit.name]
    suffix = "u" if kit.devices["mos_units"] == "m" else ""
    lines = [f"* MIM capacitance at the {skew} capacitor corner",
             f".lib {model['library']} {model['sections'][skew]}", ".temp 27"]
    for index, (w_um, l_um) in enumerate(geometries()):
        lines += [f"Xc{index} p{index} 0 {kit.devices['mim']} w={w_um:g}{suffix} l={l_um:g}{suffix}",
                  f"Vc{index} p{index} 0 dc 0 ac 1"]
    count = len(geometries())
    lines.append(spice.control([
        f"ac lin 1 {FREQUENCY_HZ:g} {FREQUENCY_HZ:g}",
        *[f"let cm{i} = -imag(i(vc{i}))/(2*pi*{FREQUENCY_HZ:g})" for i in range(count)],
        *[f"print cm{i}" for i in range(count)]]))
    lines.append(".end")
    return "\n".join(lines) + "\n"


def capacitance(area, perimeter, offset, w_um, l_um):
    w_um, l_um = w_um + offset, l_um + offset
    return area * w_um * l_um + perimeter * 2 * (w_um + l_um)


def fit(offset, small, large):
    """Area and perimeter figures through two (side_um, capacitance_ff) squares."""
    (small_s, small_c), (large_s, large_c) = small, large
    small_s, large_s = small_s + offset, large_s + offset
    if not large_s > small_s > 0:
        raise MimError(f"squares of {small[0]} and {large[0]} um cannot set two figures")
    # C / s = A s + 4 P for each square
    area = (large_c / large_s - small_c / small_s) / (large_s - small_s)
    perimeter = (small_c / small_s - area * small_s) / 4

    # A model without a perimeter term reads a few parts in 1e7 either
    # way from the printed digits; a negative share that small is 0.
    if perimeter < 0 and 4 * -perimeter * small_s < PRINT_SHARE * abs(small_c):
        perimeter = 0.0
    if not (math.isfinite(area) and area > 0 and perimeter >= 0):
        raise MimError(f"capacitances {small_c:.4g} and {large_c:.4g} fF give no area and perimeter figures")
    return area, perimeter


def simulate(kit, skew, work=WORK):
    output = spice.run(kit, pathlib.Path(work) / kit.name, f"mim_{skew}", deck(kit, skew))
    names = [f"cm{i}" for i in range(len(geometries()))]
    found = spice.values(output, names, where=f"MIM capacitance at {skew}")
    return [(w_um, l_um, found[name] * 1e15) for (w_um, l_um), name in zip(geometries(), names)]


def deviations(area, perimeter, offset, points):
    """Relative error of the figures at each simulated (w_um, l_um, capacitance_ff)."""
    return [capacitance(area, perimeter, offset, w_um, l_um) / value - 1 for w_um, l_um, value in points]


def worst(errors):
    """The error of largest size, with its sign."""
    return max(errors, key=abs)


def figures(kit, work=WORK):
    if kit.name not in MODELS:
        raise MimError(f"kit {kit.name} has no capacitor corners in mim_caps")
    rows = {}
    problems = []
    for skew in MODELS[kit.name]["sections"]:
        offset = kits.side_offset_um(MODELS[kit.name], skew)
        points = simulate(kit, skew, work)
        area, perimeter = fit(offset, (points[0][0], points[0][2]), (points[1][0], points[1][2]))
        errors = deviations(area, perimeter, offset, points)
        rows[skew] = {"area_ff_um2": area, "perimeter_ff_um": perimeter, "points": points, "errors": errors}
        if abs(errors[-1]) > TOLERANCE:
            problems.append(f"{skew}: the figures miss the {RECTANGLE_UM[0]:g} x {RECTANGLE_UM[1]:g} um "
                            f"rectangle by {100 * errors[-1]:+.2f} %")
        if kit.mim is not None:
            table = deviations(kit.mim["area_ff_um2"][skew], kit.mim["perimeter_ff_um"][skew],
                               kits.side_offset_um(kit.mim, skew), points)
            rows[skew]["table_errors"] = table
            largest = worst(table)
            if abs(largest) > TOLERANCE:
                problems.append(f"{skew}: the kit's MIM table misses the model by {100 * largest:+.2f} %")
    return rows, problems


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print a kit's MIM capacitance per area and perimeter "
                                                 "at each capacitor corner")
    parser.add_argument("--kit", required=True)
    args = parser.parse_args(argv)
    try:
        kit = kits.load(args.kit)
        rows, problems = figures(kit)
    except (kits.KitError, spice.SpiceError, MimError) as error:
        sys.exit(f"mim_caps: {error}")
    for skew, row in rows.items():
        shown = ", ".join(f"{w:g}x{l:g} {c:.4f} fF ({100 * e:+.3f} %)"
                          for (w, l, c), e in zip(row["points"], row["errors"]))
        print(f"# {skew:<8} {shown}")
        if "table_errors" in row:
            print(f"#          kit table: " + ", ".join(f"{100 * e:+.3f} %" for e in row["table_errors"]))
    print("MIM = {")
    for key in ("area_ff_um2", "perimeter_ff_um"):
        values = ", ".join(f'"{skew}": {rows[skew][key]:.4g}' for skew in ("typical", "high", "low"))
        print(f'    "{key}":{"":<{16 - len(key)}}{{{values}}},')
    offset = MODELS[kit.name]["side_offset_um"]
    if isinstance(offset, dict):
        offset = "{" + ", ".join(f'"{skew}": {offset[skew]:g}' for skew in ("typical", "high", "low")) + "}"
    print(f'    "side_offset_um":  {offset},')
    print("}")
    if problems:
        sys.exit("mim_caps: " + "; ".join(problems))


if __name__ == "__main__":
    main()
