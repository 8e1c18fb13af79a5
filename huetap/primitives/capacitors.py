# ----------------------------------------------------------------------
# capacitors.py    MIM unit-capacitor arrays
# ----------------------------------------------------------------------

import math
import numbers

import klayout.db as db

from huetap.kits import KitError
from huetap.primitives.contacts import landing, via_stack
from huetap.primitives.core import Part, cut_array, grow


def plate_layers(kit):
    """Bottom metal, cut and top metal of the kit's MIM.

    The cut is the routing cut that carries a MIM enclosure rule.
    """
    for position in range(1, len(kit.metals)):
        top, cut = kit.metals[position]
        if f"{cut}.mim_enclosure" in kit.rules:
            return kit.metals[position - 1][0], cut, top
    raise KitError(f"kit {kit.name} has no routing cut with a MIM enclosure rule")


def _count(name, value):
    if isinstance(value, bool) or not isinstance(value, numbers.Integral) or value < 1:
        raise ValueError(f"a MIM array needs at least one unit in its {name}, not {value!r}")
    return int(value)


def _unit(kit, unit_um):
    if isinstance(unit_um, bool) or not isinstance(unit_um, numbers.Real):
        raise ValueError(f"MIM unit side {unit_um!r} is not a length in um")
    unit = kit.dbu(unit_um)
    if abs(unit * kit.dbu_um - unit_um) > 1e-9:
        raise ValueError(f"MIM unit side {unit_um} um is off the {kit.grid_um} um grid of {kit.name}")
    if unit < kit.rule_dbu("mim.width"):
        raise ValueError(f"MIM unit side {unit_um} um is under the {kit.rule('mim.width')} um width of {kit.name}")
    return unit


