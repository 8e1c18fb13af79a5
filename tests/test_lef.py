# ----------------------------------------------------------------------
# test_lef.py    Tests of the sampler's LEF abstract
# ----------------------------------------------------------------------

import copy
import json
import pathlib
import subprocess
import sys

import klayout.db as db
import pytest

from huetap import kits, layout, netlist, sizing
from huetap.primitives.core import Part
from huetap.views import lef

KIT_NAMES  = ("sky130", "sg13g2")
REPOSITORY = pathlib.Path(__file__).resolve().parents[1]
GARBLED    = REPOSITORY / "tests" / "cases" / "garbled.gds"

# Boundary of the drawn cell in um
FRAME      = (-5.0, -3.0, 35.0, 27.0)

# Port rows in um: metal, pin box, and the wire under it. HOLD sits
# inside the cell, the others on its edges.
ROWS = {
    "IN":    ("metal2", (-5.0, 1.0, -4.5, 1.5),  (-5.0, 1.0, 10.0, 1.5)),
    "HOLD":  ("metal2", (20.0, 4.0, 20.5, 4.5),  (15.0, 4.0, 25.0, 4.5)),
    "TRACK": ("metal2", (-5.0, 7.0, -4.5, 7.5),  (-5.0, 7.0, 10.0, 7.5)),
    "IBIAS": ("metal2", (4.0, 26.5, 4.5, 27.0),  (4.0, 20.0, 4.5, 27.0)),
    "VDD":   ("metal3", (10.0, 26.5, 10.5, 27.0), (10.0, 20.0, 10.5, 27.0)),
    "VSS":   ("metal2", (-5.0, 13.0, -4.5, 13.5), (-5.0, 13.0, 10.0, 13.5)),
    "SUB":   ("metal1", (-4.0, -2.5, -3.5, -2.0), (-4.5, -2.5, 34.5, -2.0)),
}


@pytest.fixture(params=KIT_NAMES)
def kit(request):
    return kits.load(request.param)


# ----------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------

def _box(kit, x1, y1, x2, y2):
    return db.Box(kit.dbu(x1), kit.dbu(y1), kit.dbu(x2), kit.dbu(y2))


class Drawing:

    def __init__(self, kit, rows=ROWS, order=None, frame=FRAME):
        self.kit = kit
        self.layout = db.Layout()
        self.layout.dbu = kit.dbu_um
        self.part = Part(kit, self.layout, "sampler")
        self.cell = self.part.cell
        self.part.box("boundary", self.box(*frame))
        self.part.box("li", self.box(0.0, 16.0, 3.0, 17.0))
        for port in order or rows:
            metal, pin, wire = rows[port]
            self.part.box(metal, self.box(*wire))
            self.part.label(port, metal, self.box(*pin))

    def box(self, *corners):
        return _box(self.kit, *corners)

    def index(self, layer):
        return self.layout.layer(*layer)

    def text(self, name, layer, x, y):
        self.cell.shapes(self.index(layer)).insert(db.Text(name, db.Trans(self.kit.dbu(x),
                                                                          self.kit.dbu(y))))

    def write(self, path):
        self.layout.write(str(path))
        return path


def _rows(**changes):
    rows = dict(ROWS)
    rows.update(changes)
    return rows


def _written(kit, drawing, tmp_path, name="sampler.gds"):
    return lef.text(kit, lef.abstract(kit, drawing.write(tmp_path / name)))


# ----------------------------------------------------------------------
# Reading the LEF back
# ----------------------------------------------------------------------

class Read:

    def __init__(self, kit, text):
        self.kit, self.pins, self.obstructions, self.order = kit, {}, {}, []
        target = None
        for line in text.splitlines():
            words = line.replace(";", " ").split()
            if not words:
                continue
            if words[0] == "PIN":
                target = self.pins.setdefault(words[1], {})
                self.order.append(words[1])
            elif words[0] == "OBS":
                target = self.obstructions
            elif words[0] == "LAYER":
                layer = words[1]
            elif words[0] == "RECT":
                box = db.Box(*[round(float(word) / kit.dbu_um) for word in words[1:5]])
                target.setdefault(layer, []).append(box)
            elif words[0] == "SIZE":
                self.size = (words[1], words[3])
            elif words[0] == "ORIGIN":
                self.origin = (words[1], words[2])

    def pin_region(self, layer):
        region = db.Region()
        for held in self.pins.values():
            for box in held.get(layer, []):
                region.insert(box)
        return region


