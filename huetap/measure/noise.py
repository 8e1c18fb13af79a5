# ----------------------------------------------------------------------
# noise.py    Sampled noise and its split from the noise bench
# ----------------------------------------------------------------------

import argparse
import math
import re
import sys

import numpy

from huetap.measure import waveform
from huetap.measure.waveform import MeasureError

# ----------------------------------------------------------------------
# Files and timing of benches/noise.sp
# ----------------------------------------------------------------------

PARTS_FILE   = "noise_parts.txt"
HELD_FILE    = "noise_held.txt"
CELLS_FILE   = "cells.spice"
INSTANCE     = "xdut"

# Hold edges before SETTLED_S are left out, and each held value is read
# READ_AFTER_S after its edge, as the pedestal is.
SETTLED_S    = 50e-9
READ_AFTER_S = 2e-9
HELD_COUNT   = 100

# The leaves' root sum of squares must give the .noise total.
SUM_TOLERANCE = 1e-3

# Nets whose gate devices belong to the follower and its mirror.
FOLLOWER_GATES = ("in", "ibias")

LINE = re.compile(r"^\s*(onoise_total\S*)\s*=\s*(\S+)\s*$")


# ----------------------------------------------------------------------
# Device shares
# ----------------------------------------------------------------------

def read_parts(text):
    """The .noise total and every named part, as (name, volts) pairs.

    A line that looks like neither a part nor one of ngspice's input
    referred lines fails, so a truncated file is not read as a small one.
    """
    total, parts = None, []
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip() or line.lstrip().startswith("inoise_total"):
            continue
        found = LINE.match(line)
        if not found:
            raise MeasureError(f"line {number} of the noise parts is not read: '{line.strip()}'")
        try:
            value = float(found.group(2))
        except ValueError:
            raise MeasureError(f"line {number} of the noise parts is not a number: "
                               f"'{line.strip()}'") from None
        if not math.isfinite(value) or value < 0:
            raise MeasureError(f"line {number} of the noise parts holds {value}")
        if found.group(1) == "onoise_total":
            total = value
        else:
            parts.append((found.group(1), value))
    if total is None:
        raise MeasureError("the noise parts hold no onoise_total")
    if not parts:
        raise MeasureError("the noise parts hold no device")
    return total, parts


def leaves(parts):
    """The parts that no other part refines.

    A device prints its total and then each of its sources under longer
    names. The leaves are summed, because the OSDI devices of SG13G2
    print a device total that exceeds the circuit's.
    """
    names = {name for name, _ in parts}
    def refined(name):
        return any(other != name and other.startswith(name) and other[len(name)] in "._"
                   for other in names)
    return [(name, value) for name, value in parts if not refined(name)]


def instance_of(name):
    """The instance under the bench's device, or None for a bench part."""
    words = name.split(".")
    if INSTANCE not in words:
        return None
    index = words.index(INSTANCE)
    if index + 1 >= len(words) - 1:
        raise MeasureError(f"noise part '{name}' names no instance under {INSTANCE}")
    return words[index + 1]


def gates(cells_text):
    """Gate net of each instance of the sampler subcircuit, None off a transistor."""
    found, inside = {}, False
    for line in cells_text.lower().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == ".subckt":
            inside = len(words) > 1 and words[1] == "sampler"
            continue
        if words[0] == ".ends":
            inside = False
            continue
        if inside and words[0].startswith("x"):
            transistor = len(words) >= 6 and ("fet" in words[5] or "mos" in words[5])
            found[words[0]] = words[2] if transistor else None
    return found


def role(instance, gate_of):
    """follower, switch or bench for an instance of the sampler.

    The schematic's follower block is the follower; its other blocks and
    the capacitors are the switch's, which holds the driver and the
    capacitors' series resistance.
    """
    if instance is None:
        return "bench"
    if instance == "xfollower":
        return "follower"
    if instance not in gate_of:
        raise MeasureError(f"instance {instance} is neither a schematic block nor an "
                           f"instance of the extracted sampler")
    return "follower" if gate_of[instance] in FOLLOWER_GATES else "switch"


def split(total, parts, gate_of):
    """Root sum of squares of the leaves of each role, in volts."""
    shares = {"follower": 0.0, "switch": 0.0, "bench": 0.0}
    for name, value in leaves(parts):
        shares[role(instance_of(name), gate_of)] += value * value
    whole = math.sqrt(sum(shares.values()))
    if total <= 0 or abs(whole / total - 1) > SUM_TOLERANCE:
        raise MeasureError(f"the parts sum to {whole * 1e6:.4g} uV, not the .noise total of "
                           f"{total * 1e6:.4g} uV")
    return {key: math.sqrt(value) for key, value in shares.items()}


# ----------------------------------------------------------------------
# Held values
# ----------------------------------------------------------------------

def hold_edges(time, track, supply):
    """Times where TRACK falls through half of VDD."""
    level = track / supply
    index = numpy.nonzero((level[:-1] > 0.5) & (level[1:] <= 0.5))[0]
    fraction = (level[index] - 0.5) / (level[index] - level[index + 1])
    return time[index] + fraction * (time[index + 1] - time[index])


def held_values(time, track, supply, hold, count=HELD_COUNT):
    """HOLD READ_AFTER_S after each settled hold edge, exactly count of them."""
    edges = hold_edges(time, track, supply)
    edges = edges[(edges >= SETTLED_S) & (edges + READ_AFTER_S <= time[-1])]
    if len(edges) != count:
        raise MeasureError(f"{len(edges)} settled hold edges, not {count}")
    return numpy.interp(edges + READ_AFTER_S, time, hold)


def spread(values):
    """Sample standard deviation of the held values, in volts."""
    values = numpy.asarray(values, dtype=float)
    if len(values) < 2:
        raise MeasureError(f"{len(values)} held values, too few for a spread")
    return float(numpy.std(values, ddof=1))


# ----------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m huetap.measure.noise",
                                     description="Sampled noise and its split from the noise bench")
    parser.add_argument("--folder", help="run folder, default $SIGNOFF_DIR")
    args = parser.parse_args(argv)

    try:
        folder = waveform.folder(args.folder)
        for name in (PARTS_FILE, CELLS_FILE):
            if not (folder / name).is_file():
                raise MeasureError(f"{folder / name} does not exist")
        total, parts = read_parts((folder / PARTS_FILE).read_text(errors="replace"))
        shares  = split(total, parts, gates((folder / CELLS_FILE).read_text(errors="replace")))
        columns = waveform.read(folder / HELD_FILE, ["v(track)", "v(vdd)", "v(hold)"])
        held    = held_values(columns["time"], columns["v(track)"], columns["v(vdd)"],
                              columns["v(hold)"])
        sampled = spread(held)
    except MeasureError as error:
        print(f"noise: FAIL: {error}", file=sys.stderr)
        return 1

    print(f"tracked_noise_uv = {total * 1e6:.6g}")
    print(f"follower_noise_uv = {shares['follower'] * 1e6:.6g}")
    print(f"switch_noise_uv = {shares['switch'] * 1e6:.6g}")
    print(f"bench_noise_uv = {shares['bench'] * 1e6:.6g}")
    print(f"held_count = {len(held)}")
    print(f"ktc_noise_uv = {sampled * 1e6:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
