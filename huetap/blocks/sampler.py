# ----------------------------------------------------------------------
# sampler.py    Probe sampler: follower, switch and capacitors
# ----------------------------------------------------------------------

import math

import klayout.db as db

from huetap.blocks.cap_array import cap_array
from huetap.blocks.follower import follower
from huetap.blocks.switch import switch
from huetap.primitives import Part, grow, guard_ring, mim_array
from huetap.primitives.capacitors import plate_layers
from huetap.primitives.route import Wires

PORTS = ["IN", "HOLD", "TRACK", "IBIAS", "VDD", "VSS", "SUB"]

# Gaps in um between blocks. A block's deep well keeps its spacing from
# another block's n-well inside the switch cell's own margin, so these
# only clear wiring and plate rules.
BLOCK_GAP_UM = 6.0
ROUTE_GAP_UM = 1.5
STRAP_UM     = 0.5
RING_GAP_UM  = 1.5


def _union(boxes):
    result = db.Box()
    for box in boxes:
        result += box
    return result


def _strip_labels(kit, part):
    """Drop a block's own labels and pins so only the sampler's ports are named."""
    for layers in (kit.labels, kit.pins):
        for number, datatype in layers.values():
            part.cell.shapes(part.layout.layer(number, datatype)).clear()


def _plate_gap(kit, array, dx, dy, near_x):
    """A point on an array's bottom plate between two columns of units.

    A via onto the plate must keep clear of the MIM layer, and the plate's
    rim is narrower than that, so the via lands in the gap nearest near_x.
    """
    units = sorted(box.moved(db.Vector(dx, dy)) for box in array.region("mim").each()
                   for box in [box.bbox()])
    lefts = sorted({box.left for box in units})
    rights = sorted({box.right for box in units})
    gaps = [(right + left) // 2 for right, left in zip(rights, lefts[1:])]
    if not gaps:
        raise ValueError("the array has one column, so no gap holds a via onto its plate")
    x = min(gaps, key=lambda gap: abs(gap - near_x))
    bottom = min(box.bottom for box in units)
    return kit.snap(x), kit.snap(bottom + kit.rule_dbu("mim.width"))


def sampler(kit, record, layout):
    stage = record["switch"]
    part = Part(kit, layout, "sampler")
    plate, _, sheet_metal = plate_layers(kit)
    wires = Wires(kit, part, kit.dbu_up(STRAP_UM))
    top_wires = Wires(kit, part, max(wires.width, kit.rule_dbu(f"{sheet_metal}.width")))
    snap = kit.snap
    gap = kit.dbu(BLOCK_GAP_UM)
    route_gap = kit.dbu(ROUTE_GAP_UM)
    plate_space = kit.rule_dbu("mim.unrelated_bottom_space")

    # ------------------------------------------------------------------
    # Blocks
    # ------------------------------------------------------------------

    probe = follower(kit, record, layout)
    bootstrapped = switch(kit, record, layout)
    hold = cap_array(kit, record, layout)
    for block in (probe, bootstrapped, hold):
        _strip_labels(kit, block)

    unit = stage["hold"]["unit_um"]
    units = stage["bootstrap"]["units"]
    columns = math.ceil(math.sqrt(units))
    while units % columns:
        columns += 1
    boost = mim_array(kit, layout, unit, units // columns, columns, name="bootstrap_units")
    reference = mim_array(kit, layout, unit, 1, stage["reference"]["units"], name="reference_units")

    follower_box = probe.bbox()
    follower_ports = part.place(probe)

    switch_box = bootstrapped.bbox()
    switch_x = snap(follower_box.right + gap - switch_box.left)
    switch_y = snap(follower_box.bottom - switch_box.bottom)
    switch_ports = part.place(bootstrapped, switch_x, switch_y)
    switch_box = switch_box.moved(db.Vector(switch_x, switch_y))

    # CB above the switch, clear of CT's climb at its left
    ct_port = switch_ports["CT"].box
    boost_x = snap(ct_port.right + wires.via + plate_space - boost.outline.left)
    boost_y = snap(switch_box.top + 2 * route_gap + plate_space - boost.outline.bottom)
    boost_ports = part.place(boost, boost_x, boost_y)
    boost_box = boost.outline.moved(db.Vector(boost_x, boost_y))

    # CH over the pocket, its TOP landing on HOLD's pad
    hold_port = switch_ports["HOLD"].box
    top_local = hold.ports["TOP"].box
    hold_dx = snap(hold_port.center().x - top_local.center().x)
    hold_dy = snap(hold_port.center().y - top_local.center().y)
    hold_ports = part.place(hold, hold_dx, hold_dy)
    hold_box = hold.bbox().moved(db.Vector(hold_dx, hold_dy))

    # CREF to the right of the switch and CH, TOP facing REF
    ref_port = switch_ports["REF"].box
    ref_stack_x = snap(max(switch_box.right + wires.via, hold_box.right + plate_space + wires.via // 2))
    left_turn = db.Trans(1, False, 0, 0)
    reference_local = reference.outline.transformed(left_turn)
    reference_top = reference.ports["TOP"].box.transformed(left_turn)
    reference_x = snap(ref_stack_x + wires.via // 2 + plate_space + route_gap - reference_local.left)
    reference_y = snap(ref_port.center().y - reference_top.center().y)
    reference_ports = part.place(reference, reference_x, reference_y, rotation=1)
    reference_box = reference_local.moved(db.Vector(reference_x, reference_y))

    core = _union([follower_box, switch_box, boost_box, hold_box, reference_box])
    bus_y = snap(core.bottom - 2 * route_gap)
    top_y = snap(boost_box.top + 2 * route_gap + plate_space)

    # ------------------------------------------------------------------
    # S from the follower to the switch
    # ------------------------------------------------------------------

    out = follower_ports["OUT"].box
    s_port = switch_ports["S"].box
    s_low = snap(min(follower_box.bottom, switch_box.bottom) - route_gap)
    s_x = snap(switch_box.left - route_gap)
    wires.wire("metal2", [(out.center().x, out.top), (out.center().x, s_low), (s_x, s_low),
                          (s_x, s_port.center().y), (s_port.right, s_port.center().y)])

    # ------------------------------------------------------------------
    # CB plates
    # ------------------------------------------------------------------

    # BOT steps left out of the way of its neighbours before it meets
    # the plate, then lands on it. Where the nearest gap between CB's
    # columns lies to the right, the step crosses TRACK's climb, so it
    # runs on the third metal.
    bottom_port = switch_ports["BOT"].box
    bottom_y = snap(switch_box.top + route_gap)
    bottom_x, landing = _plate_gap(kit, boost, boost_x, boost_y, bottom_port.center().x - 2 * wires.via)
    narrow = Wires(kit, part, bottom_port.width())
    port_x = bottom_port.center().x
    if bottom_x <= port_x:
        narrow.wire("metal2", [(port_x, bottom_port.bottom), (port_x, bottom_y),
                               (bottom_x, bottom_y), (bottom_x, landing)])
        wires.stack(bottom_x, landing, "metal2", plate)
    else:
        step = kit.metals[2][0]
        narrow.wire("metal2", [(port_x, bottom_port.bottom), (port_x, bottom_y)])
        wires.stack(port_x, bottom_y, "metal2", step)
        wires.wire(step, [(port_x, bottom_y), (bottom_x, bottom_y), (bottom_x, landing)])
        wires.stack(bottom_x, landing, step, plate)

    # CT climbs beside CB and comes down onto its top sheet
    ct_x = ct_port.center().x
    ct_top = snap(boost_box.top + wires.via + plate_space)
    narrow.width = ct_port.width()
    narrow.wire("metal2", [(ct_x, ct_port.bottom), (ct_x, ct_top)])
    wires.stack(ct_x, ct_top, "metal2", sheet_metal)
    sheet = boost_ports["TOP"].box
    top_wires.wire(sheet_metal, [(ct_x, ct_top), (sheet.center().x, ct_top), (sheet.center().x, sheet.bottom)])

    # ------------------------------------------------------------------
    # REF to CREF, the switch's VSS
    # ------------------------------------------------------------------

    ref_top = reference_ports["TOP"].box
    ref_y = ref_port.center().y
    wires.wire("metal2", [(ref_port.left, ref_y), (ref_stack_x, ref_y)])
    wires.stack(ref_stack_x, ref_y, "metal2", sheet_metal)
    part.box(sheet_metal, db.Box(ref_stack_x - wires.via // 2, ref_top.bottom, ref_top.right, ref_top.top))

    # The switch's VSS passes under CREF and drops to the bus beyond it,
    # clear of every MIM unit
    vss_port = switch_ports["VSS"].box
    vss_y = vss_port.center().y
    vss_x = snap(reference_box.right + plate_space + wires.via)
    wires.wire("metal2", [(vss_port.left, vss_y), (vss_x, vss_y)])
    wires.stack(vss_x, vss_y, "metal2", plate)

    # ------------------------------------------------------------------
    # VSS bus along the bottom on the plate metal
    # ------------------------------------------------------------------

    vss = follower_ports["VSS"].box
    left_x = snap(follower_box.left - route_gap)
    wires.wire("metal2", [(vss.right, vss.center().y), (left_x, vss.center().y), (left_x, bus_y)])
    wires.stack(left_x, bus_y, "metal2", plate)
    wires.wire(plate, [(left_x, bus_y), (vss_x, bus_y), (vss_x, vss_y)])
    for box in (hold_box, reference_box):
        x = box.center().x
        wires.wire(plate, [(x, bus_y), (x, box.bottom + wires.width)])

    # ------------------------------------------------------------------
    # VDD bus along the top on the plate metal, TRACK and IBIAS to the top edge
    # ------------------------------------------------------------------

    vdd = follower_ports["VDD"].box
    vdd_x = snap(follower_box.right + route_gap)
    vdd_y = snap(ct_top + wires.via + route_gap)
    wires.wire("metal2", [(vdd.left, vdd.center().y), (vdd_x, vdd.center().y), (vdd_x, vdd_y)])
    vdd_port = switch_ports["VDD"].box
    narrow.width = vdd_port.width()
    narrow.wire("metal2", [(vdd_port.center().x, vdd_port.bottom), (vdd_port.center().x, vdd_y)])
    for x in (vdd_x, vdd_port.center().x):
        wires.stack(x, vdd_y, "metal2", plate)
    wires.wire(plate, [(vdd_x, vdd_y), (vdd_port.center().x, vdd_y)])

    top_y = snap(vdd_y + wires.via + route_gap)
    track = switch_ports["TRACK"].box
    narrow.width = track.width()
    narrow.wire("metal2", [(track.center().x, track.bottom), (track.center().x, top_y)])
    ibias = follower_ports["IBIAS"].box
    wires.wire("metal2", [(ibias.center().x, ibias.bottom), (ibias.center().x, top_y)])

    # ------------------------------------------------------------------
    # Guard ring and ports
    # ------------------------------------------------------------------

    everything = grow(part.bbox(), kit.dbu(RING_GAP_UM))
    ring = guard_ring(kit, layout, everything, name="sampler_guard_ring")
    ring_ports = part.place(ring)
    edge = ring.outline
    label = kit.dbu_up(0.5)

    def side_label(name, layer, x, y, side):
        half = wires.width // 2
        if side == "left":
            wires.wire(layer, [(x, y), (edge.left + half, y)])
            box = db.Box(edge.left, y - half, edge.left + label, y + half)
        elif side == "top":
            wires.wire(layer, [(x, y), (x, edge.top - half)])
            box = db.Box(x - half, edge.top - label, x + half, edge.top)
        part.label(name, layer, box)

    inp = follower_ports["IN"].box
    side_label("IN", "metal2", inp.right, inp.center().y, "left")
    side_label("VSS", "metal2", left_x, vss.center().y, "left")
    side_label("TRACK", "metal2", track.center().x, top_y, "top")
    side_label("IBIAS", "metal2", ibias.center().x, top_y, "top")
    side_label("VDD", plate, vdd_x, vdd_y, "top")

    # HOLD stays inside, because a route to the edge would couple it to
    # the substrate. Its pin is CH's top plate, on the uppermost metal the
    # block draws, so a router reaches it from above.
    hold_shift = db.Vector(hold_dx, hold_dy)
    tops = hold.region(sheet_metal).merged().moved(hold_shift).interacting(db.Region(hold_ports["TOP"].box))

    # Opening by a quarter unit drops the narrow strap to the landing
    reach = kit.dbu(unit) // 4
    hold_plate = tops.sized(-reach).sized(reach)
    if hold_plate.count() != 1 or not (db.Region(hold_plate.bbox()) ^ hold_plate).is_empty():
        raise ValueError(f"CH's top plate on {sheet_metal} is not one rectangle")
    part.label("HOLD", sheet_metal, hold_plate.bbox())

    # SUB reaches the boundary on the ring's metal, across the implant's
    # margin outside the tap
    sub = ring_ports["ring"].box
    sub_pin = db.Box(sub.left + label, edge.bottom, sub.left + 2 * label, sub.top)
    part.box(kit.first_metal(), db.Box(sub_pin.left, edge.bottom, sub_pin.right, sub.bottom))
    part.label("SUB", kit.first_metal(), sub_pin)

    part.box("boundary", edge)
    return part
