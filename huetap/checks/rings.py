# ----------------------------------------------------------------------
# rings.py    Closure check of guard rings and n-well rings
# ----------------------------------------------------------------------

import argparse
import dataclasses
import pathlib
import sys

import klayout.db as db

from huetap import kits

KINDS = ("guard", "nwell")

TITLES = {
    "guard": "guard ring",
    "nwell": "n-well ring",
}

REQUIRED_LAYERS = ("poly", "diffusion", "tap", "pplus", "nwell")

# Gaps narrower than twice this reach are located; a wider opening is
# reported at the ring's box alone.
GAP_REACH_UM = 1.0


class RingError(Exception):
    pass


@dataclasses.dataclass
class Ring:
    kind:   str
    box:    db.DBox
    gates:  int
    faults: list

    @property
    def closed(self):
        return not self.faults


@dataclasses.dataclass
class Report:
    cell:   str
    rings:  list
    faults: list

    @property
    def passed(self):
        return not self.faults

    def lines(self):
        lines = []
        for ring in self.rings:
            state = "closed" if ring.closed else "not closed"
            gates = f"{ring.gates} gate" + ("" if ring.gates == 1 else "s")
            lines.append(f"{self.cell}: {TITLES[ring.kind]} {state} at {_box(ring.box)} "
                         f"around {gates}")
        return lines


# ----------------------------------------------------------------------
# Places
# ----------------------------------------------------------------------

def _box(box):
    return f"({box.left:.3f}, {box.bottom:.3f})-({box.right:.3f}, {box.top:.3f}) um"


def _point(point):
    return f"({point.x:.3f}, {point.y:.3f}) um"


def _near(region, dbu):
    if region.is_empty():
        return ""
    places = [_box(polygon.bbox().to_dtype(dbu)) for polygon in region.each()]
    return " near " + ", ".join(places)


# ----------------------------------------------------------------------
# Input
# ----------------------------------------------------------------------

def read(path, cell_name=None):
    path = pathlib.Path(path)
    if not path.is_file():
        raise RingError(f"{path}: no such layout file")

    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RingError(f"{path}: not a readable layout ({error})") from None
    if layout.cells() == 0:
        raise RingError(f"{path}: the layout holds no cell")

    if cell_name is not None:
        cell = layout.cell(cell_name)
        if cell is None:
            raise RingError(f"{path}: no cell named '{cell_name}'")
        return layout, cell

    tops = layout.top_cells()
    if len(tops) != 1:
        names = ", ".join(cell.name for cell in tops)
        raise RingError(f"{path}: {len(tops)} top cells ({names}); name one with --cell")
    return layout, tops[0]


def _layers(kit, layout, cell):
    conductors = [conductor for _, conductor in kit.contact_path]
    missing = [name for name in REQUIRED_LAYERS + tuple(conductors)
               if not kit.has_layer(name)]
    if missing:
        raise RingError(f"kit {kit.name} has no layer for {', '.join(missing)}")

    def region(name):
        index = layout.find_layer(*kit.layer(name))
        if index is None:
            return db.Region()
        shapes = db.Region(cell.begin_shapes_rec(index))
        shapes.min_coherence = True
        return shapes.merged()

    layers = {name: region(name) for name in REQUIRED_LAYERS + tuple(conductors)}
    for name in ("nplus", "deep_well"):
        layers[name] = region(name) if kit.has_layer(name) else None
    return layers, conductors


# ----------------------------------------------------------------------
# Closure
# ----------------------------------------------------------------------

def _coherent(region):
    # Polygons that meet only at a corner stay apart, so a ring joined at
    # a corner counts as open.
    region.min_coherence = True
    return region.merged()


def _gaps(region, reach):
    closed = region.sized(reach).sized(-reach)
    return (closed - region).interacting(closed.holes())


def _enclosure(name, cover, gates, reach, dbu):
    if cover.is_empty():
        return [f"no {name} over the tap"]

    holed = db.Region([polygon for polygon in cover.each() if polygon.holes() > 0])
    if holed.is_empty():
        return [f"{name} is open{_near(_gaps(cover, reach), dbu)}"]

    # A gate under a strap joined to the ring lies in the conductor, not in
    # its hole; count it as enclosed, because straps into the core are
    # ordinary wiring and do not open the ring.
    outside = gates.not_inside(holed.hulls())
    return [f"{name} does not enclose the gate at {_point(gate.bbox().center().to_dtype(dbu))}"
            for gate in outside.each()]


