# ----------------------------------------------------------------------
# coupling.py    Extracted coupling to HOLD against its budget parts
# ----------------------------------------------------------------------

import argparse
import json
import os
import pathlib
import re
import sys

from huetap import kits, sizing

# Nets of the extracted sampler, by their schematic names
HOLD      = "hold"
SOURCE    = "s"
MIDDLE    = "xswitch_m"
INPUT     = "in"
SUBSTRATE = "sub"

SUFFIXES = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
NUMBER   = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)([afpnum]?)$")

# Capacitor corner files of a model header. SKY130 names its corner in
# two files, IHP SG13G2 in a section of cornerCAP.lib.
CAPACITOR_FILE    = re.compile(r"parameters_cap|^res_\w*__cap|^cornercap\.", re.I)
SKY130_PARAMETERS = re.compile(r"parameters_cap_(nom|high|low)\.spice")
SKY130_RESCAP     = re.compile(r"res_(?:typical|high|low)__cap_(typical|high|low)(?:__lin)?\.spice")
SG13G2_SECTION    = re.compile(r"cap_(typ|bcs|wcs)(?:_mismatch)?")

# MIM skew of each corner word. The SG13G2 best case is the smaller MIM.
SKEWS = {
    "nom":     "typical",
    "typical": "typical",
    "high":    "high",
    "low":     "low",
    "typ":     "typical",
    "bcs":     "low",
    "wcs":     "high",
}


class CouplingError(Exception):
    pass


# ----------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------

def _farads(text, where):
    match = NUMBER.match(text.lower())
    if not match:
        raise CouplingError(f"{where}: '{text}' is not a capacitance")
    value, suffix = match.groups()
    return float(value) * SUFFIXES.get(suffix, 1.0)


def read_capacitors(path):
    """Capacitance between each pair of nets, in fF, both orders summed."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise CouplingError(f"no extracted netlist at {path}")
    pairs = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields or not fields[0][0] in "cC":
            continue
        where = f"{path}:{number}"
        if len(fields) < 4:
            raise CouplingError(f"{where}: capacitor line '{line.strip()}' has no value")
        first, second = fields[1].lower(), fields[2].lower()
        value = _farads(fields[3], where) * 1e15
        if value < 0:
            raise CouplingError(f"{where}: negative capacitance {fields[3]}")
        key = frozenset((first, second))
        pairs[key] = pairs.get(key, 0.0) + value
    if not pairs:
        raise CouplingError(f"{path} holds no capacitors")
    return pairs


def _between(pairs, first, second):
    return pairs.get(frozenset((first, second)), 0.0)


def _require(pairs, nets):
    known = set().union(*pairs)
    missing = [net for net in nets if net not in known]
    if missing:
        raise CouplingError(f"the extracted netlist has no capacitance on {', '.join(missing)}")


# ----------------------------------------------------------------------
# Model header
# ----------------------------------------------------------------------

def _capacitor_skew(words, where):
    """The MIM skew of a line that loads a capacitor corner's model file."""
    keyword = words[0].lower()
    name = pathlib.PurePosixPath(words[1]).name.lower() if len(words) > 1 else ""
    if keyword in (".include", ".inc") and len(words) == 2:
        match = SKY130_PARAMETERS.fullmatch(name) or SKY130_RESCAP.fullmatch(name)
    elif keyword == ".lib" and len(words) == 3 and name == "cornercap.lib":
        match = SG13G2_SECTION.fullmatch(words[2].lower())
    else:
        match = None
    if not match:
        raise CouplingError(f"{where}: '{' '.join(words)}' names no capacitor corner that the report knows")
    return SKEWS[match[1]]


