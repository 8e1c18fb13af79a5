# ----------------------------------------------------------------------
# lef.py    LEF abstract of the sampler from its layout
# ----------------------------------------------------------------------

import argparse
import dataclasses
import pathlib
import sys

import klayout.db as db

from huetap import kits, netlist

# Direction and use of each port
PORTS = {port: (direction.upper(), use.upper()) for port, (direction, use) in netlist.SAMPLER_PORT_KINDS.items()}

CLASS    = "BLOCK"
SYMMETRY = "X Y"


class LefError(Exception):
    pass


@dataclasses.dataclass
class Abstract:
    cell:         str
    kit:          str
    dbu:          float
    boundary:     db.Box
    pins:         dict      # port: [(metal, box)]
    obstructions: dict      # metal: [box]
    overhangs:    list      # (port or None, metal, box) past the boundary


# ----------------------------------------------------------------------
# Places
# ----------------------------------------------------------------------

def _box(box, dbu):
    box = box.to_dtype(dbu)
    return f"({box.left:.3f}, {box.bottom:.3f})-({box.right:.3f}, {box.top:.3f}) um"


def _point(point, dbu):
    return f"({point.x * dbu:.3f}, {point.y * dbu:.3f}) um"


# ----------------------------------------------------------------------
# Input
# ----------------------------------------------------------------------

