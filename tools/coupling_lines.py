# ----------------------------------------------------------------------
# coupling_lines.py    Extracted coupling of parallel line pairs
# ----------------------------------------------------------------------

import argparse
import os
import pathlib
import re
import shutil
import subprocess
import sys

import klayout.db as db

from huetap import kits

LENGTH_UM = 12.0

# Pairs as (name, layer, width_um, space_um) of two parallel lines, and
# the lone line whose capacitance to the substrate is read.
PAIRS = [
    ("strap_li",     "li",     0.17, 0.28),
    ("strap_metal1", "metal1", 0.23, 0.31),
    ("route",        "metal1", 0.23, 1.50),
]

CAPACITOR = re.compile(r"^C\S*\s+(\S+)\s+(\S+)\s+([0-9.eE+-]+)f?\s*$")


class CouplingError(Exception):
    pass


def draw(kit, path):
    layout = db.Layout()
    layout.dbu = kit.dbu_um
    cell = layout.create_cell("lines")
    length = kit.dbu(LENGTH_UM)
    x = 0
    for name, layer, width_um, space_um in PAIRS:
        width, space = kit.dbu(width_um), kit.dbu(space_um)
        shapes = cell.shapes(layout.layer(*kit.layer(layer)))
        labels = cell.shapes(layout.layer(*kit.labels[layer]))
        for side, left in (("a", x), ("b", x + width + space)):
            shapes.insert(db.Box(left, 0, left + width, length))
            labels.insert(db.Text(f"{name}_{side}", db.Trans(left + width // 2, length // 2)))
        x += 2 * width + space + kit.dbu(5.0)
    layout.write(str(path))


def extract(kit, folder):
    """Magic's extraction of the line pairs, capacitors by net pair in aF."""
    magic = shutil.which("magic")
    if magic is None:
        raise CouplingError("magic is not on PATH")
    if kit.extraction is None:
        raise CouplingError(f"kit {kit.name} names no Magic startup file")
    rcfile = pathlib.Path(os.path.expandvars(kit.extraction["magicrc"]))
    if not rcfile.is_file():
        raise CouplingError(f"Magic startup file {rcfile} does not exist")
    folder.mkdir(parents=True, exist_ok=True)
    draw(kit, folder / "lines.gds")
    script = "\n".join(["gds read lines.gds", "load lines", "extract all",
                        "ext2spice cthresh 0", "ext2spice", "quit -noprompt", ""])
    (folder / "extract.tcl").write_text(script)
    result = subprocess.run([magic, "-dnull", "-noconsole", "-rcfile", str(rcfile), "extract.tcl"],
                            cwd=folder, capture_output=True, text=True)
    netlist = folder / "lines.spice"
    if result.returncode != 0 or not netlist.is_file():
        raise CouplingError(f"Magic extraction failed in {folder}")
    found = {}
    for line in netlist.read_text().splitlines():
        match = CAPACITOR.match(line)
        if match:
            first, second, value = match.groups()
            found[frozenset((first.lower(), second.lower()))] = float(value) * 1000
    return found


def per_um(found):
    figures = {}
    for name, _, _, _ in PAIRS:
        key = frozenset((f"{name}_a", f"{name}_b"))
        if key not in found:
            raise CouplingError(f"no coupling between {name}_a and {name}_b in the extraction")
        figures[f"{name}_af_um"] = found[key] / LENGTH_UM
    substrate = [value for pair, value in found.items() if "route_a" in pair and "vsubs" in pair]
    if len(substrate) != 1:
        raise CouplingError("no capacitance from route_a to the substrate in the extraction")
    figures["substrate_af_um"] = substrate[0] / LENGTH_UM
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="Extract the coupling of parallel line pairs")
    parser.add_argument("--kit", required=True)
    parser.add_argument("--folder", default="build/coupling")
    args = parser.parse_args(argv)
    try:
        kit = kits.load(args.kit)
        figures = per_um(extract(kit, pathlib.Path(args.folder) / kit.name))
    except (kits.KitError, CouplingError) as error:
        sys.exit(f"coupling_lines: {error}")
    for name, value in figures.items():
        print(f"{name:<22} = {value:.1f}")


if __name__ == "__main__":
    main()