def _drawn(kit, path, metal):
    layout = db.Layout()
    layout.read(str(path))
    index = layout.find_layer(*kit.layer(metal))
    if index is None:
        return db.Region()
    return db.Region(layout.top_cells()[0].begin_shapes_rec(index)).merged()


# ----------------------------------------------------------------------
# Size, pins and obstructions
# ----------------------------------------------------------------------

def test_size_and_origin_come_from_the_boundary(tmp_path, kit):
    read = Read(kit, _written(kit, Drawing(kit), tmp_path))
    assert read.size == ("40.000", "30.000")
    assert read.origin == ("5.000", "3.000")


def test_a_child_boundary_inside_merges_into_the_cell(tmp_path, kit):
    drawing = Drawing(kit)
    drawing.part.box("boundary", drawing.box(0.0, 0.0, 12.0, 8.0))
    assert Read(kit, _written(kit, drawing, tmp_path)).size == ("40.000", "30.000")


def test_pin_rectangle_is_the_labelled_box(tmp_path, kit):
    text = _written(kit, Drawing(kit), tmp_path)
    block = text.split("  PIN IN\n")[1].split("  END IN\n")[0]
    assert block == ("    DIRECTION INPUT ;\n"
                     "    USE SIGNAL ;\n"
                     "    PORT\n"
                     f"      LAYER {kit.lef_layers['metal2']} ;\n"
                     "        RECT -5.000 1.000 -4.500 1.500 ;\n"
                     "    END\n")


def test_directions_and_uses(tmp_path, kit):
    text = _written(kit, Drawing(kit), tmp_path)
    found = {}
    for port in netlist.SAMPLER_PORTS:
        block = text.split(f"  PIN {port}\n")[1]
        found[port] = (block.split("DIRECTION ")[1].split(" ;")[0], block.split("USE ")[1].split(" ;")[0])
    assert found == {
        "IN":    ("INPUT",  "SIGNAL"),
        "HOLD":  ("OUTPUT", "SIGNAL"),
        "TRACK": ("INPUT",  "SIGNAL"),
        "IBIAS": ("INOUT",  "SIGNAL"),
        "VDD":   ("INOUT",  "POWER"),
        "VSS":   ("INOUT",  "GROUND"),
        "SUB":   ("INOUT",  "GROUND"),
    }


def test_pins_follow_the_port_order(tmp_path, kit):
    drawing = Drawing(kit, order=list(reversed(netlist.SAMPLER_PORTS)))
    assert Read(kit, _written(kit, drawing, tmp_path)).order == netlist.SAMPLER_PORTS


def test_obstructions_cover_the_boundary_less_the_pins(tmp_path, kit):
    path = Drawing(kit).write(tmp_path / "sampler.gds")
    read = Read(kit, lef.text(kit, lef.abstract(kit, path)))
    frame = db.Region(_box(kit, *FRAME))

    used = [metal for metal in ("li", "metal1", "metal2", "metal3") if kit.has_layer(metal)]
    assert list(read.obstructions) == [kit.lef_layers[metal] for metal in used]
    for metal in used:
        layer = kit.lef_layers[metal]
        boxes = read.obstructions[layer]
        cover = db.Region(boxes)
        pins  = read.pin_region(layer)
        assert (cover.merged() ^ (frame - pins)).is_empty(), metal
        assert sum(box.area() for box in boxes) == cover.merged().area(), metal
        assert (_drawn(kit, path, metal) - cover - pins).is_empty(), metal


def test_metals_above_the_highest_used_stay_free(tmp_path, kit):
    read = Read(kit, _written(kit, Drawing(kit), tmp_path))
    metals = list(kit.lef_layers)
    unused = [kit.lef_layers[metal] for metal in metals[metals.index("metal3") + 1:]]
    assert unused
    assert not set(unused) & set(read.obstructions)


