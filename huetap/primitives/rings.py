# ----------------------------------------------------------------------
# rings.py    Taps, guard rings and n-well rings
# ----------------------------------------------------------------------

import klayout.db as db

from huetap.primitives.core import Part, cut_array, grow

IMPLANT = {"p": "pplus", "n": "nplus"}


def _margin(kit, cut, first):
    """Largest enclosure of a cut, so that one box serves every side."""
    names = ["above_enclosure", "above_end"]
    names += ["tap_enclosure"] if first else ["below_enclosure", "below_end"]
    return max(kit.rule_dbu(f"{cut}.{name}") for name in names)


def tap_width(kit):
    """Narrowest strip of tap that holds one row of cuts on every level."""
    width = 0
    for step, (cut, conductor) in enumerate(kit.contact_path):
        width = max(width, kit.rule_dbu(f"{cut}.size") + 2 * _margin(kit, cut, step == 0))
        width = max(width, kit.rule_dbu(f"{conductor}.width"))
    return kit.snap_up(max(width, kit.rule_dbu("diffusion.width")))


def _contacts(kit, part, box):
    """Cuts on every level of the contact path inside one strip of tap."""
    for step, (cut, conductor) in enumerate(kit.contact_path):
        margin = _margin(kit, cut, step == 0)
        if cut_array(kit, part, cut, grow(box, -margin)) is None:
            raise ValueError(f"no {cut} fits in the tap strip {box}")
        part.box(conductor, box)


# ----------------------------------------------------------------------
# Tap
# ----------------------------------------------------------------------

def tap(kit, layout, kind, w_um, h_um, name=None):
    """P+ or N+ diffusion with its contacts and first metal, port T."""
    part = Part(kit, layout, name or f"tap_{kind}_{w_um}x{h_um}".replace(".", "p"))
    box = db.Box(0, 0, max(kit.dbu_up(w_um), tap_width(kit)), max(kit.dbu_up(h_um), tap_width(kit)))
    part.box("tap", box)
    part.box(IMPLANT[kind], grow(box, kit.rule_dbu("implant.diffusion_enclosure")))
    _contacts(kit, part, box)
    part.port("T", kit.first_metal(), box)
    part.tap = box
    return part


# ----------------------------------------------------------------------
# Rings
# ----------------------------------------------------------------------

def _tap_frame(kit, part, inner, kind):
    """A closed frame of tap around an inner box, one polygon on each layer."""
    width = tap_width(kit)
    outer = grow(inner, width)
    part.frame("tap", outer, inner)
    enclosure = kit.rule_dbu("implant.diffusion_enclosure")
    part.frame(IMPLANT[kind], grow(outer, enclosure), grow(inner, -enclosure))

    sides = [
        db.Box(outer.left, inner.top, outer.right, outer.top),
        db.Box(outer.left, outer.bottom, outer.right, inner.bottom),
    ]
    for step, (cut, _) in enumerate(kit.contact_path):
        margin = _margin(kit, cut, step == 0)
        clearance = max(0, kit.rule_dbu(f"{cut}.space") - margin)
        columns = [
            db.Box(outer.left, inner.bottom + clearance, inner.left, inner.top - clearance),
            db.Box(inner.right, inner.bottom + clearance, outer.right, inner.top - clearance),
        ]
        for box in sides + columns:
            if cut_array(kit, part, cut, grow(box, -margin)) is None:
                raise ValueError(f"no {cut} fits on the ring side {box}")
    for _, conductor in kit.contact_path:
        part.frame(conductor, outer, inner)
    return outer


def guard_ring(kit, layout, inner, name="guard_ring"):
    """Closed P+ substrate ring whose tap opening is the inner box (dbu)."""
    part = Part(kit, layout, name)
    outer = _tap_frame(kit, part, inner, "p")
    enclosure = kit.rule_dbu("implant.diffusion_enclosure")
    part.port("ring", kit.first_metal(), db.Box(outer.left, outer.bottom, outer.right, inner.bottom))
    part.opening = grow(inner, -enclosure)
    part.outline = grow(outer, enclosure)
    return part


def nwell_ring(kit, layout, inner, pocket=False, name="nwell_ring"):
    """Closed n-well ring with its N+ tap around the inner box (dbu).

    With a pocket, the deep isolation layer fills the inside, and the
    n-well straddles its edge by the kit's outside and inside overlaps.
    """
    part = Part(kit, layout, name)
    outer = _tap_frame(kit, part, inner, "n")
    width = outer.right - inner.right
    enclosure = max(kit.rule_dbu("nwell.ntap_enclosure"),
                    kit.snap_up((kit.rule_dbu("nwell.width") - width + 1) // 2))
    well_outer = grow(outer, enclosure)
    well_inner = grow(inner, -enclosure)
    if pocket:
        deep = grow(well_outer, -kit.rule_dbu("deep_well.nwell_outside"))
        inside = grow(deep, -kit.rule_dbu("deep_well.nwell_inside"))
        if inside.width() < well_inner.width():
            well_inner = inside
        part.box("deep_well", deep)
    part.frame("nwell", well_outer, well_inner)
    part.port("ring", kit.first_metal(), db.Box(outer.left, outer.bottom, outer.right, inner.bottom))
    part.opening = well_inner
    part.outline = well_outer
    return part
