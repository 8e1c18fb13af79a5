# ----------------------------------------------------------------------
# test_capacitors.py    Tests of the MIM array and the hold capacitor
# ----------------------------------------------------------------------

import copy

import klayout.db as db
import pytest

from huetap import kits, layout, sizing
from huetap.primitives import mim_array


@pytest.fixture(scope="module")
def kit():
    return kits.load("sky130")


@pytest.fixture(scope="module")
def record(kit):
    return sizing.size(kit, sizing.load_constants(kit))


@pytest.fixture(scope="module")
def cell(kit, record):
    drawn, part = layout.build(kit, record, "cap_array")
    return drawn, part.cell


def _fresh(kit):
    drawn = db.Layout()
    drawn.dbu = kit.dbu_um
    return drawn


def _region(kit, drawn, top, name):
    return db.Region(top.begin_shapes_rec(drawn.layer(*kit.layer(name)))).merged()


def _label(kit, drawn, top, layer, text):
    shapes = top.shapes(drawn.layer(*kit.labels[layer]))
    found = [shape.text for shape in shapes.each() if shape.is_text() and shape.text.string == text]
    assert len(found) == 1, f"{text} is labelled {len(found)} times on {layer}"
    return found[0].trans.disp


def _units(kit, drawn, top):
    """Active and dummy MIM boxes, split by the metal that carries TOP."""
    mim    = _region(kit, drawn, top, "mim")
    metal4 = _region(kit, drawn, top, "metal4")
    at = _label(kit, drawn, top, "metal4", "TOP")
    probe = db.Region(db.Box(at.x - 1, at.y - 1, at.x + 1, at.y + 1))
    top_net = metal4.interacting(probe)
    active = [polygon.bbox() for polygon in mim.interacting(top_net).each()]
    dummy  = [polygon.bbox() for polygon in mim.not_interacting(top_net).each()]
    return active, dummy, top_net, metal4


def _hand_ff(kit, boxes, passive):
    table = kit.mim
    total = 0.0
    for box in boxes:
        width  = box.width() * kit.dbu_um + table["side_offset_um"]
        length = box.height() * kit.dbu_um + table["side_offset_um"]
        total += table["area_ff_um2"][passive] * width * length
        total += table["perimeter_ff_um"][passive] * 2 * (width + length)
    return total


# ----------------------------------------------------------------------
# Hold capacitor cell
# ----------------------------------------------------------------------

def test_active_units_match_record(kit, record, cell):
    drawn, top = cell
    hold = record["switch"]["hold"]
    active, _, _, _ = _units(kit, drawn, top)
    side = kit.dbu(hold["unit_um"])
    assert len(active) == hold["units"]
    assert all(box.width() == side and box.height() == side for box in active)
    area_um2 = sum(box.area() for box in active) * kit.dbu_um ** 2
    assert area_um2 == pytest.approx(hold["units"] * hold["unit_um"] ** 2, rel=1e-9)


def test_dummy_ring_surrounds_block(kit, record, cell):
    drawn, top = cell
    units = record["switch"]["hold"]["units"]
    side = round(units ** 0.5)
    active, dummy, _, _ = _units(kit, drawn, top)
    block = db.Box()
    for box in active:
        block += box
    assert len(dummy) == 4 * side + 4
    assert not any(box.overlaps(block) for box in dummy)
    ring = db.Box()
    for box in dummy:
        ring += box
    assert ring.left < block.left and ring.right > block.right
    assert ring.bottom < block.bottom and ring.top > block.top


def test_dummies_sit_on_bottom_plate(kit, cell):
    drawn, top = cell
    _, dummy, top_net, metal4 = _units(kit, drawn, top)
    mim  = _region(kit, drawn, top, "mim")
    ties = _region(kit, drawn, top, "via3") - mim
    plate = _region(kit, drawn, top, "metal3")
    assert (ties - plate).is_empty()
    for box in dummy:
        tops = metal4.interacting(db.Region(box))
        assert not tops.interacting(ties).is_empty(), f"dummy at {box} is not tied down"
    assert top_net.interacting(ties).is_empty(), "TOP is tied to the bottom plate"