def read_skew(path):
    """The MIM skew of the capacitor corner that a model header loads."""
    if not path:
        raise CouplingError("no model header given and SIGNOFF_HEADER is not set")
    path = pathlib.Path(path)
    if not path.is_file():
        raise CouplingError(f"no model header at {path}")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise CouplingError(f"model header {path} can't be read: {error}") from None

    # Every line that names a capacitor corner file must parse. A skipped
    # misspelt line would leave the skew to the kit's other file.
    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        words = [word.strip("\"'") for word in line.split()]
        if not words or words[0].startswith("*"):
            continue
        where = f"{path}:{number}"
        if words[0].lower() in (".include", ".inc", ".lib") and len(words) == 1:
            raise CouplingError(f"{where}: {words[0]} names no file")
        if not any(CAPACITOR_FILE.search(pathlib.PurePosixPath(word).name) for word in words):
            continue
        found.setdefault(_capacitor_skew(words, where), where)

    if not found:
        raise CouplingError(f"model header {path} names no capacitor corner")
    if len(found) > 1:
        named = ", ".join(f"{skew} at {where}" for skew, where in found.items())
        raise CouplingError(f"model header {path} names more than one capacitor corner: {named}")
    return next(iter(found))


# ----------------------------------------------------------------------
# Budget parts
# ----------------------------------------------------------------------

def parts(pairs, reference_ff):
    """The three budget parts of the coupling to HOLD, in fF.

    The T-switch's midpoint M sits on CREF while holding, so the strap
    couplings S to M and M to HOLD reach HOLD through that divider. Every
    other capacitance on M is left out of the divider, which overstates
    the straps a little.
    """
    _require(pairs, (HOLD, SOURCE, MIDDLE, SUBSTRATE))
    if reference_ff <= 0:
        raise CouplingError(f"CREF of {reference_ff} fF is not a capacitance")
    source_middle = _between(pairs, SOURCE, MIDDLE)
    middle_hold   = _between(pairs, MIDDLE, HOLD)
    straps = source_middle * middle_hold / (reference_ff + source_middle + middle_hold)
    route = _between(pairs, HOLD, SOURCE) + _between(pairs, HOLD, INPUT)
    substrate = _between(pairs, HOLD, SUBSTRATE)
    return {
        "switch_straps":  straps,
        "follower_route": route,
        "substrate":      substrate,
    }


def report(kit, record, pairs, skew):
    stage = record["switch"]
    if stage["topology"] != "t_switch":
        raise CouplingError(f"the coupling report reads a T-switch, not a {stage['topology']}")
    if kit.mim is None:
        raise CouplingError(f"kit {kit.name} has no MIM table for CREF")
    if skew not in kit.mim["area_ff_um2"]:
        raise CouplingError(f"kit {kit.name} has no MIM skew '{skew}'")
    reference = sizing.mim_ff(kit, stage["reference"]["units"], skew)
    measured = parts(pairs, reference)
    estimate = stage["coupling_ff"]["parts"]
    lines = [f"# cref            {reference:.2f} fF at the {skew} MIM skew"]
    for name, value in measured.items():
        lines.append(f"# {name:<15} extracted {value:.4f} fF, estimate {estimate[name]:.4f} fF")
    lines += [
        f"coupling_straps_ff    = {measured['switch_straps']:.5f}",
        f"coupling_route_ff     = {measured['follower_route']:.5f}",
        f"coupling_substrate_ff = {measured['substrate']:.5f}",
        f"coupling_total_ff     = {sum(measured.values()):.5f}",
    ]
    return lines


# ----------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Report the extracted coupling to HOLD by budget part")
    parser.add_argument("--kit", required=True)
    parser.add_argument("--record", required=True)
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    args = parser.parse_args(argv)
    try:
        if not args.netlist:
            raise CouplingError("no netlist given and SIGNOFF_NETLIST is not set")
        kit = kits.load(args.kit)
        record = json.loads(pathlib.Path(args.record).read_text())
        skew = read_skew(args.header)
        lines = report(kit, record, read_capacitors(args.netlist), skew)
    except (kits.KitError, CouplingError, OSError, ValueError, KeyError) as error:
        sys.exit(f"coupling: {error}")
    print("\n".join(lines))


if __name__ == "__main__":
    main()
