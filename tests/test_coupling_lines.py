# ----------------------------------------------------------------------
# test_coupling_lines.py    Line pairs and extraction of the coupling tool
# ----------------------------------------------------------------------

import os
import pathlib
import shutil

import klayout.db as db
import pytest
from toolbox import load_tool

from huetap import kits
from huetap.primitives.mosfet import mosfet

tool = load_tool("coupling_lines")

KITS = ("sky130", "sg13g2")


@pytest.fixture(scope="module", params=KITS)
def kit(request):
    return kits.load(request.param)


# ----------------------------------------------------------------------
# Line pairs
# ----------------------------------------------------------------------

def test_sky130_pairs_are_the_drawn_strips_and_the_route(sky130):
    assert tool.pairs(sky130) == [
        ("strap_li",     "li",     0.17, 0.265),
        ("strap_metal1", "metal1", 0.26, 0.175),
        ("route",        "metal1", 0.23, 1.50),
    ]


def test_sg13g2_straps_are_metal1_alone(sg13g2):
    assert tool.pairs(sg13g2) == [
        ("strap_metal1", "metal1", 0.21, 0.30),
        ("route",        "metal1", 0.21, 1.50),
    ]


def _drawn_strips(kit, layer):
    """Width and space of a two-finger switch device's strips on a layer, in um."""
    layout = db.Layout()
    layout.dbu = kit.dbu_um
    switch = kit.design["switch"]
    part = mosfet(kit, layout, "nmos", switch["w_um"], switch["l_um"], 2)
    inside = part.diffusion.enlarged(db.Vector(1000, -1))
    boxes = sorted((polygon.bbox() for polygon in (part.region(layer).merged() & db.Region(inside)).each()),
                   key=lambda box: box.left)
    assert len(boxes) == 3
    widths = {box.width() for box in boxes}
    spaces = {right.left - left.right for left, right in zip(boxes, boxes[1:])}
    assert len(widths) == 1 and len(spaces) == 1
    return widths.pop() * kit.dbu_um, spaces.pop() * kit.dbu_um


def test_sg13g2_straps_follow_the_drawn_switch(sg13g2):
    width, space = _drawn_strips(sg13g2, "metal1")
    assert (width, space) == pytest.approx(tool.STRIPS["sg13g2"]["metal1"])


def test_sky130_straps_follow_the_drawn_switch(sky130):
    for layer in ("li", "metal1"):
        width, space = _drawn_strips(sky130, layer)
        assert (width, space) == pytest.approx(tool.STRIPS["sky130"][layer])


def test_a_kit_without_geometry_fails(sg13g2, monkeypatch):
    monkeypatch.delitem(tool.ROUTE, "sg13g2")
    with pytest.raises(tool.CouplingError, match="no strip, route or substrate entry"):
        tool.pairs(sg13g2)


def test_a_conductor_without_strips_fails(sky130, monkeypatch):
    monkeypatch.setitem(tool.STRIPS, "sky130", {"metal1": (0.23, 0.31)})
    with pytest.raises(tool.CouplingError, match="no strip geometry for 'li'"):
        tool.pairs(sky130)


@pytest.mark.parametrize("width, space, breaks", [
    (0.16, 0.18, False),
    (0.155, 0.18, True),
    (0.16, 0.175, True),
])
def test_strips_keep_the_metal1_rules(sg13g2, monkeypatch, width, space, breaks):
    monkeypatch.setitem(tool.STRIPS, "sg13g2", {"metal1": (width, space)})
    if breaks:
        with pytest.raises(tool.CouplingError, match="break the metal1 width or space rule"):
            tool.pairs(sg13g2)
    else:
        assert tool.pairs(sg13g2)[0][2:] == (width, space)


# ----------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------

