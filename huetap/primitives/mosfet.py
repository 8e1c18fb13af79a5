# ----------------------------------------------------------------------
# mosfet.py    Multi-finger MOS transistor from rectangles
# ----------------------------------------------------------------------

import klayout.db as db

from huetap.primitives.contacts import contact_stack, inner_area, via_stack
from huetap.primitives.core import Part, grow

IMPLANT = {"pmos": "pplus", "nmos": "nplus"}


def _stack_offsets(kit, vertical):
    """Offsets of each conductor edge from a single first cut's edges."""
    layout = db.Layout()
    layout.dbu = kit.dbu_um
    scratch = Part(kit, layout, "scratch")
    size = kit.rule_dbu("contact.size")
    boxes = contact_stack(kit, scratch, db.Box(0, 0, size, size), vertical)
    return {layer: (-box.bottom, box.top - size, -box.left, box.right - size)
            for layer, box in boxes.items()}


def mosfet(kit, layout, kind, w_um, l_um, fingers, name=None, strap_um=0.3, well=False):
    """A transistor of fingers sharing diffusion.

    Even source-drain strips (from the left, starting at 0) join on a
    first-metal bar below the device, port A. Odd strips join through vias
    on a second-metal bar across its middle, port B. Gates join on a poly
    bar above, with a first-metal strap, port G.
    """
    if kind not in IMPLANT:
        raise ValueError(f"unknown device kind '{kind}'")
    if fingers < 1:
        raise ValueError("a transistor needs at least one finger")
    part = Part(kit, layout, name or f"{kind}_w{w_um}_l{l_um}_f{fingers}".replace(".", "p"))
    metal = kit.first_metal()

    # ------------------------------------------------------------------
    # Finger pitch
    # ------------------------------------------------------------------

    width  = kit.dbu(w_um)
    length = kit.dbu(l_um)
    size        = kit.rule_dbu("contact.size")
    inner_sd, outer_sd = kit.source_drain_dbu()
    if width < kit.rule_dbu("diffusion.gate_width"):
        raise ValueError(f"finger width {w_um} um is below the kit's minimum")

    strips = []
    gates = []
    x = 0
    for finger in range(fingers + 1):
        sd = outer_sd if finger in (0, fingers) else inner_sd
        strips.append((x, x + sd))
        x += sd
        if finger < fingers:
            gates.append((x, x + length))
            x += length
    total = x

    # ------------------------------------------------------------------
    # Diffusion, implant and well
    # ------------------------------------------------------------------

    diffusion = db.Box(0, 0, total, width)
    part.box("diffusion", diffusion)
    implant = grow(diffusion, kit.rule_dbu("implant.diffusion_enclosure"))
    if kind == "pmos":
        channel = db.Box(gates[0][0], 0, gates[-1][1], width)
        implant += grow(channel, kit.rule_dbu("implant.pmos_gate_enclosure"))
    part.box(IMPLANT[kind], implant)
    if kind == "pmos" and well:
        part.box("nwell", grow(diffusion, kit.rule_dbu("nwell.pdiffusion_enclosure")))

    # ------------------------------------------------------------------
    # Source and drain strips
    # ------------------------------------------------------------------

    via_metal = kit.rule_dbu("via1.size") + 2 * kit.rule_dbu("via1.below_enclosure")
    strip_metal = {}
    strip_li_top = 0
    for index, (left, right) in enumerate(strips):
        centre = (left + right) // 2
        column = db.Box(centre - size // 2, 0, centre - size // 2 + size, width)
        area = inner_area(kit, column, "diffusion", vertical=True)
        area = db.Box(column.left, area.bottom, column.right, area.top)
        boxes = contact_stack(kit, part, area, vertical=True)
        box = boxes[metal]
        if box.width() < via_metal:
            grow_by = kit.snap_up((via_metal - box.width() + 1) // 2)
            box = db.Box(box.left - grow_by, box.bottom, box.right + grow_by, box.top)
            part.box(metal, box)
        strip_metal[index] = box
        for layer, conductor in boxes.items():
            if layer != metal:
                strip_li_top = max(strip_li_top, conductor.top)

    strip_top = max(box.top for box in strip_metal.values())
    odd_bottom = min((box.bottom for i, box in strip_metal.items() if i % 2), default=0)
    strap = kit.dbu_up(strap_um)
    space = kit.rule_dbu(f"{metal}.space")

    # even strips down to the bar below
    bar_top = min(odd_bottom, min(b.bottom for b in strip_metal.values())) - space
    evens = [box for i, box in strip_metal.items() if i % 2 == 0]
    bar_a = db.Box(min(b.left for b in evens), bar_top - strap, max(b.right for b in evens), bar_top)
    part.box(metal, bar_a)
    for box in evens:
        part.box(metal, db.Box(box.left, bar_top - strap, box.right, box.bottom))
    part.port("A", metal, bar_a)

    # odd strips through vias to the bar across the middle
    odds = [box for i, box in strip_metal.items() if i % 2]
    upper = kit.metals[1][0]
    half = kit.snap_up(kit.rule_dbu("via1.size") // 2 + kit.rule_dbu("via1.below_end"))
    middle = kit.snap(width // 2)
    bar_b = None
    for box in odds:
        landing = db.Box(box.left, middle - half, box.right, middle + half)
        stack = via_stack(kit, part, landing, metal, upper)
        bar_b = stack[upper] if bar_b is None else bar_b + stack[upper]
    part.box(upper, bar_b)
    part.port("B", upper, bar_b)

    # ------------------------------------------------------------------
    # Gate bar and strap
    # ------------------------------------------------------------------

    offsets = _stack_offsets(kit, vertical=False)
    cut_bottom = width + kit.rule_dbu("contact.poly_diffusion_space")
    for layer, (below, _, _, _) in offsets.items():
        floor = strip_top if layer == metal else strip_li_top
        cut_bottom = max(cut_bottom, floor + kit.rule_dbu(f"{layer}.space") + below)
    cut_bottom = kit.snap_up(cut_bottom)

    poly_enclosure = kit.rule_dbu("contact.poly_enclosure")
    poly_end       = kit.rule_dbu("contact.poly_end")
    span_left, span_right = gates[0][0], gates[-1][1]
    need = size + 2 * poly_end
    if span_right - span_left < need:
        extra = kit.snap_up((need - (span_right - span_left) + 1) // 2)
        span_left, span_right = span_left - extra, span_right + extra
    poly_bar = db.Box(span_left, cut_bottom - poly_enclosure, span_right, cut_bottom + size + poly_enclosure)
    part.box("poly", poly_bar)

    past = kit.rule_dbu("poly.past_diffusion")
    for left, right in gates:
        part.box("poly", db.Box(left, -past, right, poly_bar.bottom))

    area = db.Box(span_left + poly_end, cut_bottom, span_right - poly_end, cut_bottom + size)
    boxes = contact_stack(kit, part, area, vertical=False)
    if kit.has_layer("poly_cut"):
        cuts = db.Box(area.left, area.bottom, area.right, area.top)
        part.box("poly_cut", grow(cuts, kit.rule_dbu("poly_cut.contact_enclosure")))
    part.port("G", metal, boxes[metal])

    part.diffusion = diffusion
    part.gate_span = (gates[0][0], gates[-1][1])
    return part
