# ----------------------------------------------------------------------
# lef_access.py    Router access to every pin of a LEF macro
# ----------------------------------------------------------------------

import argparse
import dataclasses
import decimal
import pathlib
import sys

import klayout.db as db

from huetap import kits, netlist

# A pin has access through any one layer of its shapes, on either path:
#
#   boundary    a square of the layer's least width lies in the pin less
#               the obstructions and other pins on its layer, with one side
#               on the macro's edge, so a wire can come in from outside;
#   from above  a square of the layer's least width lies in the pin less
#               the obstructions and other pins on its layer and on every
#               layer above it, so a via can drop onto it.
#
# Layers are ordered as in the kit's table of LEF names, and shapes that
# only touch a square do not block it.
PATHS = ("boundary", "from above")


class LefAccessError(Exception):
    pass


@dataclasses.dataclass
class Macro:
    name:         str
    frame:        db.Box
    pins:         dict      # port: {layer: region}
    obstructions: dict      # layer: region


@dataclasses.dataclass
class Access:
    port:  str
    layer: str
    box:   db.Box           # the usable square, or the pin's extent where none fits
    path:  str              # one of PATHS, or None


@dataclasses.dataclass
class Report:
    macro:  str
    dbu:    float
    access: list

    @property
    def faults(self):
        return [access for access in self.access if access.path is None]

    @property
    def passed(self):
        return not self.faults


def _box(box, dbu):
    box = box.to_dtype(dbu)
    return f"({box.left:.3f}, {box.bottom:.3f})-({box.right:.3f}, {box.top:.3f}) um"


# ----------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------

