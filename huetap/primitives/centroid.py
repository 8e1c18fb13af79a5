# ----------------------------------------------------------------------
# centroid.py    Common-centroid mirrors and matched device pairs
# ----------------------------------------------------------------------

from collections import namedtuple

import klayout.db as db

from huetap.junctions import mirror_islands
from huetap.primitives.contacts import via_stack
from huetap.primitives.core import Part
from huetap.primitives.mosfet import IMPLANT, mosfet

DEVICES = "AB"

Island = namedtuple("Island", "role ports diffusion gates")


# ----------------------------------------------------------------------
# Row of islands
# ----------------------------------------------------------------------

# Every group is a mosfet island of its own at the kit's diffusion
# spacing. Inside an island the fingers share diffusion, but a strip
# between two groups would join a drain of one device to a drain of the
# other, so no strip is shared across a group boundary. In each island
# the even strips are sources (port A) and the odd ones drains (port B).

def _row(kit, layout, part, kind, w_um, l_um, groups):
    space = kit.rule_dbu("diffusion.space")
    cells = {}
    islands = []
    x = 0
    for role, fingers in groups:
        if fingers not in cells:
            cells[fingers] = mosfet(kit, layout, kind, w_um, l_um, fingers, f"{part.cell.name}_f{fingers}")
        island = cells[fingers]
        ports = part.place(island, x, 0)
        channels = (island.region("poly") & island.region("diffusion")).moved(x, 0)
        gates = sorted((polygon.bbox() for polygon in channels.each()), key=lambda box: box.left)
        islands.append(Island(role, ports, island.diffusion.moved(x, 0), gates))
        x += island.diffusion.width() + space

    # one implant over the row, so that no sliver is left between islands
    implant = IMPLANT[kind]
    if kit.has_layer(implant):
        part.box(implant, part.region(implant).bbox())

    part.diffusion = db.Box()
    for island in islands:
        part.diffusion += island.diffusion
    part.fingers = [(island.role, gate) for island in islands for gate in island.gates]
    return islands


def _via_size(kit):
    """Sides of a via pad that meets both metals' minimum area.

    A pad short of the area grows about its centre in via_stack, which
    would take it past the spacing that the rows and tracks here keep.
    """
    short = kit.snap_up(kit.rule_dbu("via1.size") + 2 * kit.rule_dbu("via1.below_end"))
    area = max(kit.rule(f"{metal}.min_area") for metal in ("metal1", "metal2")) / kit.dbu_um ** 2
    return short, max(short, kit.snap_up(int(area / short) + 1))


def _source_bar(kit, part, islands):
    """Every island's source bar joined in one first-metal bar.

    The bar runs as far past the last drain strip as it starts before the
    first, so that a dummy's via onto it lands whichever strip ends the row.
    """
    first, last = islands[0], islands[-1]
    inset = first.ports["A"].box.left - first.diffusion.left
    bar = db.Box(first.ports["A"].box.left, first.ports["A"].box.bottom,
                 max(last.ports["A"].box.right, last.diffusion.right - inset), first.ports["A"].box.top)
    part.box("metal1", bar)
    return bar