def test_hand_capacitance_equals_record(kit, record, cell):
    drawn, top = cell
    active, _, _, _ = _units(kit, drawn, top)
    drawn_ff = _hand_ff(kit, active, kit.passives["tt"])
    assert drawn_ff == pytest.approx(record["switch"]["hold"]["ff"]["tt"], rel=1e-9)
    assert drawn_ff == pytest.approx(sizing.mim_ff(kit, record["switch"]["hold"]["units"]), rel=1e-9)


def test_ports_labelled_at_edge(kit, cell):
    drawn, top = cell
    edge = _region(kit, drawn, top, "boundary").bbox()
    at_top = _label(kit, drawn, top, "metal4", "TOP")
    at_vss = _label(kit, drawn, top, "metal3", "VSS")
    reach = kit.dbu_up(0.5)
    assert edge.top - at_top.y <= reach
    assert at_vss.x - edge.left <= reach
    assert edge.contains(at_top) and edge.contains(at_vss)


def test_block_refuses_units_that_are_not_square(kit, record):
    uneven = copy.deepcopy(record)
    uneven["switch"]["hold"]["units"] = 3
    with pytest.raises(ValueError, match="not a square block"):
        layout.build(kit, uneven, "cap_array")


# ----------------------------------------------------------------------
# Array without dummies
# ----------------------------------------------------------------------

def test_array_without_ring_has_no_dummies(kit):
    drawn = _fresh(kit)
    part = mim_array(kit, drawn, 5.62, 3, 4, name="cap_cb")
    part.label("TOP", "metal4", part.ports["TOP"].box)
    active, dummy, _, _ = _units(kit, drawn, part.cell)
    assert len(active) == 12
    assert dummy == []
    assert part.ports["TOP"].box.top == part.outline.top
    assert part.ports["BOTTOM"].layer == "metal3"


# ----------------------------------------------------------------------
# Arguments and kit table
# ----------------------------------------------------------------------

def test_unit_at_mim_width_is_drawn(kit):
    part = mim_array(kit, _fresh(kit), kit.rule("mim.width"), 1, 1, dummy_ring=True)
    assert len(list(part.region("mim").each())) == 9


def test_unit_just_under_mim_width_is_refused(kit):
    with pytest.raises(ValueError, match="under the"):
        mim_array(kit, _fresh(kit), kit.rule("mim.width") - kit.grid_um, 1, 1)


def test_unit_off_grid_is_refused(kit):
    with pytest.raises(ValueError, match="off the"):
        mim_array(kit, _fresh(kit), 5.622, 1, 1)


@pytest.mark.parametrize("rows, columns", [(0, 2), (2, 0), (-1, 2), (1.5, 2), ("2", 2), (None, 2)])
def test_bad_counts_are_refused(kit, rows, columns):
    with pytest.raises(ValueError, match="at least one unit"):
        mim_array(kit, _fresh(kit), 5.62, rows, columns)


def test_one_unit_is_drawn(kit):
    part = mim_array(kit, _fresh(kit), 5.62, 1, 1)
    assert len(list(part.region("mim").each())) == 1


@pytest.mark.parametrize("rule", ["mim.width", "mim.plate_space", "via3.mim_space"])
def test_missing_mim_rule_is_named(kit, rule):
    broken = copy.copy(kit)
    broken.rules = {name: value for name, value in kit.rules.items() if name != rule}
    with pytest.raises(kits.KitError, match=f"no rule '{rule}'"):
        mim_array(broken, _fresh(kit), 5.62, 2, 2, dummy_ring=True)


def test_kit_without_mim_cut_is_refused(kit):
    broken = copy.copy(kit)
    broken.rules = {name: value for name, value in kit.rules.items() if not name.endswith(".mim_enclosure")}
    with pytest.raises(kits.KitError, match="no routing cut with a MIM enclosure rule"):
        mim_array(broken, _fresh(kit), 5.62, 2, 2)
