# ----------------------------------------------------------------------
# follower.py    Probe follower block with its rings
# ----------------------------------------------------------------------

import klayout.db as db

from huetap.primitives import Part, grow, guard_ring, mosfet, nwell_ring, tap, tap_width, via_stack

PORTS = ["IN", "OUT", "IBIAS", "VDD", "VSS", "SUB"]


def _union(boxes):
    result = db.Box()
    for box in boxes:
        result += box
    return result


def _via(kit, part, x, y, size):
    """A first-to-second metal via whose box starts at (x, y)."""
    return via_stack(kit, part, db.Box(x, y, x + size, y + size), "metal1", "metal2")


def follower(kit, record, layout):
    stage = record["follower"]
    part = Part(kit, layout, "follower")
    metal1, metal2 = "metal1", "metal2"
    space1 = kit.rule_dbu("metal1.space")
    space2 = kit.rule_dbu("metal2.space")
    via = kit.snap_up(kit.rule_dbu("via1.size") + 2 * kit.rule_dbu("via1.below_end"))
    strap = kit.dbu_up(0.3)
    well_enclosure = max(kit.rule_dbu("nwell.pdiffusion_enclosure"), kit.rule_dbu("nwell.ntap_enclosure"))
    tap_space = kit.rule_dbu("diffusion.space")

    # ------------------------------------------------------------------
    # Devices
    # ------------------------------------------------------------------

    mf = mosfet(kit, layout, "pmos", stage["mf"]["w_um"], stage["mf"]["l_um"], stage["mf"]["fingers"], "MF")
    mb = mosfet(kit, layout, "pmos", stage["mb"]["w_um"], stage["mb"]["l_um"], stage["mb"]["fingers"], "MB")
    mr = mosfet(kit, layout, "pmos", stage["mr"]["w_um"], stage["mr"]["l_um"], stage["mr"]["fingers"], "MR")

    mf_ports = part.place(mf, 0, 0)

    # well tie of MF below its source bar
    bar = mf_ports["A"].box
    width = tap_width(kit)
    mf_tap = tap(kit, layout, "n", mf.diffusion.width() * kit.dbu_um, width * kit.dbu_um, "MF_tie")
    tap_top = min(-tap_space, bar.bottom - space1)
    mf_tap_ports = part.place(mf_tap, 0, tap_top - mf_tap.tap.height())
    tie = mf_tap_ports["T"].box
    part.box(metal1, db.Box(bar.left, tie.top - strap // 2, bar.left + strap, bar.bottom + strap // 2))
    mf_well = grow(_union([mf.diffusion, tie]), well_enclosure)
    part.box("nwell", mf_well)

    # bias pair in a second well, one well spacing to the right
    well_space = kit.rule_dbu("nwell.space")
    mb_x = kit.snap_up(mf_well.right + well_space + well_enclosure)
    mb_ports = part.place(mb, mb_x, 0)
    link_gap = kit.snap_up(2 * space1 + strap + 2 * kit.rule_dbu("poly.space"))
    mr_x = kit.snap_up(mb_x + mb.diffusion.width() + link_gap)
    mr_ports = part.place(mr, mr_x, 0)

    bias_tap = tap(kit, layout, "n", width * kit.dbu_um, mb.diffusion.height() * kit.dbu_um, "bias_tie")
    tap_x = kit.snap_up(mr_x + mr.bbox().right + tap_space)
    bias_tap_ports = part.place(bias_tap, tap_x, 0)
    bias_tie = bias_tap_ports["T"].box
    bias_well = grow(_union([db.Box(mb_x, 0, mr_x + mr.diffusion.width(), mb.diffusion.height()), bias_tie]),
                     well_enclosure)
    part.box("nwell", bias_well)

    # ------------------------------------------------------------------
    # Wiring inside the rings
    # ------------------------------------------------------------------

    # OUT: MF source bar to MB drain bar
    source, drain = mf_ports["A"].box, mb_ports["A"].box
    bottom, top = max(source.bottom, drain.bottom), min(source.top, drain.top)
    if top - bottom < kit.rule_dbu("metal1.width"):
        raise ValueError("the source bars of MF and MB do not line up")
    out_line = db.Box(source.left, bottom, drain.right, top)
    part.box(metal1, out_line)

    # IBIAS: MB and MR gates, and MR's drain up to its gate
    gate_line = db.Box(mb_ports["G"].box.left, mb_ports["G"].box.bottom,
                       mr_ports["G"].box.right, mb_ports["G"].box.top)
    link = db.Box(mr_x - space1 - strap, mr_ports["A"].box.bottom, mr_x - space1, gate_line.top)
    part.box(metal1, gate_line)
    part.box(metal1, link)
    part.box(metal1, db.Box(link.left, mr_ports["A"].box.bottom, mr_ports["A"].box.right, mr_ports["A"].box.top))

    # VDD: source bars of MB and MR to the bias tie
    vdd_line = db.Box(mb_ports["B"].box.left, mb_ports["B"].box.bottom,
                      bias_tie.right, mb_ports["B"].box.top)
    part.box(metal2, vdd_line)
    _via(kit, part, bias_tie.left + (bias_tie.width() - via) // 2,
         kit.snap(vdd_line.center().y - via // 2), via)

    # ------------------------------------------------------------------
    # Rings
    # ------------------------------------------------------------------

    core = _union([mf_well, bias_well, part.bbox()])
    ring_enclosure = max(kit.rule_dbu("nwell.ntap_enclosure"),
                         kit.snap_up((kit.rule_dbu("nwell.width") - width + 1) // 2))
    inner = grow(core, kit.snap_up(well_space + ring_enclosure))
    well_ring = nwell_ring(kit, layout, inner, name="follower_nwell_ring")
    part.place(well_ring)
    gap = kit.rule_dbu("nwell.ptap_space")
    substrate_ring = guard_ring(kit, layout, grow(well_ring.outline, gap), name="follower_guard_ring")
    guard_ports = part.place(substrate_ring)
    edge = substrate_ring.outline

    # ------------------------------------------------------------------
    # Ports on metal at the edges
    # ------------------------------------------------------------------

    label = kit.dbu_up(0.5)

    # IN from MF's gate strap to the left edge
    gate = mf_ports["G"].box
    stack = _via(kit, part, gate.left, gate.bottom, via)
    line = db.Box(edge.left, stack[metal2].bottom, stack[metal2].right, stack[metal2].top)
    part.box(metal2, line)
    part.label("IN", metal2, db.Box(edge.left, line.bottom, edge.left + label, line.top))

    # VSS from MF's drain bar to the left edge
    drain = mf_ports["B"].box
    line = db.Box(edge.left, drain.bottom, drain.right, drain.top)
    part.box(metal2, line)
    part.label("VSS", metal2, db.Box(edge.left, line.bottom, edge.left + label, line.top))

    # OUT from the source line, between the wells, to the bottom edge
    x = kit.snap((mf_well.right + bias_well.left) // 2 - via // 2)
    stack = _via(kit, part, x, out_line.top - via, via)
    line = db.Box(stack[metal2].left, edge.bottom, stack[metal2].right, stack[metal2].top)
    part.box(metal2, line)
    part.label("OUT", metal2, db.Box(line.left, edge.bottom, line.right, edge.bottom + label))

    # IBIAS from the gate line up to the top edge
    x = kit.snap(link.left)
    stack = _via(kit, part, x, gate_line.bottom, via)
    line = db.Box(stack[metal2].left, stack[metal2].bottom, stack[metal2].right, edge.top)
    part.box(metal2, line)
    part.label("IBIAS", metal2, db.Box(line.left, edge.top - label, line.right, edge.top))

    # VDD to the right edge, tying the n-well ring on the way
    line = db.Box(vdd_line.left, vdd_line.bottom, edge.right, vdd_line.top)
    part.box(metal2, line)
    ring_side = well_ring.outline.right - ring_enclosure - width
    _via(kit, part, ring_side + (width - via) // 2, kit.snap(line.center().y - via // 2), via)
    part.label("VDD", metal2, db.Box(edge.right - label, line.bottom, edge.right, line.top))

    # SUB on the guard ring
    ring = guard_ports["ring"].box
    part.label("SUB", metal1, db.Box(ring.left + label, ring.bottom, ring.left + 2 * label, ring.top))

    part.box("boundary", edge)
    return part
