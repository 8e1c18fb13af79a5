# ----------------------------------------------------------------------
# switch.py    Bootstrapped T-switch in its isolated pocket
# ----------------------------------------------------------------------

import klayout.db as db

from huetap.netlist import DRAIN_BELOW, switch_devices
from huetap.primitives import Part, grow, mosfet, nwell_ring, tap
from huetap.primitives.route import ROUTING, Grid, Nets, route_nets, track_pitch, track_space, up, via_pad

SWITCH_ROW = ["MS1", "MS2"]

# The source of a device lands on the bar below it (port A) and the drain
# on the second-metal bar across its middle (port B). MS1 is turned round
# (huetap.netlist's DRAIN_BELOW, which its junctions follow), so that S
# leaves on its middle bar to the left and M joins MS2 below.

# P-wells of the pocket from left to right, and the n-wells outside it.
# Each well holds rows of driver devices from the bottom up; a device
# sits in the well of its bulk net. The series switches take the bottom
# row of their body's well.
POCKET  = ["Z", "BOT", "VSS"]
OUTSIDE = ["CT", "VDD"]
DRIVER_ROWS = {
    "Z":   [["MGC"], ["MLIM"]],
    "BOT": [["MBIN"], ["MXS"]],
    "VSS": [["MREF", "MSH", "MIN1"], ["MGD", "MBOT", "MNN2"]],
    "CT":  [["MCH", "MTOP"]],
    "VDD": [["MXP", "MIP1", "MNP2", "MNC2"]],
}

# Cell edge on which each routed port leaves.
PORT_SIDES = {
    "BOT":   "top",
    "CT":    "top",
    "TRACK": "top",
    "VDD":   "top",
    "REF":   "right",
    "VSS":   "right",
}

# Nets in routing order: the switch nodes first, the supplies last,
# because the supplies reach the ring and the taps from almost anywhere.
ROUTE_ORDER = ["M", "S", "G", "X", "BOT", "Z", "GL", "NR", "NP", "TRACKB",
               "TRACK", "REF", "CT", "VSS", "VDD"]

# Free routing tracks between devices in a row, between rows, round the
# contents of each well, and on each side of HOLD.
DEVICE_GAP_TRACKS   = 3
SWITCH_GAP_TRACKS   = 3
CHANNEL_TRACKS      = 5
MARGIN_TRACKS       = 2
EDGE_TRACKS         = 2
HOLD_KEEPOUT_TRACKS = 2


def _union(boxes):
    result = db.Box()
    for box in boxes:
        result += box
    return result


def rows(stage):
    """Device rows of every well for a stage, the series switches first.

    A driver device that the stage does not hold, such as MNC2 on a kit
    without it, is left out of its row.
    """
    body = stage["body"]
    if body not in POCKET:
        raise ValueError(f"the switch body {body} is not a p-well of the pocket")
    placed = {well: [[name for name in row if name in stage["driver"]] for row in driver]
              for well, driver in DRIVER_ROWS.items()}
    for well in POCKET:
        placed[well].insert(0, list(SWITCH_ROW) if well == body else [])
    return placed


# ----------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------

def _access(kit, device):
    """Via pads on grid points for each terminal, the device's origin being one.

    Each pad is one router footprint, joined to its bar by the bar's own
    metal widened over it. The pad below never grows upward and the gate
    pad never downward, because the bars sit at first-metal spacing from
    the drain strips.
    """
    pitch = track_pitch(kit)
    half  = via_pad(kit) // 2
    cut   = kit.rule_dbu("via1.size") // 2

    def footprint(x, y):
        return db.Box(x - half, y - half, x + half, y + half)

    def via(x, y):
        device.box("via1", db.Box(x - cut, y - cut, x + cut, y + cut))

    bar = device.ports["A"].box
    x = round(bar.center().x / pitch) * pitch
    y = (bar.top - half) // pitch * pitch
    below = footprint(x, y)
    device.box("metal1", bar + below)
    device.box("metal2", below)
    via(x, y)

    strap = device.ports["G"].box
    x = round(strap.center().x / pitch) * pitch
    y = up(strap.bottom + half, pitch)
    above = footprint(x, y)
    device.box("metal1", strap + above)
    device.box("metal2", above)
    via(x, y)

    middle = device.ports["B"].box
    centre = middle.center()
    across = footprint(round(centre.x / pitch) * pitch, round(centre.y / pitch) * pitch)
    bar = _aligned(kit, middle, pitch, half, (below, above))
    device.box("metal2", bar + across)
    return {"A": below, "B": across, "G": above}


