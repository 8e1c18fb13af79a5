# ----------------------------------------------------------------------
# netlist.py    Schematic netlists from the design record
# ----------------------------------------------------------------------

import argparse
import json
import pathlib
import sys

from huetap import kits

FOLLOWER_PORTS = ["IN", "OUT", "IBIAS", "VDD", "VSS", "SUB"]


def _number(value):
    return f"{value:.6g}"


def _mos(kit, name, drain, gate, source, bulk, kind, device):
    model = kit.devices[kind]
    return (f"X{name} {drain} {gate} {source} {bulk} {model} "
            f"w={_number(device['w_um'])} l={_number(device['l_um'])} "
            f"m={device['fingers']}")


# ----------------------------------------------------------------------
# Follower
# ----------------------------------------------------------------------

def follower(kit, record):
    """Subcircuit text of the probe follower.

    MF sits in its own n-well tied to its source (OUT); MB and MR share a
    well on VDD. MB's finger count sets the mirror ratio against MR.
    """
    stage = record["follower"]
    lines = [
        f"* follower for {kit.name}, written by huetap.netlist from the design record",
        f".subckt follower {' '.join(FOLLOWER_PORTS)}",
        _mos(kit, "MF", "VSS", "IN", "OUT", "OUT", "pmos", stage["mf"]),
        _mos(kit, "MB", "OUT", "IBIAS", "VDD", "VDD", "pmos", stage["mb"]),
        _mos(kit, "MR", "IBIAS", "IBIAS", "VDD", "VDD", "pmos", stage["mr"]),
        ".ends follower",
    ]
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------
# Bench parameters
# ----------------------------------------------------------------------

def bench_parameters(kit, record):
    """Parameters that the shared benches take from the design record."""
    hold = record["follower"]["hold_ff"]
    lines = [
        f"* bench parameters for {kit.name}, written by huetap.netlist from the design record",
        f".param hold_load={_number(hold)}f",
    ]
    return "\n".join(lines) + "\n"


CELLS = {"follower": follower, "parameters": bench_parameters}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write a cell's netlist or the bench parameters")
    parser.add_argument("--kit", required=True)
    parser.add_argument("--record", required=True)
    parser.add_argument("--cell", required=True, choices=sorted(CELLS))
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)

    try:
        kit = kits.load(args.kit)
    except kits.KitError as error:
        sys.exit(f"netlist: {error}")
    record = json.loads(pathlib.Path(args.record).read_text())
    text = CELLS[args.cell](kit, record)
    out = pathlib.Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)


if __name__ == "__main__":
    main()
