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


def report(kit, record, pairs, corner):
    stage = record["switch"]
    if stage["topology"] != "t_switch":
        raise CouplingError(f"the coupling report reads a T-switch, not a {stage['topology']}")
    if corner not in kit.passives:
        raise CouplingError(f"corner {corner} has no passive skew on {kit.name}")
    reference = sizing.mim_ff(kit, stage["reference"]["units"], kit.passives[corner])
    measured = parts(pairs, reference)
    estimate = stage["coupling_ff"]["parts"]
    lines = []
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
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    args = parser.parse_args(argv)
    try:
        if not args.netlist:
            raise CouplingError("no netlist given and SIGNOFF_NETLIST is not set")
        kit = kits.load(args.kit)
        record = json.loads(pathlib.Path(args.record).read_text())
        lines = report(kit, record, read_capacitors(args.netlist), args.corner)
    except (kits.KitError, CouplingError, OSError, ValueError, KeyError) as error:
        sys.exit(f"coupling: {error}")
    print("\n".join(lines))


if __name__ == "__main__":
    main()