def mim_array(kit, layout, unit_um, rows, columns, dummy_ring=False, landing=False, name=None):
    """Square MIM units on one bottom plate, the active tops joined into TOP.

    With a dummy ring, every dummy's top is tied down to the bottom plate
    outside its own unit. TOP leaves at the top edge on the top metal, or
    with a landing comes up from the second metal.
    """
    bottom, cut, top = plate_layers(kit)
    if landing and not dummy_ring:
        raise ValueError("a TOP landing takes the place of a dummy, so it needs the dummy ring")
    unit    = _unit(kit, unit_um)
    rows    = _count("rows", rows)
    columns = _count("columns", columns)
    part = Part(kit, layout, name or f"mim_{rows}x{columns}")

    enclosure   = kit.rule_dbu(f"{cut}.mim_enclosure")
    inset       = max(0, enclosure - kit.rule_dbu(f"{cut}.above_enclosure"))
    plate_space = kit.rule_dbu("mim.plate_space")
    strap       = kit.rule_dbu(f"{top}.width")
    normal      = max(kit.rule_dbu(f"{cut}.below_enclosure"), kit.rule_dbu(f"{cut}.above_enclosure"))
    end         = max(kit.rule_dbu(f"{cut}.below_end"), kit.rule_dbu(f"{cut}.above_end"))
    tie_space   = kit.rule_dbu(f"{cut}.mim_space")
    cut_size    = kit.rule_dbu(f"{cut}.size")

    # ------------------------------------------------------------------
    # Grid
    # ------------------------------------------------------------------

    # Without a landing, the gap between units also passes the TOP strap
    # out between two dummies, at the wide-plate spacing from both.
    if landing:
        gap = max(kit.rule_dbu("mim.space"), kit.snap_up(plate_space - 2 * inset))
    else:
        gap = max(kit.rule_dbu("mim.space"), kit.snap_up(2 * plate_space + strap - 2 * inset))
    pitch = unit + gap
    ring  = 1 if dummy_ring else 0
    grid_rows, grid_columns = rows + 2 * ring, columns + 2 * ring

    margin = kit.rule_dbu("mim.bottom_enclosure")
    if dummy_ring:
        margin = max(margin, tie_space + cut_size + max(normal, end))
    outline = db.Box(-margin, -margin,
                     grid_columns * pitch - gap + margin, grid_rows * pitch - gap + margin)
    part.box(bottom, outline)

    def capm(row, column):
        x, y = column * pitch, row * pitch
        return db.Box(x, y, x + unit, y + unit)

    # A landing takes the dummy right of the lowest active unit
    skipped = (ring, ring + columns) if landing else None

    plates = {}
    for row in range(grid_rows):
        for column in range(grid_columns):
            if (row, column) == skipped:
                continue
            box = capm(row, column)
            part.box("mim", box)
            if cut_array(kit, part, cut, grow(box, -enclosure)) is None:
                raise ValueError(f"no {cut} fits in a MIM unit of {unit_um} um on {kit.name}")
            plates[row, column] = grow(box, -inset)
            part.box(top, plates[row, column])

    # ------------------------------------------------------------------
    # Active tops
    # ------------------------------------------------------------------

    first = plates[ring, ring]
    last  = plates[ring + rows - 1, ring + columns - 1]
    sheet = db.Box(first.left, first.bottom, last.right, last.top)
    part.box(top, sheet)

    if landing:
        _landing(kit, part, bottom, top, outline, sheet, capm(ring, ring + columns - 1),
                 [capm(*place) for place in plates])
        _ties(kit, part, plates, capm, ring, rows, columns, grid_rows, bottom, top)
        part.outline = outline
        return part

    # TOP strap in the gap left of the middle column, up to the top edge
    middle = ring + columns // 2
    width  = gap + 2 * inset - 2 * plate_space
    if middle > 0:
        left = plates[0, middle - 1].right + plate_space
    else:
        left = kit.snap(sheet.center().x - width // 2)
    highest = plates[ring + rows - 1, middle]
    part.box(top, db.Box(left, highest.bottom, sheet.right, highest.top))
    part.box(top, db.Box(left, highest.bottom, left + width, outline.top))
    part.port("TOP", top, db.Box(left, sheet.top, left + width, outline.top))
    part.port("BOTTOM", bottom, outline)

    _ties(kit, part, plates, capm, ring, rows, columns, grid_rows, bottom, top)
    part.outline = outline
    return part


# ----------------------------------------------------------------------
# Dummy ties
# ----------------------------------------------------------------------

def _ties(kit, part, plates, capm, ring, rows, columns, grid_rows, bottom, top):
    """Every dummy's top down to the plate; corners up or down, sides outwards."""
    _, cut, _ = plate_layers(kit)
    normal    = max(kit.rule_dbu(f"{cut}.below_enclosure"), kit.rule_dbu(f"{cut}.above_enclosure"))
    tie_space = kit.rule_dbu(f"{cut}.mim_space")
    cut_size  = kit.rule_dbu(f"{cut}.size")
    for (row, column), plate in plates.items():
        if ring <= row < ring + rows and ring <= column < ring + columns:
            continue
        box = capm(row, column)
        if row == 0:
            tie = db.Box(plate.left, box.bottom - tie_space - cut_size - normal,
                         plate.right, box.bottom - tie_space + normal)
        elif row == grid_rows - 1:
            tie = db.Box(plate.left, box.top + tie_space - normal,
                         plate.right, box.top + tie_space + cut_size + normal)
        elif column == 0:
            tie = db.Box(box.left - tie_space - cut_size - normal, plate.bottom,
                         box.left - tie_space + normal, plate.top)
        else:
            tie = db.Box(box.right + tie_space - normal, plate.bottom,
                         box.right + tie_space + cut_size + normal, plate.top)
        via_stack(kit, part, tie, bottom, top)
        part.box(top, plate + tie)


# ----------------------------------------------------------------------
# TOP landing
# ----------------------------------------------------------------------

def _landing(kit, part, bottom, top, outline, sheet, last, units):
    """TOP up from the second metal through a hole in the plate, right of
    the lowest active unit.

    The pad keeps the spacing of unrelated plate metal from every MIM
    unit, so the top-metal strap to it stays about that long; extraction
    gives each micrometre of TOP's top-metal edge some coupling to the
    substrate even over the plate.
    """
    below = kit.metals[1][0]
    size  = max(landing(kit, cut) for _, cut in kit.metals[1:])
    for metal in (below, bottom, top):
        if f"{metal}.min_area" in kit.rules:
            size = max(size, kit.snap_up(math.isqrt(int(kit.rule(f"{metal}.min_area") / kit.dbu_um ** 2)) + 1))
    reach = kit.rule_dbu("mim.unrelated_bottom_space")
    left   = last.right + reach
    middle = kit.snap(last.center().y - size // 2)
    pad  = db.Box(left, middle, left + size, middle + size)
    hole = grow(pad, kit.rule_dbu("mim.hole_space"))

    mim = db.Region()
    for box in units:
        mim.insert(box)
    if not mim.interacting(db.Region(grow(pad, reach - 1))).is_empty():
        raise ValueError(f"the TOP landing sits within {kit.rule('mim.unrelated_bottom_space')} um "
                         f"of a MIM unit on {kit.name}")
    if not (outline.contains(hole.p1) and outline.contains(hole.p2)):
        raise ValueError(f"the TOP landing's hole leaves the bottom plate on {kit.name}")

    plate = part.cell.shapes(part.layout.layer(*kit.layer(bottom)))
    kept = db.Region(plate) - db.Region(hole)
    plate.clear()
    plate.insert(kept)
    boxes = via_stack(kit, part, pad, below, top)
    if boxes[bottom] != pad:
        raise ValueError(f"the TOP landing's {bottom} pad grew past its hole on {kit.name}")

    strap = boxes[top]
    part.box(top, db.Box(sheet.right, strap.bottom, strap.right, strap.top))
    part.port("TOP", below, boxes[below])
    part.port("BOTTOM", bottom, outline)
