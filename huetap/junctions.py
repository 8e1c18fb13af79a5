# ----------------------------------------------------------------------
# junctions.py    Source and drain areas and perimeters of a finger row
# ----------------------------------------------------------------------

# A device of f fingers is drawn by huetap/primitives/mosfet.py as f + 1
# source-drain strips across one diffusion of the finger width: the two
# end strips of the kit's outer strip width, the rest of its inner width.
# The even strips from the left (port A) form one side, the odd strips
# (port B) the other. A mirror's output device is a row of two such
# islands (huetap/primitives/centroid.py), each with end strips of its own.
#
# Perimeters follow the convention of both kits' models, which is also
# what Magic writes: a strip's whole outline, gate edges included. BSIM4
# with PERMOD = 1 (SKY130) and the IHP PSP subcircuits (SG13G2) take the
# gate edges, w for each finger, back out of pd and ps, and charge them
# at their own gate-edge capacitance whatever pd and ps are.

import math
from collections import namedtuple

# Totals of one side of a device: area (um2), perimeter with the gate
# edges (um) and the gate edges alone (um).
Side = namedtuple("Side", "area_um2 perimeter_um gate_um")

KINDS = ("nmos", "pmos")


class JunctionError(ValueError):
    pass


# ----------------------------------------------------------------------
# Islands
# ----------------------------------------------------------------------

def mirror_islands(outputs):
    """Finger counts of a mirror's output islands, left and right of its diode.

    An odd count puts its extra finger on the left.
    """
    return [count for count in ((outputs + 1) // 2, outputs // 2) if count > 0]


# ----------------------------------------------------------------------
# Areas and perimeters
# ----------------------------------------------------------------------

def _size(device, name):
    if not isinstance(device, dict):
        raise JunctionError(f"{name}: the device is not a table of w_um and fingers")
    for key in ("w_um", "fingers"):
        if key not in device:
            raise JunctionError(f"{name}: the device has no '{key}'")
    width, fingers = device["w_um"], device["fingers"]
    if (isinstance(width, bool) or not isinstance(width, (int, float))
            or not math.isfinite(width) or width <= 0):
        raise JunctionError(f"{name}: finger width {width!r} is not a positive number")
    if isinstance(fingers, bool) or not isinstance(fingers, int) or fingers < 1:
        raise JunctionError(f"{name}: finger count {fingers!r} is not a whole number of at least 1")
    return width, fingers


def sides(kit, device, islands=None, name="device"):
    """Even and odd strips' totals of a device drawn as islands of fingers.

    The width is the drawn one, on the kit's grid. Without islands the
    device is one row of all its fingers.
    """
    w_um, fingers = _size(device, name)
    islands = [fingers] if islands is None else list(islands)
    if (not islands or any(isinstance(n, bool) or not isinstance(n, int) or n < 1 for n in islands)
            or sum(islands) != fingers):
        raise JunctionError(f"{name}: islands {islands} do not hold its {fingers} fingers")
    width = kit.dbu(w_um) * kit.dbu_um
    if width <= 0:
        raise JunctionError(f"{name}: finger width {w_um} um is below the kit's grid")
    inner, outer = (strip * kit.dbu_um for strip in kit.source_drain_dbu())
    totals = {0: [0.0, 0.0, 0.0], 1: [0.0, 0.0, 0.0]}
    for count in islands:
        for index in range(count + 1):
            end = index in (0, count)
            strip = outer if end else inner
            total = totals[index % 2]
            total[0] += strip * width
            total[1] += 2 * (strip + width)
            total[2] += (1 if end else 2) * width
    return {"even": Side(*totals[0]), "odd": Side(*totals[1])}


def terminals(kit, device, drain_even=False, islands=None, name="device"):
    """The drain's and the source's totals; the drain is odd unless drain_even."""
    both = sides(kit, device, islands, name)
    drain, source = ("even", "odd") if drain_even else ("odd", "even")
    return {"drain": both[drain], "source": both[source]}


def unlisted(kit, w_um):
    """One finger's side as the models see it when the instance gives no areas.

    A kit whose subcircuit then takes strips of its own (the table's
    DEVICES default_strip_um) gets those; otherwise area and perimeter
    are zero and only the gate edge is left.
    """
    strip = kit.devices.get("default_strip_um")
    if strip is None:
        return Side(0.0, w_um, w_um)
    return Side(strip * w_um, 2 * (strip + w_um), w_um)


# ----------------------------------------------------------------------
# Netlist properties
# ----------------------------------------------------------------------

def instance(kit, device, drain_even=False, islands=None, name="device"):
    """ad, as, pd and ps of one of a device's m = fingers parallel instances.

    Each instance carries its share of the drawn totals, so that the m
    instances together carry them whole.
    """
    ends = terminals(kit, device, drain_even, islands, name)
    fingers = device["fingers"]
    return {"ad": ends["drain"].area_um2 / fingers, "as": ends["source"].area_um2 / fingers,
            "pd": ends["drain"].perimeter_um / fingers, "ps": ends["source"].perimeter_um / fingers}


# ----------------------------------------------------------------------
# Capacitance
# ----------------------------------------------------------------------

def capacitance_ff(kit, kind, side, gate_edge=True):
    """Junction capacitance of one side from the kit's JUNCTION table.

    The perimeter away from the gate takes the perimeter figure, the gate
    edges the gate-edge figure; without gate_edge they are left out, for
    loads whose simulated figures already hold them.
    """
    if kit.junction is None:
        raise JunctionError(f"kit {kit.name} has no JUNCTION table")
    if kind not in kit.junction:
        raise JunctionError(f"kit {kit.name} JUNCTION table has no '{kind}' row")
    row = kit.junction[kind]
    capacitance = (row["area_ff_um2"] * side.area_um2
                   + row["perimeter_ff_um"] * max(side.perimeter_um - side.gate_um, 0.0))
    if gate_edge:
        capacitance += row["gate_edge_ff_um"] * side.gate_um
    return capacitance