# A metal that the cell skips is left free even below a used one.
def test_a_skipped_metal_gets_no_obstruction(tmp_path, kit):
    rows = {port: ("metal1" if metal == "metal2" else metal, pin, wire)
            for port, (metal, pin, wire) in ROWS.items()}
    read = Read(kit, _written(kit, Drawing(kit, rows), tmp_path))
    assert kit.lef_layers["metal1"] in read.obstructions
    assert kit.lef_layers["metal3"] in read.obstructions
    assert kit.lef_layers["metal2"] not in read.obstructions


def test_metals_drawn_in_either_order_give_the_same_text(tmp_path, kit):
    upward   = Drawing(kit, order=["SUB", "IN", "HOLD", "TRACK", "IBIAS", "VSS", "VDD"])
    downward = Drawing(kit, order=["VDD", "VSS", "IBIAS", "TRACK", "HOLD", "IN", "SUB"])
    first  = _written(kit, upward, tmp_path, "upward.gds")
    second = _written(kit, downward, tmp_path, "downward.gds")
    assert first == second
    layers = [line.split()[1] for line in first.split("  OBS\n")[1].splitlines() if "LAYER" in line]
    assert layers == [name for metal, name in kit.lef_layers.items() if name in layers]


def test_output_is_deterministic_and_says_its_writer(tmp_path, kit):
    path = Drawing(kit).write(tmp_path / "sampler.gds")
    first  = lef.main(["--kit", kit.name, "--gds", str(path), "--out", str(tmp_path / "one.lef")])
    second = lef.main(["--kit", kit.name, "--gds", str(path), "--out", str(tmp_path / "two.lef")])
    assert first == second == 0
    one = (tmp_path / "one.lef").read_bytes()
    assert one == (tmp_path / "two.lef").read_bytes()
    assert one.startswith(b"# Written by huetap.views.lef")
    assert b"VERSION 5.8 ;" in one and b"  CLASS BLOCK ;\n" in one and b"  FOREIGN sampler ;\n" in one


# ----------------------------------------------------------------------
# Metal past the boundary
# ----------------------------------------------------------------------

def test_pin_at_the_boundary_edge_passes_and_one_step_past_fails(tmp_path, kit):
    edge = _rows(IN=("metal2", (-5.0, 1.0, -4.5, 1.5), (-5.0, 1.0, 10.0, 1.5)))
    assert "RECT -5.000 1.000 -4.500 1.500" in _written(kit, Drawing(kit, edge), tmp_path)
    past = _rows(IN=("metal2", (-5.005, 1.0, -4.5, 1.5), (-5.005, 1.0, 10.0, 1.5)))
    with pytest.raises(lef.LefError, match="the pin of IN on metal2 .* reaches outside the boundary"):
        _written(kit, Drawing(kit, past), tmp_path, "past.gds")


def test_a_pins_own_wire_past_the_boundary_joins_its_pin(tmp_path, kit):
    stub = _rows(IN=("metal2", (-5.0, 1.0, -4.5, 1.5), (-5.25, 1.0, 10.0, 1.5)))
    read = Read(kit, _written(kit, Drawing(kit, stub), tmp_path))
    layer = kit.lef_layers["metal2"]
    assert read.pins["IN"] == {layer: [_box(kit, -5.25, 1.0, -4.5, 1.5)]}
    assert not db.Region(read.obstructions[layer]).overlapping(read.pin_region(layer)).count()


def test_a_loose_wire_past_the_boundary_is_obstructed(tmp_path, kit):
    drawing = Drawing(kit)
    drawing.part.box("metal3", drawing.box(30.0, 10.0, 35.005, 11.0))
    read = Read(kit, _written(kit, drawing, tmp_path))
    assert _box(kit, 35.0, 10.0, 35.005, 11.0) in read.obstructions[kit.lef_layers["metal3"]]


def test_metal_past_the_boundary_is_named_on_the_command_line(tmp_path, capsys, kit):
    stub = _rows(IN=("metal2", (-5.0, 1.0, -4.5, 1.5), (-5.25, 1.0, 10.0, 1.5)))
    path = Drawing(kit, stub).write(tmp_path / "sampler.gds")
    assert lef.main(["--kit", kit.name, "--gds", str(path), "--out", str(tmp_path / "sampler.lef")]) == 0
    err = capsys.readouterr().err
    assert "metal2 reaches past the boundary at (-5.250, 1.000)-(-5.000, 1.500) um" in err
    assert "the PIN of IN takes it in" in err


