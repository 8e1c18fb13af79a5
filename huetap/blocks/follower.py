# ----------------------------------------------------------------------
# follower.py    Probe follower block with its rings
# ----------------------------------------------------------------------

import klayout.db as db

from huetap.primitives import Part, grow, guard_ring, mirror, mosfet, nwell_ring, tap, tap_width, via_stack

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
    via = kit.snap_up(kit.rule_dbu("via1.size") + 2 * kit.rule_dbu("via1.below_end"))
    strap = kit.dbu_up(0.3)
    well_enclosure = max(kit.rule_dbu("nwell.pdiffusion_enclosure"), kit.rule_dbu("nwell.ntap_enclosure"))
    tap_space = kit.rule_dbu("diffusion.space")

    # ------------------------------------------------------------------
    # Devices
    # ------------------------------------------------------------------

    mf = mosfet(kit, layout, "pmos", stage["mf"]["w_um"], stage["mf"]["l_um"], stage["mf"]["fingers"], "MF")
    mb = mirror(kit, layout, "pmos", stage["mb"]["w_um"], stage["mb"]["l_um"], stage["mb"]["fingers"],
                stage["mr"]["fingers"], name="MB_MR")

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

    # Bias mirror in a second well, one well spacing to the right, with a
    # tie at each end of its row and a third along the row above its gate
    # line, because a long row puts its end dummies and its middle past the
    # latch-up distance from the end ties. The three ties stay apart on
    # diffusion and join on metal1: merged into one U, they would read as
    # an open n-well ring around the mirror.
    well_space = kit.rule_dbu("nwell.space")
    implant_gap = 2 * kit.rule_dbu("implant.diffusion_enclosure") + kit.rule_dbu("implant.space")
    bias_tap = tap(kit, layout, "n", width * kit.dbu_um, mb.diffusion.height() * kit.dbu_um, "bias_tie")
    left_x = kit.snap_up(mf_well.right + well_space + well_enclosure)
    left_tie = part.place(bias_tap, left_x, 0)["T"].box
    mb_x = kit.snap_up(left_tie.right + tap_space - mb.bbox().left)
    mb_ports = part.place(mb, mb_x, 0)
    mb_diffusion = mb.diffusion.moved(mb_x, 0)

    tap_x = kit.snap_up(mb_x + mb.bbox().right + tap_space)
    bias_tie = part.place(bias_tap, tap_x, 0)["T"].box

    gate_line = mb_ports["G"].box
    row_bottom = kit.snap_up(max(left_tie.top + implant_gap,
                                 mb.bbox().top + max(space1, kit.rule_dbu("contact.poly_diffusion_space")),
                                 gate_line.bottom + via + space1))
    row_tap = tap(kit, layout, "n", (bias_tie.right - left_tie.left) * kit.dbu_um, width * kit.dbu_um,
                  "bias_row_tie")
    row_tie = part.place(row_tap, left_tie.left, row_bottom)["T"].box
    bias_well = grow(_union([mb_diffusion, left_tie, bias_tie, row_tie]), well_enclosure)
    part.box("nwell", bias_well)

    # ------------------------------------------------------------------
    # Wiring inside the rings
    # ------------------------------------------------------------------

    # OUT: MF source bar to a via between the wells, MB's drain strap to it
    x = kit.snap((mf_well.right + bias_well.left) // 2 - via // 2)
    source = mf_ports["A"].box
    out_line = db.Box(source.left, source.bottom, x + via, source.top)
    part.box(metal1, out_line)
    out_stack = _via(kit, part, x, out_line.top - via, via)
    drain = mb_ports["OUT"].box
    part.box(metal2, db.Box(out_stack[metal2].left, drain.bottom, drain.right, drain.top))

    # IBIAS: MR's drain up to the gate line
    gate_line = mb_ports["G"].box
    diode = mb_ports["DIODE"].box
    link = _via(kit, part, kit.snap(diode.center().x - via // 2), gate_line.bottom, via)
    part.box(metal2, db.Box(link[metal2].left, diode.bottom, link[metal2].right, link[metal2].top))

    # VDD: the source bar under both bias ties, and across the right one
    # on metal2
    source = mb_ports["S"].box
    part.box(metal1, db.Box(left_tie.left, source.bottom, bias_tie.right, source.top))
    for tie_box in (left_tie, bias_tie):
        part.box(metal1, db.Box(tie_box.left, source.bottom, tie_box.right, row_tie.top))
    part.box(metal1, row_tie)
    middle = kit.snap(bias_tie.center().y - via // 2)
    vdd_line = db.Box(bias_tie.left, middle, bias_tie.right, middle + via)
    part.box(metal2, vdd_line)
    _via(kit, part, bias_tie.left + (bias_tie.width() - via) // 2, middle, via)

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

    # OUT from the via between the wells to the bottom edge
    line = db.Box(out_stack[metal2].left, edge.bottom, out_stack[metal2].right, out_stack[metal2].top)
    part.box(metal2, line)
    part.label("OUT", metal2, db.Box(line.left, edge.bottom, line.right, edge.bottom + label))

    # IBIAS from the gate line up to the top edge
    line = db.Box(link[metal2].left, link[metal2].bottom, link[metal2].right, edge.top)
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
