# ----------------------------------------------------------------------
# junction_caps.py    Junction capacitance figures of a kit's JUNCTION table
# ----------------------------------------------------------------------

import argparse
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from huetap import kits, spice  # noqa: E402
from huetap.corners import CORNERS  # noqa: E402

# Three one-finger devices of each kind, their drains reverse biased and
# everything else at 0 V: no area and no perimeter past the gate edge,
# area alone, and perimeter past the gate edge alone. The models' own
# drain junction capacitance at the operating point separates the three
# figures exactly. A zero area is written as a negligible one, because
# the SG13G2 subcircuits take strips of their own below 1e-50 m2.
WIDTH_UM     = 5.0
AREA_UM2     = 2.0
PERIMETER_UM = 10.0
NO_AREA_UM2  = 1e-6
WORK         = ROOT / "build" / "junction_caps"


def deck(kit, corner, bias_v):
    condition = CORNERS[corner]
    length = kit.design["follower_l_um"]
    suffix, area_suffix = ("u", "p") if kit.devices["mos_units"] == "m" else ("", "")
    geometries = {"gate": (NO_AREA_UM2, WIDTH_UM), "area": (AREA_UM2, WIDTH_UM),
                  "perimeter": (NO_AREA_UM2, WIDTH_UM + PERIMETER_UM)}
    lines = [f"* junction capacitance at {corner}, {bias_v} V reverse bias",
             spice.library(kit, condition["process"]), f".temp {condition['temperature_c']}"]
    prints = {}
    for kind in ("nmos", "pmos"):
        sign = 1 if kind == "nmos" else -1
        for case, (area, perimeter) in geometries.items():
            tag = f"{kind[0]}{case}"
            lines += [f"X{tag} {tag}d 0 0 0 {kit.devices[kind]} w={WIDTH_UM}{suffix} l={length}{suffix} "
                      f"ad={area}{area_suffix} as={area}{area_suffix} "
                      f"pd={perimeter}{suffix} ps={perimeter}{suffix}",
                      f"V{tag} {tag}d 0 {sign * bias_v}"]
            instance = kit.sweep["instance"].format(tag=tag, device=kit.devices[kind])
            prints[(kind, case)] = f"{instance}[{kit.sweep['outputs']['junction']}]"
    lines.append(spice.control(["op", *[f"print {name}" for name in prints.values()]]))
    lines.append(".end")
    return "\n".join(lines) + "\n", prints


def figures(kit, corner, bias_v, work=WORK):
    text, prints = deck(kit, corner, bias_v)
    output = spice.run(kit, pathlib.Path(work) / kit.name, corner, text)
    found = spice.values(output, list(prints.values()), where="junction capacitance")
    rows = {}
    for kind in ("nmos", "pmos"):
        gate, area, perimeter = (abs(found[prints[(kind, case)]]) * 1e15
                                 for case in ("gate", "area", "perimeter"))
        rows[kind] = {"area_ff_um2":     (area - gate) / (AREA_UM2 - NO_AREA_UM2),
                      "perimeter_ff_um": (perimeter - gate) / PERIMETER_UM,
                      "gate_edge_ff_um": gate / WIDTH_UM}
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print a kit's junction capacitance per area, "
                                                 "perimeter and gate edge")
    parser.add_argument("--kit", required=True)
    parser.add_argument("--corner", default="ss_hot_low", choices=sorted(CORNERS))
    parser.add_argument("--bias-v", type=float, required=True)
    args = parser.parse_args(argv)
    try:
        kit = kits.load(args.kit)
        rows = figures(kit, args.corner, args.bias_v)
    except (kits.KitError, spice.SpiceError, KeyError) as error:
        sys.exit(f"junction_caps: {error}")
    print(f"# {kit.name} at {args.corner}, {args.bias_v} V reverse bias")
    print(f"    #{'':8}{'area_ff_um2':<13}{'perimeter_ff_um':<17}gate_edge_ff_um")
    for kind, row in rows.items():
        numbers = [f"{row[key]:.4g}," for key in ("area_ff_um2", "perimeter_ff_um")]
        print(f'    "{kind}":  ({numbers[0]:<12} {numbers[1]:<16} {row["gate_edge_ff_um"]:.4g}),')


if __name__ == "__main__":
    main()