def read(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise LefError(f"{path}: no such layout file")

    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LefError(f"{path}: not a readable layout ({error})") from None

    tops = layout.top_cells()
    if len(tops) != 1:
        names = ", ".join(cell.name for cell in tops) or "none"
        raise LefError(f"{path}: {len(tops)} top cells ({names}), where the abstract needs one")
    return layout, tops[0]


def _drawn(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


# ----------------------------------------------------------------------
# Rectangles
# ----------------------------------------------------------------------

def rectangles(region):
    """A Manhattan region as rectangles, sorted from the bottom left.

    The region is cut into horizontal strips at every vertex, and a span
    that repeats in the strip above grows upward, so the same region
    always gives the same rectangles.
    """
    region = region.merged()
    if region.is_empty():
        return []
    edges = list(region.edges().each())
    slanted = [edge for edge in edges if edge.dx() != 0 and edge.dy() != 0]
    if slanted:
        raise LefError(f"a shape has a slanted edge from {slanted[0].p1} to {slanted[0].p2}")

    levels = sorted({edge.p1.y for edge in edges} | {edge.p2.y for edge in edges})
    frame  = region.bbox()
    growing, found = {}, []
    for bottom, top in zip(levels, levels[1:]):
        strip = region & db.Region(db.Box(frame.left, bottom, frame.right, top))
        spans = {(polygon.bbox().left, polygon.bbox().right) for polygon in strip.merged().each()}
        for span in [span for span in growing if span not in spans]:
            found.append(db.Box(span[0], growing.pop(span), span[1], bottom))
        for span in spans:
            growing.setdefault(span, bottom)
    found += [db.Box(span[0], start, span[1], levels[-1]) for span, start in growing.items()]
    return sorted(found, key=lambda box: (box.bottom, box.left, box.top, box.right))


# ----------------------------------------------------------------------
# Boundary
# ----------------------------------------------------------------------

def boundary(kit, layout, cell):
    layer = kit.layer("boundary")
    if layer is None:
        raise LefError(f"kit {kit.name} has no boundary layer")
    region = _drawn(layout, cell, layer)
    if region.is_empty():
        raise LefError(f"{cell.name}: no boundary on {layer[0]}/{layer[1]}")

    # Placed blocks bring their own boundaries along; they merge into the
    # sampler's as long as they lie inside it.
    box = region.bbox()
    if region.count() != 1 or not (db.Region(box) - region).is_empty():
        raise LefError(f"{cell.name}: the boundary on {layer[0]}/{layer[1]} is not one box "
                       f"({region.count()} pieces within {_box(box, layout.dbu)})")
    return box


# ----------------------------------------------------------------------
# Pins
# ----------------------------------------------------------------------

def _pin_layer(kit, layout, cell, metal, layer, ports):
    """(port, polygon) for every pin shape on one pin layer of the top cell."""
    index = layout.find_layer(*layer)
    if index is None or cell.shapes(index).is_empty():
        return []
    if metal not in kit.lef_layers:
        raise LefError(f"{cell.name}: pin shapes on {metal} ({layer[0]}/{layer[1]}), "
                       f"which has no LEF layer name in kit {kit.name}")

    dbu = layout.dbu
    shapes, texts = [], []
    for shape in cell.shapes(index).each():
        if shape.is_text():
            texts.append(shape.text)
        elif shape.is_box() or shape.is_polygon() or shape.is_path():
            shapes.append(shape.polygon)

    carried = [set() for _ in shapes]
    for text in texts:
        point = db.Point(text.x, text.y)
        if text.string not in ports:
            raise LefError(f"{cell.name}: the pin text '{text.string}' on {metal} at "
                           f"{_point(point, dbu)} names no port of {', '.join(ports)}")
        holders = [number for number, polygon in enumerate(shapes) if polygon.inside(point)]
        if not holders:
            raise LefError(f"{cell.name}: the text of port {text.string} on {metal} at "
                           f"{_point(point, dbu)} lies on no pin shape")
        for number in holders:
            carried[number].add(text.string)

    found = []
    for polygon, names in zip(shapes, carried):
        place = _box(polygon.bbox(), dbu)
        if not names:
            raise LefError(f"{cell.name}: the pin shape on {metal} at {place} carries no port text")
        if len(names) > 1:
            raise LefError(f"{cell.name}: the pin shape on {metal} at {place} carries the texts "
                           f"of {', '.join(sorted(names))}")
        found.append((names.pop(), polygon))
    return found


def pins(kit, layout, cell, frame):
    """{port: {metal: region}} of the pin shapes that carry each port's text."""
    ports = list(netlist.SAMPLER_PORTS)
    dbu   = layout.dbu
    found = {port: {} for port in ports}
    for metal, layer in kit.pins.items():
        drawn = None
        for port, polygon in _pin_layer(kit, layout, cell, metal, layer, ports):
            place = _box(polygon.bbox(), dbu)
            if not polygon.bbox().inside(frame):
                raise LefError(f"{cell.name}: the pin of {port} on {metal} at {place} "
                               f"reaches outside the boundary")
            if drawn is None:
                drawn = _drawn(layout, cell, kit.layer(metal))
            if not (db.Region(polygon) - drawn).is_empty():
                raise LefError(f"{cell.name}: the pin of {port} on {metal} at {place} "
                               f"is not all on drawn {metal}")
            found[port].setdefault(metal, db.Region()).insert(polygon)

    missing = [port for port in ports if not found[port]]
    if missing:
        raise LefError(f"{cell.name}: no pin text for {', '.join(missing)} on "
                       f"{', '.join(kit.pins)}")
    return found


# ----------------------------------------------------------------------
# Metal past the boundary
# ----------------------------------------------------------------------

def overhangs(kit, layout, cell, frame, found):
    """(port, metal, region) of every piece of metal outside the boundary.

    A piece that touches a port's pin on its own metal is that port's, and
    port is None for any other piece.
    """
    pieces = []
    for metal in kit.lef_layers:
        if not kit.has_layer(metal):
            continue
        outside = _drawn(layout, cell, kit.layer(metal)) - db.Region(frame)
        for polygon in outside.each():
            piece = db.Region(polygon)
            owners = [port for port, held in found.items()
                      if metal in held and not piece.interacting(held[metal]).is_empty()]
            if len(owners) > 1:
                raise LefError(f"{cell.name}: {metal} past the boundary at "
                               f"{_box(polygon.bbox(), layout.dbu)} joins the pins of "
                               f"{', '.join(owners)}")
            pieces.append((owners[0] if owners else None, metal, piece))
    return pieces


# ----------------------------------------------------------------------
# Pin rectangles and obstructions
# ----------------------------------------------------------------------

def _order(kit):
    layers = list(kit.lef_layers)
    return lambda pin: (layers.index(pin[0]), pin[1].bottom, pin[1].left, pin[1].top, pin[1].right)


def pin_rectangles(kit, found, pieces):
    """{port: [(metal, box)]}, with the port's own metal past the boundary."""
    grown = {port: {metal: region.dup() for metal, region in held.items()}
             for port, held in found.items()}
    for port, metal, piece in pieces:
        if port is not None:
            grown[port][metal] += piece
    return {port: sorted(((metal, box) for metal, region in held.items() for box in rectangles(region)),
                         key=_order(kit))
            for port, held in grown.items()}


def obstructions(kit, layout, cell, frame, found, pieces):
    """Each metal that the cell uses, over the whole boundary less its pins.

    A piece of metal past the boundary that no pin takes in is covered by
    its own obstruction outside SIZE.
    """
    result = {}
    for metal in kit.lef_layers:
        held  = db.Region()
        for regions in found.values():
            held += regions.get(metal, db.Region())
        drawn = _drawn(layout, cell, kit.layer(metal)) if kit.has_layer(metal) else db.Region()
        if drawn.is_empty() and held.is_empty():
            continue
        loose = db.Region()
        for port, layer, piece in pieces:
            if port is None and layer == metal:
                loose += piece
        boxes = rectangles(db.Region(frame) - held) + rectangles(loose)
        result[metal] = sorted(boxes, key=lambda box: (box.bottom, box.left, box.top, box.right))
    return result


# ----------------------------------------------------------------------
# Abstract
# ----------------------------------------------------------------------

def abstract(kit, path):
    layout, cell = read(path)
    if abs(layout.dbu - kit.dbu_um) > 1e-9 * kit.dbu_um:
        raise LefError(f"{path}: database unit {layout.dbu:g} um, where kit {kit.name} "
                       f"has {kit.dbu_um:g} um")
    unknown = [port for port in netlist.SAMPLER_PORTS if port not in PORTS]
    if unknown:
        raise LefError(f"no direction and use for port {', '.join(unknown)}")

    frame  = boundary(kit, layout, cell)
    found  = pins(kit, layout, cell, frame)
    pieces = overhangs(kit, layout, cell, frame, found)
    return Abstract(cell.name, kit.name, layout.dbu, frame,
                    pin_rectangles(kit, found, pieces),
                    obstructions(kit, layout, cell, frame, found, pieces),
                    [(port, metal, piece.bbox()) for port, metal, piece in pieces])


def _units(dbu):
    per_um = round(1 / dbu)
    places = len(str(per_um)) - 1
    if per_um != 10 ** places or abs(per_um * dbu - 1) > 1e-9:
        raise LefError(f"database unit {dbu:g} um is no power of ten of a micrometre")

    def um(value):
        whole, part = divmod(abs(value), per_um)
        sign = "-" if value < 0 else ""
        return f"{sign}{whole}.{part:0{places}d}" if places else f"{sign}{whole}"

    return um


def text(kit, view):
    um = _units(view.dbu)

    def rect(box, indent):
        return f"{indent}RECT {um(box.left)} {um(box.bottom)} {um(box.right)} {um(box.top)} ;"

    frame = view.boundary
    lines = [
        f"# Written by huetap.views.lef from the {kit.name} layout of {view.cell}",
        "VERSION 5.8 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "",
        f"MACRO {view.cell}",
        f"  CLASS {CLASS} ;",
        f"  FOREIGN {view.cell} ;",
        f"  ORIGIN {um(-frame.left)} {um(-frame.bottom)} ;",
        f"  SIZE {um(frame.width())} BY {um(frame.height())} ;",
        f"  SYMMETRY {SYMMETRY} ;",
    ]

    # Pins
    for port, pieces in view.pins.items():
        direction, use = PORTS[port]
        lines += [f"  PIN {port}", f"    DIRECTION {direction} ;", f"    USE {use} ;", "    PORT"]
        layer = None
        for metal, box in pieces:
            if metal != layer:
                lines.append(f"      LAYER {kit.lef_layers[metal]} ;")
                layer = metal
            lines.append(rect(box, "        "))
        lines += ["    END", f"  END {port}"]

    # Obstructions
    lines.append("  OBS")
    for metal, boxes in view.obstructions.items():
        lines.append(f"    LAYER {kit.lef_layers[metal]} ;")
        lines += [rect(box, "      ") for box in boxes]
    lines += ["  END", f"END {view.cell}", "", "END LIBRARY"]
    return "\n".join(lines) + "\n"


def write(kit, gds, out):
    view = abstract(kit, gds)
    body = text(kit, view)
    out = pathlib.Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(body)
    return view


# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m huetap.views.lef",
                                     description="Write the LEF abstract of the sampler from its layout")
    parser.add_argument("--kit", required=True)
    parser.add_argument("--gds", required=True)
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)

    try:
        kit  = kits.load(args.kit)
        view = write(kit, args.gds, args.out)
    except (kits.KitError, LefError) as error:
        print(f"lef: FAIL: {error}", file=sys.stderr)
        return 1

    for port, metal, box in view.overhangs:
        taken = f"the PIN of {port} takes it in" if port else "an obstruction covers it"
        print(f"lef: note: {view.cell}: {metal} reaches past the boundary at "
              f"{_box(box, view.dbu)}, and {taken}", file=sys.stderr)
    size = view.boundary.to_dtype(view.dbu)
    rects = sum(len(boxes) for boxes in view.obstructions.values())
    print(f"lef: wrote {args.out}: {size.width():.3f} by {size.height():.3f} um, "
          f"{len(view.pins)} pins, {rects} obstructions on {len(view.obstructions)} layers")
    return 0


if __name__ == "__main__":
    sys.exit(main())