def test_wire_past_the_boundary_joining_two_pins_fails(tmp_path, kit):
    drawing = Drawing(kit)
    drawing.part.box("metal2", drawing.box(-5.25, 1.0, -5.0, 7.5))
    with pytest.raises(lef.LefError, match="joins the pins of IN, TRACK"):
        _written(kit, drawing, tmp_path)


# ----------------------------------------------------------------------
# Rectangles
# ----------------------------------------------------------------------

def test_rectangles_of_a_frame_tile_it_exactly():
    region = db.Region(db.Box(0, 0, 100, 80)) - db.Region(db.Box(20, 30, 60, 50))
    boxes = lef.rectangles(region)
    assert len(boxes) == 4
    assert (db.Region(boxes).merged() ^ region).is_empty()
    assert sum(box.area() for box in boxes) == region.area()


def test_rectangles_refuse_a_slanted_edge():
    triangle = db.Region(db.Polygon([db.Point(0, 0), db.Point(100, 0), db.Point(0, 100)]))
    with pytest.raises(lef.LefError, match="slanted edge"):
        lef.rectangles(triangle)


# ----------------------------------------------------------------------
# Layouts that fail
# ----------------------------------------------------------------------

def test_missing_gds_fails(tmp_path, kit):
    with pytest.raises(lef.LefError, match="no such layout file"):
        lef.abstract(kit, tmp_path / "absent.gds")


def test_garbled_gds_fails(kit):
    with pytest.raises(lef.LefError, match="not a readable layout"):
        lef.abstract(kit, GARBLED)


def test_two_top_cells_fail(tmp_path, kit):
    drawing = Drawing(kit)
    drawing.layout.create_cell("spare")
    with pytest.raises(lef.LefError, match="2 top cells"):
        _written(kit, drawing, tmp_path)


def test_empty_layout_fails(tmp_path, kit):
    empty = db.Layout()
    empty.dbu = kit.dbu_um
    empty.write(str(tmp_path / "empty.gds"))
    with pytest.raises(lef.LefError, match="0 top cells"):
        lef.abstract(kit, tmp_path / "empty.gds")


def test_missing_boundary_fails(tmp_path, kit):
    drawing = Drawing(kit)
    drawing.cell.shapes(drawing.index(kit.layer("boundary"))).clear()
    with pytest.raises(lef.LefError, match="no boundary"):
        _written(kit, drawing, tmp_path)


@pytest.mark.parametrize("extra", [(36.0, 0.0, 40.0, 4.0), (35.0, 0.0, 40.0, 4.0)],
                         ids=["apart", "touching"])
def test_boundary_of_more_than_one_box_fails(tmp_path, kit, extra):
    drawing = Drawing(kit)
    drawing.part.box("boundary", drawing.box(*extra))
    with pytest.raises(lef.LefError, match="is not one box"):
        _written(kit, drawing, tmp_path)


def test_other_database_unit_fails(tmp_path, kit):
    drawing = Drawing(kit)
    drawing.layout.dbu = kit.dbu_um / 2
    with pytest.raises(lef.LefError, match="database unit"):
        _written(kit, drawing, tmp_path)


# ----------------------------------------------------------------------
# Pins that fail
# ----------------------------------------------------------------------

def test_port_without_text_fails(tmp_path, kit):
    rows = {port: row for port, row in ROWS.items() if port != "SUB"}
    with pytest.raises(lef.LefError, match="no pin text for SUB"):
        _written(kit, Drawing(kit, rows), tmp_path)


def test_text_without_pin_shape_fails(tmp_path, kit):
    rows = {port: row for port, row in ROWS.items() if port != "HOLD"}
    drawing = Drawing(kit, rows)
    drawing.part.box("metal2", drawing.box(15.0, 4.0, 25.0, 4.5))
    drawing.text("HOLD", kit.pins["metal2"], 20.25, 4.25)
    with pytest.raises(lef.LefError, match="the text of port HOLD on metal2 .* lies on no pin shape"):
        _written(kit, drawing, tmp_path)


def test_text_naming_no_port_fails(tmp_path, kit):
    drawing = Drawing(kit)
    drawing.text("OUT", kit.pins["metal2"], 20.25, 4.25)
    with pytest.raises(lef.LefError, match="the pin text 'OUT' on metal2 .* names no port"):
        _written(kit, drawing, tmp_path)