def test_lines_sit_on_the_kit_layers_with_their_labels(kit, tmp_path):
    tool.draw(kit, tmp_path / "lines.gds")
    layout = db.Layout()
    layout.read(str(tmp_path / "lines.gds"))
    cell = layout.top_cell()
    for name, layer, width_um, space_um in tool.pairs(kit):
        shapes = db.Region(cell.shapes(layout.find_layer(*kit.layer(layer))))
        texts = {shape.text.string: shape.text.trans.disp
                 for shape in cell.shapes(layout.find_layer(*kit.labels[layer])).each() if shape.is_text()}
        lines = []
        for side in ("a", "b"):
            point = db.Point(texts[f"{name}_{side}"].x, texts[f"{name}_{side}"].y)
            touched = [polygon.bbox() for polygon in shapes.each() if polygon.bbox().contains(point)]
            assert len(touched) == 1
            lines.append(touched[0])
        first, second = lines
        assert first.width() * kit.dbu_um == pytest.approx(width_um)
        assert second.width() * kit.dbu_um == pytest.approx(width_um)
        assert (second.left - first.right) * kit.dbu_um == pytest.approx(space_um)
        assert first.height() * kit.dbu_um == pytest.approx(tool.LENGTH_UM)


def test_sg13g2_labels_go_on_the_metal1_text_layer(sg13g2):
    assert sg13g2.labels["metal1"] == (8, 25)


# ----------------------------------------------------------------------
# Magic startup file
# ----------------------------------------------------------------------

def test_the_given_startup_file_comes_first(kit, tmp_path):
    given = tmp_path / "chosen.magicrc"
    given.write_text("")
    assert tool.magicrc(kit, str(given)) == given


def test_a_kit_without_extraction_takes_the_default(sg13g2, monkeypatch):
    monkeypatch.setattr(sg13g2, "extraction", None)
    expected = pathlib.Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc")
    assert tool.magicrc(sg13g2) == expected


def test_the_kit_table_comes_before_the_default(sky130, monkeypatch, tmp_path):
    table = tmp_path / "table.magicrc"
    table.write_text("")
    monkeypatch.setattr(sky130, "extraction", {"magicrc": str(table)})
    assert tool.magicrc(sky130) == table


def test_a_missing_startup_file_fails(kit, tmp_path):
    with pytest.raises(tool.CouplingError, match="does not exist"):
        tool.magicrc(kit, str(tmp_path / "absent.magicrc"))


def test_no_startup_file_at_all_fails(sg13g2, monkeypatch):
    monkeypatch.setattr(sg13g2, "extraction", None)
    monkeypatch.delitem(tool.MAGICRC, "sg13g2")
    with pytest.raises(tool.CouplingError, match="names no Magic startup file"):
        tool.magicrc(sg13g2)


# ----------------------------------------------------------------------
# Extracted netlist
# ----------------------------------------------------------------------

NETLIST = {
    "sky130": """* SPICE3 file created from lines.ext - technology: sky130A

C0 strap_metal1_b route_a 0.10057f
C3 strap_metal1_b strap_li_b 0
C4 strap_li_b strap_li_a 0.72857f
C5 route_b route_a 0.30171f
C6 strap_metal1_b strap_metal1_a 0.94286f
C8 route_a VSUBS 0.66598f
""",
    "sg13g2": """* SPICE3 file created from lines.ext - technology: ihp-sg13g2

C0 strap_metal1_b strap_metal1_a 1.37928f
C2 route_a route_b 0.23781f
C4 route_a sub 0.74069f
""",
}


def _netlist(tmp_path, text):
    path = tmp_path / "lines.spice"
    path.write_text(text)
    return path


def test_figures_per_um_from_a_netlist(kit, tmp_path):
    figures = tool.per_um(kit, tool.read_netlist(_netlist(tmp_path, NETLIST[kit.name])))
    expected = {
        "sky130": {"strap_li_af_um": 60.714, "strap_metal1_af_um": 78.572,
                   "route_af_um": 25.143, "substrate_af_um": 55.498},
        "sg13g2": {"strap_metal1_af_um": 114.94, "route_af_um": 19.818, "substrate_af_um": 61.724},
    }[kit.name]
    assert figures == pytest.approx(expected, rel=1e-4)