class _Reader:
    """Reads the one-statement-a-line LEF that huetap.views.lef writes.

    Every line must be one of the statements below in its place; any other
    line is an error, so a garbled or cut-off file never passes.
    """

    def __init__(self, kit, path):
        self.kit    = kit
        self.path   = path
        self.layers = set(kit.lef_layers.values())
        self.scale  = decimal.Decimal(str(kit.dbu_um))
        self.number = 0

    def fail(self, message):
        raise LefAccessError(f"{self.path}:{self.number}: {message}")

    def value(self, word):
        try:
            um = decimal.Decimal(word)
        except decimal.InvalidOperation:
            self.fail(f"'{word}' is not a number")
        if not um.is_finite():
            self.fail(f"'{word}' is not a number")
        units = um / self.scale
        if units != units.to_integral_value():
            self.fail(f"{word} um is off the {self.kit.dbu_um:g} um database grid of {self.kit.name}")
        return int(units)

    def statement(self, words, count):
        if len(words) != count + 1 or words[-1] != ";":
            self.fail(f"expected {words[0]} with {count - 1} value(s) and ';'")
        return words[1:count]

    def read(self, text):
        macro, origin, size, ended = None, (0, 0), None, False
        pins, obstructions = {}, {}
        stack, target, layer = [], None, None

        for self.number, line in enumerate(text.splitlines(), 1):
            words = line.split("#", 1)[0].split()
            if not words:
                continue
            keyword = words[0]
            place = stack[-1] if stack else None
            if ended:
                self.fail("text after END LIBRARY")

            # Library
            if place is None:
                if keyword == "VERSION":
                    self.statement(words, 2)
                elif keyword in ("BUSBITCHARS", "DIVIDERCHAR"):
                    self.statement(words, 2)
                elif keyword == "MACRO" and len(words) == 2:
                    if macro is not None:
                        self.fail(f"a second MACRO {words[1]} after {macro}")
                    macro = words[1]
                    stack.append("MACRO")
                elif words == ["END", "LIBRARY"]:
                    ended = True
                else:
                    self.fail(f"cannot read '{line.strip()}' outside a macro")

            # Macro
            elif place == "MACRO":
                if keyword in ("CLASS", "SYMMETRY") and len(words) >= 3 and words[-1] == ";":
                    pass
                elif keyword == "FOREIGN":
                    self.statement(words, 2)
                elif keyword == "ORIGIN":
                    origin = tuple(self.value(word) for word in self.statement(words, 3))
                elif keyword == "SIZE":
                    if len(words) != 5 or words[2] != "BY" or words[4] != ";":
                        self.fail("expected SIZE width BY height ;")
                    size = (self.value(words[1]), self.value(words[3]))
                    if size[0] <= 0 or size[1] <= 0:
                        self.fail("SIZE is not positive")
                elif keyword == "PIN" and len(words) == 2:
                    if words[1] in pins:
                        self.fail(f"PIN {words[1]} a second time")
                    pins[words[1]] = {}
                    stack.append(("PIN", words[1]))
                elif words == ["OBS"]:
                    target, layer = obstructions, None
                    stack.append("OBS")
                elif words == ["END", macro]:
                    stack.pop()
                else:
                    self.fail(f"cannot read '{line.strip()}' in MACRO {macro}")

            # Pin
            elif isinstance(place, tuple):
                port = place[1]
                if keyword in ("DIRECTION", "USE"):
                    self.statement(words, 2)
                elif words == ["PORT"]:
                    target, layer = pins[port], None
                    stack.append("PORT")
                elif words == ["END", port]:
                    if not pins[port]:
                        self.fail(f"PIN {port} has no shape")
                    stack.pop()
                else:
                    self.fail(f"cannot read '{line.strip()}' in PIN {port}")

            # Shapes of a port or of the obstructions
            else:
                if keyword == "LAYER":
                    layer = self.statement(words, 2)[0]
                    if layer not in self.layers:
                        self.fail(f"layer {layer} is not a LEF layer of kit {self.kit.name}")
                elif keyword == "RECT":
                    if layer is None:
                        self.fail("RECT before any LAYER")
                    left, bottom, right, top = (self.value(word) for word in self.statement(words, 5))
                    if left >= right or bottom >= top:
                        self.fail("RECT is empty or its corners are swapped")
                    target.setdefault(layer, db.Region()).insert(db.Box(left, bottom, right, top))
                elif words == ["END"]:
                    stack.pop()
                else:
                    self.fail(f"cannot read '{line.strip()}' in {place}")

        # Completeness
        if macro is None:
            raise LefAccessError(f"{self.path}: no MACRO")
        if stack:
            raise LefAccessError(f"{self.path}: ends inside {stack[-1] if isinstance(stack[-1], str) else 'PIN'}")
        if not ended:
            raise LefAccessError(f"{self.path}: no END LIBRARY")
        if size is None:
            raise LefAccessError(f"{self.path}: MACRO {macro} has no SIZE")
        if not pins:
            raise LefAccessError(f"{self.path}: MACRO {macro} has no PIN")

        frame = db.Box(-origin[0], -origin[1], size[0] - origin[0], size[1] - origin[1])
        return Macro(macro, frame, pins, {layer: region.merged() for layer, region in obstructions.items()})