def _aligned(kit, bar, pitch, half, pads):
    """The middle bar grown over a row of pads that stops just short of it.

    A grid point whose pad stops within the metal space of its own net's
    bar is blocked, so such a row walls in the bar's terminal. The row is
    taken into the bar.
    """
    space = track_space(kit)
    top, bottom = bar.top, bar.bottom
    row = up(bar.top, pitch)
    if 0 <= row - half - bar.top < space:
        top = row + half
    row = bar.bottom // pitch * pitch
    if 0 <= bar.bottom - (row + half) < space:
        bottom = row - half
    grown = db.Box(bar.left, bottom, bar.right, top)
    for pad in pads:
        if grown.bottom - space < pad.top and pad.bottom < grown.top + space:
            raise ValueError(f"the middle bar {bar} grown to the grid meets a pad at {pad}")
    return grown


def _terminals(device, pads=None):
    """Metal of the bar below (A), the middle bar (B) and the gate (G)."""
    below, gate = device.ports["A"].box, device.ports["G"].box
    metal1 = device.region("metal1").merged()
    metal2 = device.region("metal2").merged()
    shapes = {
        "A": {"metal1": metal1.interacting(db.Region(below))},
        "G": {"metal1": metal1.interacting(db.Region(gate))},
    }
    shapes["B"] = {"metal1": metal1 - shapes["A"]["metal1"] - shapes["G"]["metal1"],
                   "metal2": metal2.interacting(db.Region(device.ports["B"].box))}
    for terminal, box in (pads or {}).items():
        if terminal != "B":
            shapes[terminal]["metal2"] = metal2.interacting(db.Region(box))
    return shapes


def _devices(kit, layout, stage):
    devices = {}
    for name, kind, size, drain, gate, source, bulk, _ in switch_devices(stage):
        device = mosfet(kit, layout, kind, size["w_um"], size["l_um"], size["fingers"], name)
        device.kind = kind
        device.nets = (drain, gate, source, bulk)
        pads = None if name in SWITCH_ROW else _access(kit, device)
        device.terminals = _terminals(device, pads)
        devices[name] = device
    return devices


def _terminal_nets(name, device):
    drain, gate, source, _ = device.nets
    if name in DRAIN_BELOW:
        return {"A": drain, "B": source, "G": gate}
    return {"A": source, "B": drain, "G": gate}


# ----------------------------------------------------------------------
# Placement
# ----------------------------------------------------------------------

def _check_wells(devices, placed):
    for well, levels in placed.items():
        for name in sum(levels, []):
            bulk = devices[name].nets[3]
            kind = "pmos" if well in OUTSIDE else "nmos"
            if bulk != well or devices[name].kind != kind:
                raise ValueError(f"{name} ({devices[name].kind}, bulk {bulk}) is placed in the {well} well")
    names = sorted(sum((sum(levels, []) for levels in placed.values()), []))
    if names != sorted(devices):
        raise ValueError("the rows do not place every device once")


def _row(devices, names, x, y, gap, pitch):
    """Offsets on grid points of devices left to right from x, at height y."""
    offsets = {}
    for name in names:
        box = devices[name].bbox()
        dx = up(x - box.left, pitch)
        offsets[name] = (dx, y)
        x = dx + box.right + gap
    return offsets


def _extent(devices, offsets):
    return _union(devices[name].bbox().moved(db.Vector(*offsets[name])) for name in offsets)


def _plan_pocket(devices, placed, pitch):
    """Device offsets in each p-well, rows at heights shared by the three."""
    gap     = DEVICE_GAP_TRACKS * pitch
    channel = CHANNEL_TRACKS * pitch
    levels  = max(len(placed[well]) for well in POCKET)

    floors = []
    y = 0
    for level in range(levels):
        names = [name for well in POCKET
                 for name in (placed[well][level] if level < len(placed[well]) else [])]
        low  = min(devices[name].bbox().bottom for name in names)
        high = max(devices[name].bbox().top for name in names)
        floors.append(up(y - low, pitch))
        y = floors[-1] + high + channel

    offsets = {}
    for well in POCKET:
        for level, names in enumerate(placed[well]):
            if names == SWITCH_ROW:
                offsets.update(_row(devices, names, 0, floors[level], SWITCH_GAP_TRACKS * pitch, pitch))
            else:
                offsets.update(_row(devices, names, 0, floors[level], gap, pitch))
    return offsets


