# ----------------------------------------------------------------------
# core.py    Cells with named ports and cut arrays
# ----------------------------------------------------------------------

import klayout.db as db


class Port:

    def __init__(self, layer, box):
        self.layer = layer
        self.box   = box

    def moved(self, transform):
        return Port(self.layer, self.box.transformed(transform))


class Part:
    """A cell in a layout, drawn on the kit's generic layers, with ports."""

    def __init__(self, kit, layout, name):
        self.kit    = kit
        self.layout = layout
        self.cell   = layout.create_cell(_unique(layout, name))
        self.ports  = {}

    # ------------------------------------------------------------------
    # Drawing
    # ------------------------------------------------------------------

    def index(self, layer):
        number, datatype = self.kit.layer(layer)
        return self.layout.layer(number, datatype)

    def box(self, layer, box):
        if not self.kit.has_layer(layer):
            return None
        self.cell.shapes(self.index(layer)).insert(box)
        return box

    def frame(self, layer, outer, inner):
        if not self.kit.has_layer(layer):
            return None
        region = db.Region(outer) - db.Region(inner)
        self.cell.shapes(self.index(layer)).insert(region)
        return region

    def region(self, layer):
        return db.Region(self.cell.begin_shapes_rec(self.index(layer)))

    def place(self, part, dx=0, dy=0, mirror_x=False, rotation=0):
        """Place a part, turned counterclockwise by rotation quarter turns."""
        transform = db.Trans(rotation, mirror_x, dx, dy)
        self.cell.insert(db.CellInstArray(part.cell.cell_index(), transform))
        return {name: port.moved(transform) for name, port in part.ports.items()}

    def bbox(self):
        return self.cell.bbox()

    # ------------------------------------------------------------------
    # Ports
    # ------------------------------------------------------------------

    def port(self, name, layer, box):
        self.ports[name] = Port(layer, box)

    def label(self, name, layer, box):
        """Label a port on metal in this cell, on the text and pin layers."""
        number, datatype = self.kit.labels[layer]
        text = db.Text(name, db.Trans(box.center().x, box.center().y))
        self.cell.shapes(self.layout.layer(number, datatype)).insert(text)
        number, datatype = self.kit.pins[layer]
        pin = self.layout.layer(number, datatype)
        self.cell.shapes(pin).insert(box)
        self.cell.shapes(pin).insert(text)
        self.port(name, layer, box)


def _unique(layout, name):
    if not layout.has_cell(name):
        return name
    count = 1
    while layout.has_cell(f"{name}_{count}"):
        count += 1
    return f"{name}_{count}"


# ----------------------------------------------------------------------
# Geometry on the grid
# ----------------------------------------------------------------------

def grow(box, dx, dy=None):
    dy = dx if dy is None else dy
    return db.Box(box.left - dx, box.bottom - dy, box.right + dx, box.top + dy)


def cut_count(length, size, space):
    if length < size:
        return 0
    return (length + space) // (size + space)


def cut_array(kit, part, cut, area):
    """Fill a box with as many cuts as fit, centred on the grid.

    Returns the bounding box of the cuts, or None when none fits.
    """
    size  = kit.rule_dbu(f"{cut}.size")
    space = kit.rule_dbu(f"{cut}.space")
    columns = cut_count(area.width(), size, space)
    rows    = cut_count(area.height(), size, space)
    if columns == 0 or rows == 0:
        return None
    span_x = columns * size + (columns - 1) * space
    span_y = rows * size + (rows - 1) * space
    left   = kit.snap(area.left + (area.width() - span_x) // 2)
    bottom = kit.snap(area.bottom + (area.height() - span_y) // 2)
    for column in range(columns):
        for row in range(rows):
            x = left + column * (size + space)
            y = bottom + row * (size + space)
            part.box(cut, db.Box(x, y, x + size, y + size))
    return db.Box(left, bottom, left + span_x, bottom + span_y)


def enclose(kit, cuts, normal, end, vertical):
    """Box around cuts with the normal enclosure across and the end one along."""
    if vertical:
        return grow(cuts, kit.dbu_up(normal), kit.dbu_up(end))
    return grow(cuts, kit.dbu_up(end), kit.dbu_up(normal))


def widen(kit, box, layer):
    """Grow a box about its centre to the layer's minimum width and area."""
    width = kit.rule_dbu(f"{layer}.width")
    dx = max(0, width - box.width())
    dy = max(0, width - box.height())
    box = db.Box(box.left - kit.snap_up(dx // 2 + dx % 2), box.bottom - kit.snap_up(dy // 2 + dy % 2),
                 box.right + kit.snap_up(dx // 2 + dx % 2), box.top + kit.snap_up(dy // 2 + dy % 2))
    area_rule = f"{layer}.min_area"
    if area_rule in kit.rules:
        area = kit.rule(area_rule) / (kit.dbu_um ** 2)
        if box.width() * box.height() < area:
            if box.height() >= box.width():
                need = kit.snap_up(int(area / box.width()) - box.height() + 1)
                box = db.Box(box.left, box.bottom - kit.snap_up(need // 2), box.right,
                             box.top + kit.snap_up(need // 2))
            else:
                need = kit.snap_up(int(area / box.height()) - box.width() + 1)
                box = db.Box(box.left - kit.snap_up(need // 2), box.bottom,
                             box.right + kit.snap_up(need // 2), box.top)
    return box