def read(kit, path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise LefAccessError(f"{path}: no such LEF file")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise LefAccessError(f"{path}: not a readable LEF file ({error})") from None
    return _Reader(kit, path).read(text)


# ----------------------------------------------------------------------
# Squares
# ----------------------------------------------------------------------

def _fits(region, side, places):
    """The first square of the given side at a lower-left corner from places
    that lies inside the region, or None."""
    for x, y in places:
        square = db.Box(x, y, x + side, y + side)
        if (db.Region(square) - region).is_empty():
            return square
    return None


def _corners(region):
    xs, ys = set(), set()
    for polygon in region.each():
        for point in polygon.each_point_hull():
            xs.add(point.x)
            ys.add(point.y)
        for hole in range(polygon.holes()):
            for point in polygon.each_point_hole(hole):
                xs.add(point.x)
                ys.add(point.y)
    return sorted(xs), sorted(ys)


# A square that fits can slide left and down until it meets the region's
# edges, so the corners of the region's outline are the only places to try.
def square_inside(region, side):
    xs, ys = _corners(region)
    return _fits(region, side, [(x, y) for x in xs for y in ys])


# A square on an edge slides only along it
def square_on_edge(region, side, frame):
    xs, ys = _corners(region)
    places  = [(x, y) for x in (frame.left, frame.left - side, frame.right, frame.right - side) for y in ys]
    places += [(x, y) for y in (frame.bottom, frame.bottom - side, frame.top, frame.top - side) for x in xs]
    return _fits(region, side, places)


# ----------------------------------------------------------------------
# Access
# ----------------------------------------------------------------------

def _others(macro, port, layer):
    region = db.Region()
    for other, held in macro.pins.items():
        if other != port and layer in held:
            region += held[layer]
    return region


def pin_access(kit, macro, port):
    """Access for one pin: the first layer and path that give it a square."""
    names  = {name: metal for metal, name in kit.lef_layers.items()}
    order  = list(kit.lef_layers.values())
    held   = macro.pins[port]
    tried  = []
    for layer in sorted(held, key=order.index):
        side  = kit.rule_dbu(f"{names[layer]}.width")
        shape = held[layer].merged()

        own   = shape - macro.obstructions.get(layer, db.Region()) - _others(macro, port, layer)
        square = square_on_edge(own, side, macro.frame)
        if square is not None:
            return Access(port, layer, square, "boundary")

        above = shape.dup()
        for upper in order[order.index(layer):]:
            above -= macro.obstructions.get(upper, db.Region())
            above -= _others(macro, port, upper)
        square = square_inside(above, side)
        if square is not None:
            return Access(port, layer, square, "from above")
        tried.append((layer, shape.bbox()))
    layer, box = tried[0]
    return Access(port, layer, box, None)


def check(kit, path, ports=None):
    macro = read(kit, path)
    if ports is not None:
        missing = [port for port in ports if port not in macro.pins]
        extra   = [port for port in macro.pins if port not in ports]
        if missing:
            raise LefAccessError(f"{path}: MACRO {macro.name} has no PIN {', '.join(missing)}")
        if extra:
            raise LefAccessError(f"{path}: MACRO {macro.name} has PIN {', '.join(extra)}, "
                                 f"which is no port of {', '.join(ports)}")
    access = [pin_access(kit, macro, port) for port in macro.pins]
    return Report(macro.name, kit.dbu_um, access)


def lines(report):
    found = []
    for access in report.access:
        place = _box(access.box, report.dbu)
        if access.path is None:
            continue
        found.append(f"{report.macro}: {access.port} on {access.layer}, square at {place}, "
                     f"reached {'at the boundary' if access.path == 'boundary' else 'from above'}")
    return found


def faults(report):
    return [f"{report.macro}: pin {access.port} has no access: no free square of least width on "
            f"{access.layer} within {_box(access.box, report.dbu)} reaches the boundary or is open "
            f"from above" for access in report.faults]


# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m huetap.checks.lef_access",
                                     description="Check that a router can reach every pin of a LEF macro")
    parser.add_argument("--kit", required=True)
    parser.add_argument("--ports", default=",".join(netlist.SAMPLER_PORTS),
                        help="pins the macro must have, with commas between them")
    parser.add_argument("lef")
    args = parser.parse_args(argv)

    ports = [port for port in args.ports.split(",") if port]
    if not ports:
        print("lef_access: FAIL: --ports names no pin", file=sys.stderr)
        return 1
    try:
        kit    = kits.load(args.kit)
        report = check(kit, args.lef, ports)
    except (kits.KitError, LefAccessError) as error:
        print(f"lef_access: FAIL: {error}", file=sys.stderr)
        return 1

    for line in lines(report):
        print(line)
    for fault in faults(report):
        print(f"lef_access: FAIL: {fault}", file=sys.stderr)
    return 0 if report.passed else 1


if __name__ == "__main__":
    sys.exit(main())