def _outside_wells(kit, layout, part, devices, placed, ring, nets):
    """The CT and VDD wells above the pocket, each with its N+ tap."""
    pitch = track_pitch(kit)
    gap = DEVICE_GAP_TRACKS * pitch
    enclosure = max(kit.rule_dbu("nwell.pdiffusion_enclosure"), kit.rule_dbu("nwell.ntap_enclosure"))
    deep = grow(ring.outline, -kit.rule_dbu("deep_well.nwell_outside"))
    floor = max(deep.top + kit.rule_dbu("deep_well.nwell_space"),
                ring.outline.top + kit.rule_dbu("nwell.space")) + enclosure
    floor = up(floor, pitch)

    wells = {}
    x = ring.outline.left + enclosure
    for well in OUTSIDE:
        names = placed[well][0]
        offsets = _row(devices, names, x, floor, gap, pitch)
        _place(part, devices, offsets, nets)
        height = max(devices[name].diffusion.height() for name in names)
        tie = tap(kit, layout, "n", pitch * kit.dbu_um, height * kit.dbu_um, f"{well}_tie")
        right = max(offsets[name][0] + devices[name].bbox().right for name in names)
        ports = part.place(tie, up(right + gap, pitch) - pitch // 2, floor)
        nets.add(well, {"metal1": db.Region(ports["T"].box)})
        diffusions = [devices[name].diffusion.moved(db.Vector(*offsets[name])) for name in names]
        box = grow(_union(diffusions + [ports["T"].box]), enclosure)
        part.box("nwell", box)
        wells[well] = box
        x = kit.snap_up(box.right + kit.rule_dbu("nwell.space") + enclosure)
    return wells


def _place(part, devices, offsets, nets):
    for name, (dx, dy) in offsets.items():
        device = devices[name]
        part.place(device, dx, dy)
        move = db.Trans(dx, dy)
        for terminal, net in _terminal_nets(name, device).items():
            nets.add(net, {layer: region.transformed(move)
                           for layer, region in device.terminals[terminal].items()})


# ----------------------------------------------------------------------
# Block
# ----------------------------------------------------------------------

def switch(kit, record, layout):
    stage = record["switch"]
    if stage["topology"] != "t_switch":
        raise ValueError(f"the switch layout draws a T-switch, not a {stage['topology']}")
    part  = Part(kit, layout, "switch")
    pitch = track_pitch(kit)
    nets  = Nets()

    devices = _devices(kit, layout, stage)
    placed  = rows(stage)
    _check_wells(devices, placed)

    # ------------------------------------------------------------------
    # Pocket contents
    # ------------------------------------------------------------------

    offsets = _plan_pocket(devices, placed, pitch)
    margin = kit.snap_up(max(kit.rule_dbu("nwell.ndiffusion_space"), kit.rule_dbu("nwell.ptap_space"))
                         + MARGIN_TRACKS * pitch)
    strip  = kit.rule_dbu("nwell.width")

    # wells side by side, each with a P+ tap down its left side
    gap = DEVICE_GAP_TRACKS * pitch
    contents = {}
    x = 0
    for well in POCKET:
        names = sum(placed[well], [])
        box = _extent(devices, {name: offsets[name] for name in names})
        x = up(x, pitch)
        shift = up(x + pitch // 2 + gap - box.left, pitch)
        for name in names:
            offsets[name] = (offsets[name][0] + shift, offsets[name][1])
        box = box.moved(db.Vector(shift, 0))
        tie = tap(kit, layout, "p", pitch * kit.dbu_um, box.height() * kit.dbu_um, f"{well}_tie")
        ports = part.place(tie, x - pitch // 2, box.bottom)
        nets.add(well, {"metal1": db.Region(ports["T"].box)})
        contents[well] = box + ports["T"].box
        x = contents[well].right + 2 * margin + strip
    _place(part, devices, {name: offsets[name] for well in POCKET for name in sum(placed[well], [])}, nets)

    # ------------------------------------------------------------------
    # Pocket ring and the n-well strips between the p-wells
    # ------------------------------------------------------------------

    hole = grow(_union(contents.values()), margin)
    scratch = db.Layout()
    scratch.dbu = kit.dbu_um
    trial = nwell_ring(kit, scratch, hole, pocket=True)
    inset = trial.opening.left - hole.left
    ring = nwell_ring(kit, layout, grow(hole, inset), pocket=True, name="pocket_ring")
    part.place(ring)
    nets.add("VDD", {"metal1": ring.region("metal1")})

    for left, right in zip(POCKET, POCKET[1:]):
        x = kit.snap((contents[left].right + contents[right].left - strip) // 2)
        part.box("nwell", db.Box(x, ring.opening.bottom - strip, x + strip, ring.opening.top + strip))

    wells = _outside_wells(kit, layout, part, devices, placed, ring, nets)

    # ------------------------------------------------------------------
    # Switch wiring by hand
    # ------------------------------------------------------------------

    ms1 = {name: port.moved(db.Trans(*offsets["MS1"])) for name, port in devices["MS1"].ports.items()}
    ms2 = {name: port.moved(db.Trans(*offsets["MS2"])) for name, port in devices["MS2"].ports.items()}

    # M below both switches and G above them, a pitch tall for the router
    m_bar = db.Box(ms1["A"].box.left, ms1["A"].box.top - pitch, ms2["A"].box.right, ms1["A"].box.top)
    g_bar = db.Box(ms1["G"].box.left, ms1["G"].box.bottom, ms2["G"].box.right, ms1["G"].box.bottom + pitch)
    part.box("metal1", m_bar)
    part.box("metal1", g_bar)
    nets.add("M", {"metal1": db.Region(m_bar)})
    nets.add("G", {"metal1": db.Region(g_bar)})

    # the routing grid covers the cell, one margin outside every well
    edge = EDGE_TRACKS * pitch
    core = _union([part.bbox(), ring.outline] + list(wells.values()))
    grid = Grid(kit, grow(core, edge))
    boundary = grid.area

    # S leaves to the left on its middle bar. HOLD is taken up to CH from
    # a pad on the middle of MS2's bar, over MS2's own diffusion, because
    # HOLD metal over bare pocket couples to the substrate in extraction.
    label = kit.dbu_up(0.5)
    middle = round(ms1["B"].box.center().y / pitch) * pitch
    s_line = db.Box(boundary.left, middle - pitch // 2, ms1["B"].box.right, middle + pitch // 2)
    hold_bar = ms2["B"].box
    centre = hold_bar.center()
    hold_pad = db.Box(centre.x - pitch // 2, centre.y - pitch // 2, centre.x + pitch // 2, centre.y + pitch // 2)
    part.box("metal2", s_line)
    part.box("metal2", hold_pad)
    nets.add("S", {"metal2": db.Region(s_line)})
    part.label("S", "metal2", db.Box(boundary.left, s_line.bottom, boundary.left + label, s_line.top))
    part.label("HOLD", "metal2", hold_pad)

    # ------------------------------------------------------------------
    # Routing
    # ------------------------------------------------------------------

    terminals = {net: nets.joined(net) for net in nets.terminals}
    touches = {}
    for layer in ROUTING:
        known = db.Region()
        for net, groups in terminals.items():
            for index, group in enumerate(groups):
                region = group.get(layer, db.Region())
                touches[(net, index, layer)] = grid.block(layer, region, net)
                known += region
        grid.block(layer, part.region(layer) - known)
    grid.block_vias(part.region("via1"))
    grid.keep_out(nets.region("HOLD", "metal2") + db.Region(hold_bar) + db.Region(hold_pad),
                  HOLD_KEEPOUT_TRACKS * pitch)

    order = [net for net in ROUTE_ORDER if net in terminals]
    routes = route_nets(grid, terminals, touches, order, PORT_SIDES)
    for net, paths in routes.items():
        for path in paths:
            grid.draw(part, path)
        if net in PORT_SIDES:
            ends = {("metal2", node) for node in grid.side(PORT_SIDES[net])}
            reached = [key for path in paths for key in path if key in ends]
            part.label(net, "metal2", grid.footprint(*reached[0][1]))

    part.box("boundary", boundary)
    return part