def _ring(kind, polygon, layers, conductors, gates, reach, dbu):
    tap = db.Region(polygon)
    enclosed = gates.inside(db.Region(polygon.bbox()))
    if enclosed.is_empty():
        return None

    faults = []
    holes = tap.holes()
    if holes.is_empty():
        faults.append(f"tap is open{_near(_gaps(tap, reach), dbu)}")
    else:
        for gate in enclosed.not_inside(holes).each():
            place = _point(gate.bbox().center().to_dtype(dbu))
            faults.append(f"gate at {place} lies outside the tap's hole")

    if kind == "nwell":
        faults += _enclosure("n-well", layers["nwell"].overlapping(tap), enclosed, reach, dbu)
    for conductor in conductors:
        faults += _enclosure(conductor, layers[conductor].overlapping(tap), enclosed, reach, dbu)

    return Ring(kind, polygon.bbox().to_dtype(dbu), enclosed.count(), faults)


# ----------------------------------------------------------------------
# Check
# ----------------------------------------------------------------------

def check(kit, path, cell_name=None, kinds=KINDS):
    layout, cell = read(path, cell_name)
    layers, conductors = _layers(kit, layout, cell)
    dbu   = layout.dbu
    reach = round(GAP_REACH_UM / dbu)

    gates = layers["poly"] & layers["diffusion"]
    taps = {
        "guard": (layers["tap"] & layers["pplus"]) - layers["nwell"],
        "nwell": (layers["tap"] & layers["nwell"]) - layers["pplus"],
    }
    if layers["nplus"] is not None:
        taps["nwell"] = taps["nwell"] & layers["nplus"]

    rings  = []
    fills  = db.Region()
    for kind in KINDS:
        for polygon in _coherent(taps[kind]).each():
            ring = _ring(kind, polygon, layers, conductors, gates, reach, dbu)
            if ring is None:
                continue
            rings.append(ring)
            if kind == "nwell":
                fills += layers["nwell"].overlapping(db.Region(polygon)).hulls()
    rings.sort(key=lambda ring: (KINDS.index(ring.kind), ring.box.left, ring.box.bottom))

    faults = []
    for kind in kinds:
        if not any(ring.kind == kind for ring in rings):
            faults.append(f"{cell.name}: no {TITLES[kind]} found")
    for ring in rings:
        prefix = f"{cell.name}: {TITLES[ring.kind]} at {_box(ring.box)}"
        faults += [f"{prefix}: {fault}" for fault in ring.faults]

    deep = layers["deep_well"]
    if deep is not None and not deep.is_empty():
        for piece in (deep - fills).each():
            place = _box(piece.bbox().to_dtype(dbu))
            faults.append(f"{cell.name}: deep well reaches past its n-well ring at {place}")

    return Report(cell.name, rings, faults)


# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------

def _kinds(text):
    kinds = [kind.strip() for kind in text.split(",") if kind.strip()]
    unknown = [kind for kind in kinds if kind not in KINDS]
    if unknown or not kinds:
        raise RingError(f"--rings takes a list from {', '.join(KINDS)}, not '{text}'")
    return tuple(kinds)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m huetap.checks.rings",
                                     description="Check that every guard ring and n-well ring is closed")
    parser.add_argument("--kit", required=True)
    parser.add_argument("--cell")
    parser.add_argument("--rings", default=",".join(KINDS))
    parser.add_argument("gds")
    args = parser.parse_args(argv)

    try:
        kit    = kits.load(args.kit)
        kinds  = _kinds(args.rings)
        report = check(kit, args.gds, args.cell, kinds)
    except (kits.KitError, RingError) as error:
        print(f"rings: FAIL: {error}", file=sys.stderr)
        return 1

    for line in report.lines():
        print(line)
    for fault in report.faults:
        print(f"rings: FAIL: {fault}", file=sys.stderr)
    return 0 if report.passed else 1


if __name__ == "__main__":
    sys.exit(main())
