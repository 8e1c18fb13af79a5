# ----------------------------------------------------------------------
# wiring_caps.py    Extracted wiring capacitance on the track path nets
# ----------------------------------------------------------------------

import argparse
import sys

from huetap.measure import coupling

# Nets of the track path by their schematic names in the extracted
# sampler, with the one pair on each that the hand figures leave out:
# CB's plates couple to each other in parallel with CB itself.
NETS = {
    "S":    ("s",         None),
    "BOT":  ("bot",       "ct"),
    "HOLD": ("hold",      None),
    "M":    ("xswitch_m", None),
}


def wiring_ff(pairs):
    """Every extracted capacitance on each net, less its left-out pair."""
    found = {}
    for name, (net, left_out) in NETS.items():
        total = sum(value for pair, value in pairs.items() if net in pair and len(pair) == 2)
        if total == 0.0:
            raise coupling.CouplingError(f"the extracted netlist has no capacitance on {net}")
        if left_out is not None:
            total -= coupling._between(pairs, net, left_out)
        found[name] = total
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print the extracted wiring on the track path nets")
    parser.add_argument("netlist", help="extracted sampler, build/signoff/NAME/netlists/sampler.spice")
    args = parser.parse_args(argv)
    try:
        found = wiring_ff(coupling.read_capacitors(args.netlist))
    except coupling.CouplingError as error:
        sys.exit(f"wiring_caps: {error}")
    for name, value in found.items():
        print(f"{name:<5} = {value:.1f}")


if __name__ == "__main__":
    main()
