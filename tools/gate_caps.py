# ----------------------------------------------------------------------
# gate_caps.py    Gate capacitance figures of a kit's SWITCH table
# ----------------------------------------------------------------------

import argparse
import math
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from huetap import kits, spice  # noqa: E402
from huetap.corners import CORNERS  # noqa: E402

# Switch nmos at its own width and at one, two and four times its length,
# drain, source and bulk at 0 V and the gate at the boosted drive. The
# gate's small-signal current gives each device's whole gate capacitance,
# overlaps and fringes included. The lengths L and 2L set the figures, so
# W (L gate_ff_um2 + 2 overlap_ff_um) is exact at those two, and 4L shows
# how well the straight line carries to longer gates.
MULTIPLES    = (1, 2, 4)
FREQUENCY_HZ = 1e6
WORK         = ROOT / "build" / "gate_caps"


class GateError(Exception):
    pass


def deck(kit, corner, gate_v):
    condition = CORNERS[corner]
    switch = kit.design["switch"]
    suffix = "u" if kit.devices["mos_units"] == "m" else ""
    lines = [f"* switch gate capacitance at {corner}, gate at {gate_v:.4g} V",
             spice.library(kit, condition["process"]), f".temp {condition['temperature_c']}"]
    for multiple in MULTIPLES:
        length = switch["l_um"] * multiple
        lines += [f"Xg{multiple} 0 g{multiple} 0 0 {kit.devices['nmos']} "
                  f"w={switch['w_um']}{suffix} l={length:.4g}{suffix}",
                  f"Vg{multiple} g{multiple} 0 dc {gate_v:.6g} ac 1"]
    lines.append(spice.control([
        f"ac lin 1 {FREQUENCY_HZ:g} {FREQUENCY_HZ:g}",
        *[f"let cg{m} = -imag(i(vg{m}))/(2*pi*{FREQUENCY_HZ:g})" for m in MULTIPLES],
        *[f"print cg{m}" for m in MULTIPLES]]))
    lines.append(".end")
    return "\n".join(lines) + "\n"


def fit(w_um, short, long):
    """Area and edge figures through two (l_um, capacitance_ff) points of one width."""
    (short_l, short_c), (long_l, long_c) = short, long
    if not long_l > short_l:
        raise GateError(f"the second length {long_l} um is not longer than the first {short_l} um")
    gate = (long_c - short_c) / (w_um * (long_l - short_l))
    overlap = (short_c / w_um - short_l * gate) / 2
    if not (math.isfinite(gate) and gate > 0 and overlap > 0):
        raise GateError(f"gate capacitances {short_c:.4g} and {long_c:.4g} fF give no positive "
                        f"area and edge figures")
    return gate, overlap


def figures(kit, corner, gate_v, work=WORK):
    switch = kit.design["switch"]
    output = spice.run(kit, pathlib.Path(work) / kit.name, corner, deck(kit, corner, gate_v))
    names = [f"cg{m}" for m in MULTIPLES]
    found = spice.values(output, names, where="gate capacitance")
    points = [(switch["l_um"] * m, found[f"cg{m}"] * 1e15) for m in MULTIPLES]
    gate, overlap = fit(switch["w_um"], points[0], points[1])
    longest_l, longest_c = points[-1]
    estimate = switch["w_um"] * (longest_l * gate + 2 * overlap)
    return {"gate_ff_um2": gate, "overlap_ff_um": overlap, "points": points,
            "longest_error": estimate / longest_c - 1}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print a kit's switch gate capacitance per area "
                                                 "and per edge")
    parser.add_argument("--kit", required=True)
    parser.add_argument("--corner", default="tt", choices=sorted(CORNERS))
    parser.add_argument("--boost", type=float,
                        help="gate drive as a fraction of the nominal supply; the kit's boost target "
                             "when left out")
    args = parser.parse_args(argv)
    try:
        kit = kits.load(args.kit)
        boost = args.boost
        if boost is None:
            if kit.switch is None or "boost_target" not in kit.switch:
                raise GateError(f"kit {kit.name} has no boost target; give --boost")
            boost = kit.switch["boost_target"]
        gate_v = boost * kit.supply["vdd_nominal"]
        result = figures(kit, args.corner, gate_v)
    except (kits.KitError, spice.SpiceError, GateError) as error:
        sys.exit(f"gate_caps: {error}")
    switch = kit.design["switch"]
    print(f"# {kit.name} {kit.devices['nmos']} W {switch['w_um']} um at {args.corner}, "
          f"gate at {gate_v:.4g} V")
    for length, capacitance in result["points"]:
        print(f"#   L {length:.4g} um: {capacitance:.4f} fF")
    print(f"#   straight line at L {result['points'][-1][0]:.4g} um: {100 * result['longest_error']:+.2f} %")
    print(f'    "gate_ff_um2":     {result["gate_ff_um2"]:.3g},')
    print(f'    "overlap_ff_um":   {result["overlap_ff_um"]:.3g},')


if __name__ == "__main__":
    main()
