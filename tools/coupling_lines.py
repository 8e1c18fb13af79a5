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

# Width and space in um of the strap pair on each conductor of the kit's
# contact path, then of a first-metal route pair. The straps are the
# mosfet primitive's strips across a gate of the switch's length, each
# first-metal strip widened to the via landing over its contact column.
STRIPS = {
    "sky130": {"li": (0.17, 0.265), "metal1": (0.26, 0.175)},
    "sg13g2": {"metal1": (0.21, 0.30)},
}

ROUTE = {
    "sky130": (0.23, 1.50),
    "sg13g2": (0.21, 1.50),
}

# Substrate node of each kit's extraction, Magic's $SUB of the startup
# file with a global's trailing ! dropped
SUBSTRATE = {
    "sky130": "vsubs",
    "sg13g2": "sub",
}

# Magic startup files of kits whose table names none
MAGICRC = {
    "sky130": "$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc",
    "sg13g2": "$PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc",
}

# Magic marks a capacitor on a net that reaches no device as floating.
CAPACITOR = re.compile(r"^C\S*\s+(\S+)\s+(\S+)\s+([0-9.eE+-]+)f?(?:\s+\*\*FLOATING)?\s*$")


class CouplingError(Exception):
    pass


# ----------------------------------------------------------------------
# Line pairs
# ----------------------------------------------------------------------

def pairs(kit):
    """Pairs as (name, layer, width_um, space_um): a strap pair on each
    conductor of the contact path, then the route pair, whose first line
    also gives the capacitance to the substrate."""
    if not all(kit.name in table for table in (STRIPS, ROUTE, SUBSTRATE)):
        raise CouplingError(f"kit {kit.name} has no strip, route or substrate entry in coupling_lines")
    strips = STRIPS[kit.name]
    found = []
    for _, conductor in kit.contact_path:
        if conductor not in strips:
            raise CouplingError(f"kit {kit.name} has no strip geometry for '{conductor}'")
        found.append((f"strap_{conductor}", conductor, *strips[conductor]))
    found.append(("route", kit.first_metal(), *ROUTE[kit.name]))
    for name, layer, width_um, space_um in found:
        if layer not in kit.labels:
            raise CouplingError(f"kit {kit.name} has no label layer for '{layer}'")
        if width_um < kit.rule(f"{layer}.width") or space_um < kit.rule(f"{layer}.space"):
            raise CouplingError(f"{name} lines of {width_um} um at {space_um} um break "
                                f"the {layer} width or space rule")
    return found


def draw(kit, path):
    layout = db.Layout()
    layout.dbu = kit.dbu_um
    cell = layout.create_cell("lines")
    length = kit.dbu(LENGTH_UM)
    x = 0
    for name, layer, width_um, space_um in pairs(kit):
        width, space = kit.dbu(width_um), kit.dbu(space_um)
        shapes = cell.shapes(layout.layer(*kit.layer(layer)))
        labels = cell.shapes(layout.layer(*kit.labels[layer]))
        for side, left in (("a", x), ("b", x + width + space)):
            shapes.insert(db.Box(left, 0, left + width, length))
            labels.insert(db.Text(f"{name}_{side}", db.Trans(left + width // 2, length // 2)))
        x += 2 * width + space + kit.dbu(5.0)
    layout.write(str(path))


# ----------------------------------------------------------------------
# Extraction
# ----------------------------------------------------------------------

def magicrc(kit, given=None):
    """The Magic startup file: given, else the kit table's, else the default here."""
    if given is None and kit.extraction is not None:
        given = kit.extraction["magicrc"]
    if given is None:
        given = MAGICRC.get(kit.name)
    if given is None:
        raise CouplingError(f"kit {kit.name} names no Magic startup file")
    rcfile = pathlib.Path(os.path.expandvars(given))
    if not rcfile.is_file():
        raise CouplingError(f"Magic startup file {rcfile} does not exist")
    return rcfile


def read_netlist(netlist):
    """Capacitors of an extracted netlist by net pair, in aF."""
    if not netlist.is_file():
        raise CouplingError(f"no extracted netlist {netlist}")
    found = {}
    for number, line in enumerate(netlist.read_text().splitlines(), 1):
        if line[:1] not in ("C", "c"):
            continue
        match = CAPACITOR.match(line)
        if match is None:
            raise CouplingError(f"{netlist.name} line {number} is not a capacitor: {line.strip()}")
        first, second, value = match.groups()
        key = frozenset((first.lower(), second.lower()))
        try:
            found[key] = found.get(key, 0.0) + float(value) * 1000
        except ValueError:
            raise CouplingError(f"{netlist.name} line {number} has no value: {line.strip()}") from None
    return found


def run_magic(kit, folder, name, rcfile=None):
    """Magic's extraction of the cell in folder/name.gds, capacitors by net pair in aF."""
    magic = shutil.which("magic")
    if magic is None:
        raise CouplingError("magic is not on PATH")
    rcfile = magicrc(kit, rcfile)
    script = "\n".join([f"gds read {name}.gds", f"load {name}", "extract all",
                        "ext2spice cthresh 0", "ext2spice", "quit -noprompt", ""])
    (folder / "extract.tcl").write_text(script)
    netlist = folder / f"{name}.spice"
    netlist.unlink(missing_ok=True)
    result = subprocess.run([magic, "-dnull", "-noconsole", "-rcfile", str(rcfile), "extract.tcl"],
                            cwd=folder, capture_output=True, text=True)
    if result.returncode != 0 or not netlist.is_file():
        raise CouplingError(f"Magic extraction failed in {folder}")
    return read_netlist(netlist)


def extract(kit, folder, rcfile=None):
    """Magic's extraction of the line pairs, capacitors by net pair in aF."""
    folder.mkdir(parents=True, exist_ok=True)
    draw(kit, folder / "lines.gds")
    return run_magic(kit, folder, "lines", rcfile)


def per_um(kit, found):
    figures = {}
    for name, _, _, _ in pairs(kit):
        key = frozenset((f"{name}_a", f"{name}_b"))
        if key not in found:
            raise CouplingError(f"no coupling between {name}_a and {name}_b in the extraction")
        figures[f"{name}_af_um"] = found[key] / LENGTH_UM
    ground = SUBSTRATE[kit.name]
    substrate = [value for pair, value in found.items() if "route_a" in pair and ground in pair]
    if len(substrate) != 1:
        raise CouplingError(f"no capacitance from route_a to the substrate ({ground}) in the extraction")
    figures["substrate_af_um"] = substrate[0] / LENGTH_UM
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="Extract the coupling of parallel line pairs")
    parser.add_argument("--kit", required=True)
    parser.add_argument("--folder", default="build/coupling")
    parser.add_argument("--magicrc", help="Magic startup file in place of the kit's")
    args = parser.parse_args(argv)
    try:
        kit = kits.load(args.kit)
        figures = per_um(kit, extract(kit, pathlib.Path(args.folder) / kit.name, args.magicrc))
    except (kits.KitError, CouplingError) as error:
        sys.exit(f"coupling_lines: {error}")
    for name, value in figures.items():
        print(f"{name:<22} = {value:.1f}")


if __name__ == "__main__":
    main()
