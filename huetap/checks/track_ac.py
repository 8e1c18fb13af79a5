# ----------------------------------------------------------------------
# track_ac.py    Track bandwidth by AC with CB's voltage forced
# ----------------------------------------------------------------------

import argparse
import json
import pathlib
import sys

from huetap import kits, netlist, spice
from huetap.corners import CORNERS

CELLS = ("follower", "switch", "cap_array", "sampler")

# CB floats at DC, so an operating point does not know its charge. The
# AC deck holds CB's voltage from a track transient through a source in
# series with an inductor that is a short at DC and open at every tone.
FORCE_HENRY = 1.0

# Stimulus of the track transient: two clock cycles, then track.
CLOCK = ("PWL(0 0 2n 0 2.1n {vdd} 12n {vdd} 12.1n 0 22n 0 22.1n {vdd} 32n {vdd} 32.1n 0 "
         "42n 0 42.1n {vdd})")
SETTLED_NS = 60.0


class TrackError(Exception):
    pass


def _cells(kit, record):
    return "\n".join(getattr(netlist, cell)(kit, record) for cell in CELLS)


def _forced(sampler_text, volts):
    lines = sampler_text.rstrip().splitlines()
    if lines[-1] != ".ends sampler":
        raise TrackError("the sampler subcircuit does not end where expected")
    return "\n".join(lines[:-1] + [f"VFORCE CT FORCE DC {volts:.6f}",
                                   f"LFORCE FORCE BOT {FORCE_HENRY}",
                                   ".ends sampler"]) + "\n"


def corner_condition(corner):
    if corner not in CORNERS:
        raise TrackError(f"unknown corner '{corner}'")
    return CORNERS[corner]


def _header(kit, corner, vdd):
    condition = corner_condition(corner)
    return [spice.library(kit, condition["process"]), f".temp {condition['temperature_c']}",
            f".param vdd={vdd}"]


# ----------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------

def transient_deck(kit, record, corner, vdd):
    lines = ["* track transient for the forced CB voltage", *_header(kit, corner, vdd),
             _cells(kit, record),
             "VDD   vdd   0 {vdd}", "VSS   vss   0 0", "VIN   in    0 0", "IREF  ibias 0 20u",
             f"VTR   track 0 {CLOCK}",
             f"CLOAD hold  vss {record['follower']['external_load_ff']}f",
             "X1    in hold track ibias vdd vss vss sampler",
             spice.control([f"tran 10p {SETTLED_NS}n",
                            "let boost = v(x1.ct) - v(x1.bot)",
                            "let gate = v(x1.xswitch.g) - v(x1.s)",
                            f"meas tran boost_v find boost at={SETTLED_NS - 1}n",
                            f"meas tran gate_v find gate at={SETTLED_NS - 1}n"]),
             ".end"]
    return "\n".join(lines) + "\n"


def ac_deck(kit, record, corner, vdd, boost_v):
    cells = "\n".join(getattr(netlist, cell)(kit, record) for cell in CELLS[:-1])
    lines = ["* track AC with CB forced", *_header(kit, corner, vdd), cells,
             _forced(netlist.sampler(kit, record), boost_v),
             "VDD   vdd   0 {vdd}", "VSS   vss   0 0", "VIN   in    0 0 AC 1", "IREF  ibias 0 20u",
             "VTR   track 0 {vdd}",
             f"CLOAD hold  vss {record['follower']['external_load_ff']}f",
             "X1    in hold track ibias vdd vss vss sampler",
             spice.control(["ac dec 200 1meg 20g",
                            "meas ac reference find vm(hold) at=10meg",
                            "let relative = vm(hold) / reference",
                            "meas ac bandwidth_hz when relative=0.70710678 fall=1",
                            "let bandwidth_mhz = bandwidth_hz / 1e6",
                            "print bandwidth_mhz"]),
             ".end"]
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------

def run(kit, record, folder, corner="tt"):
    """Boost fraction and AC bandwidth of the schematic at one corner."""
    if "switch" not in record:
        raise TrackError(f"the design record of {kit.name} holds no switch")
    vdd = kit.supply[corner_condition(corner)["supply"]]
    folder = pathlib.Path(folder)
    output = spice.run(kit, folder, "transient", transient_deck(kit, record, corner, vdd))
    settled = spice.values(output, ["boost_v", "gate_v"], where="track transient")
    output = spice.run(kit, folder, "ac", ac_deck(kit, record, corner, vdd, settled["boost_v"]))
    found = spice.values(output, ["bandwidth_mhz"], where="track AC")
    return {
        "corner":                corner,
        "boost_v":               settled["boost_v"],
        "boost_fraction":        settled["gate_v"] / vdd,
        "boost_fraction_hand":   record["switch"]["bootstrap"]["boost_fraction"],
        "bandwidth_mhz":         found["bandwidth_mhz"],
        "bandwidth_mhz_hand":    record["switch"]["hand"][corner]["bandwidth_mhz"],
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="Track bandwidth by AC with CB's voltage forced")
    parser.add_argument("--kit", required=True)
    parser.add_argument("--record", required=True)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--folder", default="build/track_ac")
    args = parser.parse_args(argv)
    try:
        kit = kits.load(args.kit)
        record = json.loads(pathlib.Path(args.record).read_text())
        figures = run(kit, record, pathlib.Path(args.folder) / kit.name, args.corner)
    except (kits.KitError, OSError, ValueError, TrackError, spice.SpiceError) as error:
        sys.exit(f"track_ac: {error}")
    for name, value in figures.items():
        print(f"{name:<22} = {value}" if isinstance(value, str) else f"{name:<22} = {value:.4g}")


if __name__ == "__main__":
    main()