def test_capacitors_between_one_pair_add_up(tmp_path):
    found = tool.read_netlist(_netlist(tmp_path, "C0 a b 1.5f\nC1 b a 0.25f\n"))
    assert found == {frozenset(("a", "b")): pytest.approx(1750.0)}


def test_a_missing_pair_fails(sg13g2, tmp_path):
    text = NETLIST["sg13g2"].replace("C2 route_a route_b 0.23781f\n", "")
    with pytest.raises(tool.CouplingError, match="no coupling between route_a and route_b"):
        tool.per_um(sg13g2, tool.read_netlist(_netlist(tmp_path, text)))


def test_the_other_kit_substrate_name_is_not_taken(sg13g2, tmp_path):
    text = NETLIST["sg13g2"].replace("route_a sub ", "route_a VSUBS ")
    with pytest.raises(tool.CouplingError, match=r"route_a to the substrate \(sub\)"):
        tool.per_um(sg13g2, tool.read_netlist(_netlist(tmp_path, text)))


def test_a_floating_capacitor_is_read(tmp_path):
    found = tool.read_netlist(_netlist(tmp_path, "C0 a sub 2.06022f **FLOATING\n"))
    assert found == {frozenset(("a", "sub")): pytest.approx(2060.22)}


@pytest.mark.parametrize("line, message", [
    ("C9 route_a", "line 3 is not a capacitor"),
    ("C9 route_a route_b 1.2.3f", "line 3 has no value"),
    ("C9 route_a route_b 1.2f **SHORTED", "line 3 is not a capacitor"),
])
def test_a_garbled_capacitor_fails(tmp_path, line, message):
    with pytest.raises(tool.CouplingError, match=message):
        tool.read_netlist(_netlist(tmp_path, f"* title\n\n{line}\n"))


def test_an_absent_netlist_fails(tmp_path):
    with pytest.raises(tool.CouplingError, match="no extracted netlist"):
        tool.read_netlist(tmp_path / "absent.spice")


# ----------------------------------------------------------------------
# Magic extraction against the sidewall formula
# ----------------------------------------------------------------------

# Sidewall coupling per um is value / (space + offset) with the default
# extraction style's defaultsidewall figures of each kit's Magic tech
# file. Magic takes the SG13G2 metal1 offset of -0.057 um as -0.05 um,
# which the SG13G2 row carries. Substrate capacitance per um lies between
# the area term plus one edge's fringe and the unshielded line's area,
# both edges and both ends.
SIDEWALL = {
    "sky130": {"li": (25.5, 0.14), "metal1": (44.0, 0.25)},
    "sg13g2": {"metal1": (28.735, -0.05)},
}
SUBSTRATE = {
    "sky130": (25.78, 40.57),
    "sg13g2": (35.015, 39.585),
}


@pytest.fixture(scope="module")
def extracted(kit, tmp_path_factory):
    assert shutil.which("magic"), "magic is not on PATH; the extraction cases cannot run"
    folder = tmp_path_factory.mktemp(f"lines_{kit.name}")
    return tool.per_um(kit, tool.extract(kit, folder))


def test_pairs_follow_the_sidewall_formula(kit, extracted):
    for name, layer, _, space_um in tool.pairs(kit):
        value, offset = SIDEWALL[kit.name][layer]
        assert extracted[f"{name}_af_um"] == pytest.approx(value / (space_um + offset), rel=0.005)


def test_substrate_lies_between_its_bounds(kit, extracted):
    area, fringe = SUBSTRATE[kit.name]
    width = tool.ROUTE[kit.name][0]
    least = width * area + fringe
    most = width * area + 2 * fringe + 2 * width * fringe / tool.LENGTH_UM
    assert least < extracted["substrate_af_um"] < most


def test_extraction_gives_the_kit_table(kit, extracted):
    straps = sum(value for name, value in extracted.items() if name.startswith("strap_"))
    assert round(straps, 1) == kit.coupling["strap_af_um"]
    assert round(extracted["route_af_um"], 1) == kit.coupling["route_af_um"]
    assert round(extracted["substrate_af_um"], 1) == kit.coupling["substrate_af_um"]
