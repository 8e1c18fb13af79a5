# ----------------------------------------------------------------------
# plate_fringe.py    Extracted top-metal squares over grounded plates
# ----------------------------------------------------------------------

import argparse
import pathlib
import sys

import klayout.db as db

TOOLS = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(TOOLS.parent))
sys.path.insert(0, str(TOOLS))

from huetap import kits  # noqa: E402
from huetap.primitives.capacitors import plate_layers  # noqa: E402

import coupling_lines  # noqa: E402

# Squares of the MIM's top metal, each alone or over a plate of one lower
# metal that reaches this far past it on every side, far enough apart
# that they do not see each other.
SIDES_UM = (10.0, 20.0)
REACH_UM = 5.0
PITCH_UM = 80.0


class FringeError(Exception):
    pass


def cases(kit):
    """(name, side_um, plate metal or None) for every square drawn."""
    top = plate_layers(kit)[2]
    below = [metal for metal, _ in kit.metals[:kit.metal_index(top)]]
    found = [(f"alone_{int(side)}", side, None) for side in SIDES_UM]
    found += [(f"{metal}_{int(side)}", side, metal) for side in SIDES_UM for metal in below]
    return top, found


def draw(kit, path):
    top, drawn = cases(kit)
    layout = db.Layout()
    layout.dbu = kit.dbu_um
    cell = layout.create_cell("plates")
    for index, (name, side_um, metal) in enumerate(drawn):
        x = kit.dbu(index * PITCH_UM)
        square = db.Box(x, 0, x + kit.dbu(side_um), kit.dbu(side_um))
        shapes = [(top, square, f"top_{name}")]
        if metal is not None:
            plate = square.enlarged(kit.dbu(REACH_UM), kit.dbu(REACH_UM))
            shapes.append((metal, plate, f"plate_{name}"))
        for layer, box, label in shapes:
            cell.shapes(layout.layer(*kit.layer(layer))).insert(box)
            text = db.Text(label, db.Trans(box.left + kit.dbu(0.5), box.bottom + kit.dbu(0.5)))
            cell.shapes(layout.layer(*kit.labels[layer])).insert(text)
    layout.write(str(path))
    return drawn


def extract(kit, folder, rcfile=None):
    folder.mkdir(parents=True, exist_ok=True)
    drawn = draw(kit, folder / "plates.gds")
    return drawn, coupling_lines.run_magic(kit, folder, "plates", rcfile)


def substrate_ff(kit, drawn, found):
    """Each square's capacitance to the substrate, in fF, and per um of its edge in aF."""
    ground = coupling_lines.SUBSTRATE[kit.name]
    figures = {}
    for name, side_um, _ in drawn:
        key = frozenset((f"top_{name}", ground))
        if key not in found:
            raise FringeError(f"no capacitance from top_{name} to the substrate ({ground}) in the extraction")
        figures[name] = (found[key] / 1000, found[key] / (4 * side_um))
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="Extract top-metal squares over grounded plates")
    parser.add_argument("--kit", required=True)
    parser.add_argument("--folder", default="build/plate_fringe")
    args = parser.parse_args(argv)
    try:
        kit = kits.load(args.kit)
        drawn, found = extract(kit, pathlib.Path(args.folder) / kit.name)
        figures = substrate_ff(kit, drawn, found)
    except (kits.KitError, coupling_lines.CouplingError, FringeError) as error:
        sys.exit(f"plate_fringe: {error}")
    print(f"{'square':<14} {'substrate_ff':>12} {'per_edge_af_um':>15}")
    for name, (total, per_edge) in figures.items():
        print(f"{name:<14} {total:>12.3f} {per_edge:>15.1f}")


if __name__ == "__main__":
    main()
