# ----------------------------------------------------------------------
# contacts.py    Contact stacks and via stacks
# ----------------------------------------------------------------------

import klayout.db as db

from huetap.primitives.core import Part, cut_array, enclose, grow, widen


def contact_stack(kit, part, area, vertical=True):
    """Cuts from diffusion or poly up to the first metal, inside an area.

    The area is where the first cuts may sit, already shrunk by the
    enclosure of the layer below. Returns the conductor boxes by layer.
    """
    boxes = {}
    for cut, conductor in kit.contact_path:
        cuts = cut_array(kit, part, cut, area)
        if cuts is None:
            raise ValueError(f"no {cut} fits in {area} on {kit.name}")
        box = enclose(kit, cuts,
                      kit.rule(f"{cut}.above_enclosure"),
                      kit.rule(f"{cut}.above_end"), vertical)
        box = widen(kit, box, conductor)
        part.box(conductor, box)
        boxes[conductor] = box
        area = _inside(kit, box, cut_below(kit, conductor), vertical)
    return boxes


def cut_below(kit, conductor):
    """The cut that lands on a conductor from above, if any."""
    chain = list(kit.contact_path) + [(cut, metal) for metal, cut in kit.metals[1:]]
    conductors = [name for _, name in chain]
    if conductor not in conductors:
        return None
    position = conductors.index(conductor)
    if position + 1 < len(chain):
        return chain[position + 1][0]
    return None


def _inside(kit, box, cut, vertical):
    if cut is None:
        return box
    normal = kit.dbu_up(kit.rule(f"{cut}.below_enclosure"))
    end    = kit.dbu_up(kit.rule(f"{cut}.below_end"))
    if vertical:
        return grow(box, -normal, -end)
    return grow(box, -end, -normal)


def inner_area(kit, box, below, vertical=True):
    """Where first cuts may sit in a diffusion, tap or poly box."""
    normal = kit.dbu_up(kit.rule(f"contact.{below}_enclosure"))
    end    = kit.dbu_up(kit.rule(f"contact.{below}_end"))
    if vertical:
        return grow(box, -normal, -end)
    return grow(box, -end, -normal)


# ----------------------------------------------------------------------
# Via stack
# ----------------------------------------------------------------------

def landing(kit, cut):
    """Side of the smallest square pad that holds one cut on both its metals."""
    margin = max(kit.rule_dbu(f"{cut}.{side}") for side in
                 ("below_enclosure", "below_end", "above_enclosure", "above_end"))
    return kit.snap_up(kit.rule_dbu(f"{cut}.size") + 2 * margin)


def via_stack(kit, part, box, bottom, top):
    """Cuts and metals joining two routing layers over a box.

    Cut counts are trimmed to what fits in the box after enclosure.
    Returns the metal boxes by layer.
    """
    first = kit.metal_index(bottom)
    last  = kit.metal_index(top)
    if last <= first:
        raise ValueError(f"via stack from {bottom} to {top} goes nowhere")
    boxes = {}
    metal = box
    for position in range(first + 1, last + 1):
        upper, cut = kit.metals[position]
        lower = kit.metals[position - 1][0]
        vertical = metal.height() >= metal.width()
        end    = kit.dbu_up(kit.rule(f"{cut}.below_end"))
        normal = kit.dbu_up(kit.rule(f"{cut}.below_enclosure"))
        above_end    = kit.dbu_up(kit.rule(f"{cut}.above_end"))
        above_normal = kit.dbu_up(kit.rule(f"{cut}.above_enclosure"))
        end    = max(end, above_end)
        normal = max(normal, above_normal)
        area = grow(metal, -normal, -end) if vertical else grow(metal, -end, -normal)
        cuts = cut_array(kit, part, cut, area)
        if cuts is None:
            raise ValueError(f"no {cut} fits in {metal} on {kit.name}")
        lower_box = widen(kit, metal, lower)
        part.box(lower, lower_box)
        boxes[lower] = lower_box
        metal = widen(kit, metal, upper)
        part.box(upper, metal)
        boxes[upper] = metal
    return boxes


def via_cell(kit, layout, width_um, height_um, bottom, top, name="via"):
    part = Part(kit, layout, name)
    box = db.Box(0, 0, kit.dbu_up(width_um), kit.dbu_up(height_um))
    boxes = via_stack(kit, part, box, bottom, top)
    part.port("bottom", bottom, boxes[bottom])
    part.port("top", top, boxes[top])
    return part