def _tie_dummy(kit, part, island, source):
    """Gate, drains and source of a dummy island onto the source bar.

    The gate via sits on top of the gate strap, not across it, so that
    its first metal keeps the strap's spacing to the strips below.
    """
    short, long = _via_size(kit)
    gate, drains = island.ports["G"].box, island.ports["B"].box
    x = kit.snap(gate.center().x - short // 2)
    upper = via_stack(kit, part, db.Box(x, gate.bottom, x + short, gate.bottom + long), "metal1", "metal2")
    x = kit.snap(gate.center().x - long // 2)
    lower = via_stack(kit, part, db.Box(x, source.bottom, x + long, source.top), "metal1", "metal2")
    plate = db.Box(min(upper["metal2"].left, drains.left), lower["metal2"].bottom,
                   max(upper["metal2"].right, drains.right), upper["metal2"].top)
    part.box("metal2", plate)
    return plate


def _drop(kit, island):
    """A second-metal column down from the drain strip nearest the island's centre."""
    width = kit.snap_up(max(kit.rule_dbu("via1.size") + 2 * kit.rule_dbu("via1.below_enclosure"),
                            kit.rule_dbu("metal2.width")))
    edges = [island.diffusion.left] + [x for gate in island.gates for x in (gate.left, gate.right)]
    edges.append(island.diffusion.right)
    strips = list(zip(edges[0::2], edges[1::2]))
    drains = [(left + right) // 2 for left, right in strips[1::2]]
    centre = island.diffusion.center().x
    x = kit.snap(min(drains, key=lambda drain: (abs(drain - centre), drain)) - width // 2)
    bar = island.ports["B"].box
    return db.Box(x, bar.bottom, x + width, bar.top)


def _check(kind, w_um, l_um, dummies):
    if kind not in IMPLANT:
        raise ValueError(f"unknown device kind '{kind}'")
    if w_um <= 0 or l_um <= 0:
        raise ValueError(f"finger size {w_um} by {l_um} um is not a size")
    if dummies < 0:
        raise ValueError("the dummy count cannot be negative")


# ----------------------------------------------------------------------
# Mirror
# ----------------------------------------------------------------------

def mirror(kit, layout, kind, w_um, l_um, outputs, diode=1, dummies=1, name=None):
    """A diode device at the centre of a row, its output device split on both sides.

    Ports: G (every gate, first metal), S (every source and the dummies,
    first metal), OUT (the outputs' drains, second metal, below the row)
    and DIODE (the diode's drains, second metal, at the row's middle).
    """
    _check(kind, w_um, l_um, dummies)
    if outputs < 1:
        raise ValueError("a mirror needs at least one output finger")
    if diode < 1:
        raise ValueError("a mirror needs at least one diode finger")
    part = Part(kit, layout, name or f"mirror_{kind}_{outputs}to{diode}")
    metal1, metal2 = "metal1", "metal2"

    # An odd output count puts its extra finger at the far end of the
    # left group (5 | 1 | 4 for nine). With every island at the diffusion
    # spacing the outputs' centroid then sits about two thirds of a finger
    # pitch left of the diode. Widening the right gap to cancel that would
    # give the diode unequal neighbours, and a lone ninth island anywhere
    # in the row moves the centroid further.
    left, right = (mirror_islands(outputs) + [0])[:2]
    groups = [("dummy", dummies), ("output", left), ("diode", diode), ("output", right), ("dummy", dummies)]
    islands = _row(kit, layout, part, kind, w_um, l_um, [group for group in groups if group[1] > 0])
    devices = [island for island in islands if island.role != "dummy"]

    # sources and dummies
    source = _source_bar(kit, part, islands)
    plates = [_tie_dummy(kit, part, island, source) for island in islands if island.role == "dummy"]

    # gates
    straps = [island.ports["G"].box for island in devices]
    gate = db.Box(min(strap.left for strap in straps), min(strap.bottom for strap in straps),
                  max(strap.right for strap in straps), max(strap.top for strap in straps))
    part.box(metal1, gate)

    # outputs' drains down across the source bar
    strap, _ = _via_size(kit)
    top = min([source.bottom] + [plate.bottom for plate in plates]) - kit.rule_dbu("metal2.space")
    drops = [_drop(kit, island) for island in devices if island.role == "output"]
    out = db.Box(min(drop.left for drop in drops), top - strap, max(drop.right for drop in drops), top)
    part.box(metal2, out)
    for drop in drops:
        part.box(metal2, db.Box(drop.left, out.bottom, drop.right, drop.top))

    part.port("G", metal1, gate)
    part.port("S", metal1, source)
    part.port("OUT", metal2, out)
    part.port("DIODE", metal2, next(island for island in devices if island.role == "diode").ports["B"].box)
    return part


# ----------------------------------------------------------------------
# Pair
# ----------------------------------------------------------------------

def centroid_pair(kit, layout, kind, w_um, l_um, fingers, pattern="ABBA", dummies=1, name=None):
    """Two devices A and B, an island of fingers for each letter of the pattern.

    Ports: S (both sources and the dummies, first metal), GA and GB on
    second-metal tracks above the row, DA and DB on tracks below it.
    """
    _check(kind, w_um, l_um, dummies)
    if fingers < 1:
        raise ValueError("each island needs at least one finger")
    unknown = sorted(set(pattern) - set(DEVICES))
    if unknown:
        raise ValueError(f"pattern '{pattern}' holds letters other than A and B: {', '.join(unknown)}")
    if set(pattern) != set(DEVICES):
        raise ValueError(f"pattern '{pattern}' must hold both A and B")
    part = Part(kit, layout, name or f"pair_{kind}_{pattern}_f{fingers}")
    metal1, metal2 = "metal1", "metal2"
    space1 = kit.rule_dbu("metal1.space")
    space2 = kit.rule_dbu("metal2.space")
    via, long = _via_size(kit)

    groups = [("dummy", dummies)] + [(letter, fingers) for letter in pattern] + [("dummy", dummies)]
    islands = _row(kit, layout, part, kind, w_um, l_um, [group for group in groups if group[1] > 0])
    devices = [island for island in islands if island.role != "dummy"]

    # sources and dummies
    source = _source_bar(kit, part, islands)
    plates = [_tie_dummy(kit, part, island, source) for island in islands if island.role == "dummy"]

    # Each device has a track above the row for its gates and one below
    # for its drains. A riser that crosses the other device's track does
    # so on the other metal.

    # gates
    straps = [island.ports["G"].box for island in devices]
    floor = max([strap.top for strap in straps] + [plate.top for plate in plates])
    for position, letter in enumerate(DEVICES):
        bottom = floor + space2 + position * (via + space2)
        members = [island for island in devices if island.role == letter]
        pads = []
        for island in members:
            strap = island.ports["G"].box
            x = kit.snap(strap.center().x - via // 2)
            part.box(metal1, db.Box(x, strap.bottom, x + via, bottom + via))
            pad = kit.snap(strap.center().x - long // 2)
            via_stack(kit, part, db.Box(pad, bottom, pad + long, bottom + via), metal1, metal2)
            pads.append(pad)
        track = db.Box(min(pads), bottom, max(pads) + long, bottom + via)
        part.box(metal2, track)
        part.port(f"G{letter}", metal2, track)

    # drains
    turn = source.bottom - space1
    for position, letter in enumerate(DEVICES):
        top = turn - long - space2 - position * (via + space2)
        members = [island for island in devices if island.role == letter]
        columns = [_drop(kit, island) for island in members]
        landings = []
        for column in columns:
            if position == 0:
                part.box(metal2, db.Box(column.left, top - via, column.right, column.top))
                landings.append(column)
                continue
            x = kit.snap(column.center().x - via // 2)
            part.box(metal2, db.Box(column.left, turn - long, column.right, column.top))
            via_stack(kit, part, db.Box(x, turn - long, x + via, turn), metal1, metal2)
            part.box(metal1, db.Box(x, top - via, x + via, turn))
            pad = kit.snap(column.center().x - long // 2)
            via_stack(kit, part, db.Box(pad, top - via, pad + long, top), metal1, metal2)
            landings.append(db.Box(pad, top - via, pad + long, top))
        track = db.Box(min(box.left for box in landings), top - via, max(box.right for box in landings), top)
        part.box(metal2, track)
        part.port(f"D{letter}", metal2, track)

    part.port("S", metal1, source)
    return part