def test_pin_shape_without_text_fails(tmp_path, kit):
    drawing = Drawing(kit)
    drawing.part.box("metal2", drawing.box(15.0, 10.0, 16.0, 11.0))
    drawing.cell.shapes(drawing.index(kit.pins["metal2"])).insert(drawing.box(15.0, 10.0, 15.5, 10.5))
    with pytest.raises(lef.LefError, match="carries no port text"):
        _written(kit, drawing, tmp_path)


def test_pin_shape_with_two_ports_fails(tmp_path, kit):
    drawing = Drawing(kit)
    drawing.text("VSS", kit.pins["metal2"], 20.25, 4.25)
    with pytest.raises(lef.LefError, match="carries the texts of HOLD, VSS"):
        _written(kit, drawing, tmp_path)


def test_pin_off_its_drawn_metal_fails(tmp_path, kit):
    rows = _rows(HOLD=("metal2", (20.0, 4.0, 20.5, 4.5), (15.0, 4.0, 20.25, 4.5)))
    with pytest.raises(lef.LefError, match="the pin of HOLD on metal2 .* is not all on drawn metal2"):
        _written(kit, Drawing(kit, rows), tmp_path)


def test_pin_on_a_layer_without_lef_name_fails(tmp_path, kit):
    trimmed = copy.copy(kit)
    trimmed.lef_layers = {metal: name for metal, name in kit.lef_layers.items() if metal != "metal2"}
    path = Drawing(kit).write(tmp_path / "sampler.gds")
    with pytest.raises(lef.LefError, match="pin shapes on metal2 .* no LEF layer name"):
        lef.abstract(trimmed, path)


def test_port_without_direction_fails(tmp_path, monkeypatch, kit):
    monkeypatch.delitem(lef.PORTS, "SUB")
    with pytest.raises(lef.LefError, match="no direction and use for port SUB"):
        _written(kit, Drawing(kit), tmp_path)


def test_every_pin_layer_has_a_lef_name(kit):
    assert set(kit.pins) <= set(kit.lef_layers)
    assert all(kit.has_layer(metal) for metal in kit.lef_layers)


# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------

def test_command_fails_on_unknown_kit(tmp_path, capsys, kit):
    path = Drawing(kit).write(tmp_path / "sampler.gds")
    out = tmp_path / "sampler.lef"
    assert lef.main(["--kit", "nokit", "--gds", str(path), "--out", str(out)]) == 1
    assert "unknown kit 'nokit'" in capsys.readouterr().err
    assert not out.exists()


def test_command_fails_on_missing_gds(tmp_path, capsys, kit):
    out = tmp_path / "sampler.lef"
    assert lef.main(["--kit", kit.name, "--gds", str(tmp_path / "absent.gds"), "--out", str(out)]) == 1
    assert "lef: FAIL:" in capsys.readouterr().err
    assert not out.exists()


def test_module_exit_codes(tmp_path, kit):
    good = Drawing(kit).write(tmp_path / "sampler.gds")

    def run(path):
        command = [sys.executable, "-m", "huetap.views.lef", "--kit", kit.name, "--gds", str(path),
                   "--out", str(tmp_path / "sampler.lef")]
        return subprocess.run(command, cwd=REPOSITORY, capture_output=True, text=True)

    passed, failed = run(good), run(tmp_path / "absent.gds")
    assert passed.returncode == 0, passed.stderr
    assert failed.returncode == 1
    assert "lef: FAIL:" in failed.stderr and "no such layout file" in failed.stderr


# ----------------------------------------------------------------------
# Committed views
# ----------------------------------------------------------------------

# The layout is built afresh from the design record, as make writes it,
# so a stale build folder cannot hide a change.
def test_committed_lef_matches_the_built_layout(tmp_path, kit):
    record = json.loads(json.dumps(sizing.size(kit, sizing.load_constants(kit))))
    built, _ = layout.build(kit, record, "sampler")
    path = tmp_path / "sampler.gds"
    built.write(str(path))
    committed = REPOSITORY / "views" / kit.name / "sampler.lef"
    assert lef.text(kit, lef.abstract(kit, path)) == committed.read_text()
