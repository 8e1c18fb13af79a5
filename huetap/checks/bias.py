# ----------------------------------------------------------------------
# bias.py    Follower bias current against the design record
# ----------------------------------------------------------------------

import argparse
import json
import math
import os
import pathlib
import sys

from huetap import kits, sizing, spice

TOP          = "sampler"
PORTS        = ("in", "hold", "track", "ibias", "vdd", "vss", "sub")
REFERENCE_UA = sizing.REFERENCE_UA
DECK         = "bias"


class BiasError(Exception):
    pass


# ----------------------------------------------------------------------
# Design record
# ----------------------------------------------------------------------

def _current(value):
    return (isinstance(value, (int, float)) and not isinstance(value, bool)
            and math.isfinite(value) and value > 0)


def read_record(path):
    """The follower current of the design record, in uA."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise BiasError(f"no design record at {path}")
    try:
        record = json.loads(path.read_text())
    except (OSError, UnicodeDecodeError, ValueError) as error:
        raise BiasError(f"design record {path} can't be read: {error}") from None

    follower = record.get("follower") if isinstance(record, dict) else None
    if not isinstance(follower, dict):
        raise BiasError(f"design record {path} holds no follower")
    for key, words in (("current_ua", "follower current"), ("reference_ua", "reference current")):
        if key not in follower:
            raise BiasError(f"design record {path} holds no {words} ({key})")
        if not _current(follower[key]):
            raise BiasError(f"design record {path}: {words} {follower[key]!r} is not a positive current")

    # The deck draws the benches' reference, so a record sized on another
    # one can't be compared with it.
    if not math.isclose(follower["reference_ua"], REFERENCE_UA):
        raise BiasError(f"design record {path} is sized on a {follower['reference_ua']} uA reference, "
                        f"not the {REFERENCE_UA:g} uA that the testbench draws")
    return float(follower["current_ua"])


# ----------------------------------------------------------------------
# Netlist, header and supply
# ----------------------------------------------------------------------

def check_netlist(path):
    """The netlist's path, once it holds exactly one sampler with its ports."""
    if not path:
        raise BiasError("no netlist given and SIGNOFF_NETLIST is not set")
    path = pathlib.Path(path)
    if not path.is_file():
        raise BiasError(f"no extracted netlist at {path}")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise BiasError(f"netlist {path} can't be read: {error}") from None

    found = []
    for line in spice.logical_lines(text):
        words = line.lower().split()
        if len(words) >= 2 and words[0] == ".subckt" and words[1] == TOP:
            found.append(words[2:])
    if not found:
        raise BiasError(f"netlist {path} holds no {TOP} subcircuit")
    if len(found) > 1:
        raise BiasError(f"netlist {path} holds {len(found)} {TOP} subcircuits")
    if tuple(found[0]) != PORTS:
        raise BiasError(f"the {TOP} subcircuit of {path} has ports {' '.join(found[0]).upper()}, "
                        f"not {' '.join(PORTS).upper()}")
    return path.resolve()


def check_header(path):
    if not path:
        raise BiasError("no model header given and SIGNOFF_HEADER is not set")
    path = pathlib.Path(path)
    if not path.is_file():
        raise BiasError(f"no model header at {path}")
    return path.resolve()


def read_supply(text):
    if not text:
        raise BiasError("no supply given and SIGNOFF_VDD is not set")
    try:
        vdd = float(text)
    except ValueError:
        raise BiasError(f"supply '{text}' is not a voltage") from None
    if not math.isfinite(vdd) or vdd <= 0:
        raise BiasError(f"supply '{text}' is not a positive voltage")
    return vdd


# ----------------------------------------------------------------------
# Operating point
# ----------------------------------------------------------------------

def deck(header, netlist, vdd):
    """Hold state at DC: TRACK low, IN at 0 V, the reference out of IBIAS.

    Track mode has no DC state, because CB floats and its charge is set
    only by the clock, so the operating point is taken while holding.
    """
    lines = [
        "* follower bias at the hold-state operating point",
        f'.include "{header}"',
        f'.include "{netlist}"',
        # Holding leaves HOLD and CREF with nothing but capacitors and off
        # devices. SG13G2 failed such a point at ff, 1.32 V and -40 C until
        # every node had 1 Tohm to ground, which moves the supply by under 1 nA.
        ".option rshunt=1e12",
        f"VDD   vdd   0 {vdd}",
        "VSS   vss   0 0",
        "VIN   in    0 0",
        "VTR   track 0 0",
        f"IREF  ibias 0 {REFERENCE_UA:g}u",
        f"X1    in hold track ibias vdd vss vss {TOP}",
        # A source that delivers current reads negative in ngspice.
        spice.control(["op",
                       "let supply_ua = -1e6 * i(vdd)",
                       "print supply_ua"]),
        ".end",
    ]
    return "\n".join(lines) + "\n"


def measure(kit, folder, header, netlist, vdd):
    """Mean VDD current at the operating point, in uA."""
    output = spice.run(kit, folder, DECK, deck(header, netlist, vdd))
    try:
        return spice.values(output, ["supply_ua"], where="bias operating point")["supply_ua"]
    except spice.SpiceError as error:
        raise BiasError(f"{error}; see {pathlib.Path(folder) / DECK}.log") from None


# ----------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------

def report(supply_ua, record_ua):
    """Follower current and its error against the record.

    The reference reaches ground through MR from VDD, so it is part of
    the supply current and is taken off once.
    """
    follower = supply_ua - REFERENCE_UA
    error = 100 * abs(follower / record_ua - 1)
    return [
        f"# supply {supply_ua:.3f} uA less the {REFERENCE_UA:g} uA reference, record {record_ua:g} uA",
        f"follower_current_ua = {follower:.3f}",
        f"follower_error_pct  = {error:.4f}",
    ]


# ----------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Follower bias current against the design record")
    parser.add_argument("--kit", required=True)
    parser.add_argument("--record", required=True)
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--vdd", default=os.environ.get("SIGNOFF_VDD"))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    args = parser.parse_args(argv)
    try:
        kit = kits.load(args.kit)
        record_ua = read_record(args.record)
        netlist = check_netlist(args.netlist)
        header = check_header(args.header)
        vdd = read_supply(args.vdd)
        if not args.folder:
            raise BiasError("no run folder given and SIGNOFF_DIR is not set")
        lines = report(measure(kit, args.folder, header, netlist, vdd), record_ua)
    except (kits.KitError, BiasError, spice.SpiceError, OSError) as error:
        sys.exit(f"bias: {error}")
    print("\n".join(lines))


if __name__ == "__main__":
    main()
