# ----------------------------------------------------------------------
# test_capacitors.py    Tests of the MIM array and the hold capacitor
# ----------------------------------------------------------------------

import copy

import klayout.db as db
import pytest

from huetap import kits, layout, sizing
from huetap.primitives import mim_array


@pytest.fixture(scope="module")
def cell(sky130, sky130_record):
    drawn, part = layout.build(sky130, sky130_record, "cap_array")
    return drawn, part.cell


def _fresh(sky130):
    drawn = db.Layout()
    drawn.dbu = sky130.dbu_um
    return drawn


def _region(sky130, drawn, top, name):
    return db.Region(top.begin_shapes_rec(drawn.layer(*sky130.layer(name)))).merged()


def _label(sky130, drawn, top, layer, text):
    shapes = top.shapes(drawn.layer(*sky130.labels[layer]))
    found = [shape.text for shape in shapes.each() if shape.is_text() and shape.text.string == text]
    assert len(found) == 1, f"{text} is labelled {len(found)} times on {layer}"
    return found[0].trans.disp


def _units(sky130, drawn, top, layer="metal4"):
    """Active and dummy MIM boxes, split by the metal that carries TOP."""
    mim    = _region(sky130, drawn, top, "mim")
    metal4 = _region(sky130, drawn, top, "metal4")
    at = _label(sky130, drawn, top, layer, "TOP")
    probe = db.Region(db.Box(at.x - 1, at.y - 1, at.x + 1, at.y + 1))
    top_net = metal4.interacting(probe)
    active = [polygon.bbox() for polygon in mim.interacting(top_net).each()]
    dummy  = [polygon.bbox() for polygon in mim.not_interacting(top_net).each()]
    return active, dummy, top_net, metal4


def _hand_ff(sky130, boxes, passive):
    table = sky130.mim
    offset = kits.side_offset_um(table, passive)
    total = 0.0
    for box in boxes:
        width  = box.width() * sky130.dbu_um + offset
        length = box.height() * sky130.dbu_um + offset
        total += table["area_ff_um2"][passive] * width * length
        total += table["perimeter_ff_um"][passive] * 2 * (width + length)
    return total


# ----------------------------------------------------------------------
# Hold capacitor cell
# ----------------------------------------------------------------------

def test_active_units_match_record(sky130, sky130_record, cell):
    drawn, top = cell
    hold = sky130_record["switch"]["hold"]
    active, _, _, _ = _units(sky130, drawn, top, "metal2")
    side = sky130.dbu(hold["unit_um"])
    assert len(active) == hold["units"]
    assert all(box.width() == side and box.height() == side for box in active)
    area_um2 = sum(box.area() for box in active) * sky130.dbu_um ** 2
    assert area_um2 == pytest.approx(hold["units"] * hold["unit_um"] ** 2, rel=1e-9)


def test_dummy_ring_surrounds_block(sky130, sky130_record, cell):
    drawn, top = cell
    units = sky130_record["switch"]["hold"]["units"]
    side = round(units ** 0.5)
    active, dummy, _, _ = _units(sky130, drawn, top, "metal2")
    block = db.Box()
    for box in active:
        block += box
    # the landing of TOP takes one place of the ring
    assert len(dummy) == 4 * side + 3
    assert not any(box.overlaps(block) for box in dummy)
    ring = db.Box()
    for box in dummy:
        ring += box
    assert ring.left < block.left and ring.right > block.right
    assert ring.bottom < block.bottom and ring.top > block.top


def test_dummies_sit_on_bottom_plate(sky130, cell):
    drawn, top = cell
    _, dummy, top_net, metal4 = _units(sky130, drawn, top, "metal2")
    mim  = _region(sky130, drawn, top, "mim")
    plate = _region(sky130, drawn, top, "metal3")
    at = _label(sky130, drawn, top, "metal2", "TOP")
    landing = plate.interacting(db.Region(db.Box(at.x - 1, at.y - 1, at.x + 1, at.y + 1)))
    ties = (_region(sky130, drawn, top, "via3") - mim).not_interacting(landing)
    assert (ties - plate).is_empty()
    for box in dummy:
        tops = metal4.interacting(db.Region(box))
        assert not tops.interacting(ties).is_empty(), f"dummy at {box} is not tied down"
    assert top_net.interacting(ties).is_empty(), "TOP is tied to the bottom plate"


def test_hand_capacitance_equals_record(sky130, sky130_record, cell):
    drawn, top = cell
    active, _, _, _ = _units(sky130, drawn, top, "metal2")
    drawn_ff = _hand_ff(sky130, active, sky130.passives["tt"])
    assert drawn_ff == pytest.approx(sky130_record["switch"]["hold"]["ff"]["tt"], rel=1e-9)
    assert drawn_ff == pytest.approx(sizing.mim_ff(sky130, sky130_record["switch"]["hold"]["units"]), rel=1e-9)


def test_vss_labelled_at_edge_and_top_on_its_landing(sky130, cell):
    drawn, top = cell
    edge = _region(sky130, drawn, top, "boundary").bbox()
    at_top = _label(sky130, drawn, top, "metal2", "TOP")
    at_vss = _label(sky130, drawn, top, "metal3", "VSS")
    reach = sky130.dbu_up(0.5)
    assert at_vss.x - edge.left <= reach
    assert edge.contains(at_top) and edge.contains(at_vss)
    plate = _region(sky130, drawn, top, "metal3")
    assert not plate.interacting(db.Region(db.Box(at_top.x - 1, at_top.y - 1, at_top.x + 1, at_top.y + 1))).is_empty()


def test_landing_pad_clears_every_unit_by_the_plate_rule(sky130, cell):
    drawn, top = cell
    at = _label(sky130, drawn, top, "metal2", "TOP")
    plate = _region(sky130, drawn, top, "metal3")
    pad = plate.interacting(db.Region(db.Box(at.x - 1, at.y - 1, at.x + 1, at.y + 1)))
    mim = _region(sky130, drawn, top, "mim")
    reach = sky130.rule_dbu("mim.unrelated_bottom_space")
    assert mim.interacting(pad.sized(reach - 1)).is_empty()
    assert not mim.interacting(pad.sized(reach + sky130.dbu_up(0.05))).is_empty()


def test_landing_pad_sits_in_a_hole_of_the_plate(sky130, cell):
    drawn, top = cell
    at = _label(sky130, drawn, top, "metal2", "TOP")
    plate = _region(sky130, drawn, top, "metal3")
    pads = plate.interacting(db.Region(db.Box(at.x - 1, at.y - 1, at.x + 1, at.y + 1)))
    assert len(list(pads.each())) == 1
    assert pads.bbox().width() < sky130.dbu(1.0)


def test_landing_without_dummy_ring_is_refused(sky130):
    with pytest.raises(ValueError, match="needs the dummy ring"):
        mim_array(sky130, _fresh(sky130), 5.62, 2, 2, landing=True)


def test_landing_beside_units_of_minimum_width_is_refused(sky130):
    # the dummies above and below come within the plate rule of the pad
    with pytest.raises(ValueError, match="landing sits within"):
        mim_array(sky130, _fresh(sky130), sky130.rule("mim.width"), 1, 1, dummy_ring=True, landing=True)


def test_landing_beside_units_of_the_hold_size_is_drawn(sky130):
    part = mim_array(sky130, _fresh(sky130), 5.62, 1, 1, dummy_ring=True, landing=True)
    assert part.ports["TOP"].layer == "metal2"
    assert len(list(part.region("mim").each())) == 8


def test_block_refuses_units_that_are_not_square(sky130, sky130_record):
    uneven = copy.deepcopy(sky130_record)
    uneven["switch"]["hold"]["units"] = 3
    with pytest.raises(ValueError, match="not a square block"):
        layout.build(sky130, uneven, "cap_array")


# ----------------------------------------------------------------------
# Array without dummies
# ----------------------------------------------------------------------

def test_array_without_ring_has_no_dummies(sky130):
    drawn = _fresh(sky130)
    part = mim_array(sky130, drawn, 5.62, 3, 4, name="cap_cb")
    part.label("TOP", "metal4", part.ports["TOP"].box)
    active, dummy, _, _ = _units(sky130, drawn, part.cell)
    assert len(active) == 12
    assert dummy == []
    assert part.ports["TOP"].box.top == part.outline.top
    assert part.ports["BOTTOM"].layer == "metal3"


# ----------------------------------------------------------------------
# Arguments and sky130 table
# ----------------------------------------------------------------------

def test_unit_at_mim_width_is_drawn(sky130):
    part = mim_array(sky130, _fresh(sky130), sky130.rule("mim.width"), 1, 1, dummy_ring=True)
    assert len(list(part.region("mim").each())) == 9


def test_unit_just_under_mim_width_is_refused(sky130):
    with pytest.raises(ValueError, match="under the"):
        mim_array(sky130, _fresh(sky130), sky130.rule("mim.width") - sky130.grid_um, 1, 1)


def test_unit_off_grid_is_refused(sky130):
    with pytest.raises(ValueError, match="off the"):
        mim_array(sky130, _fresh(sky130), 5.622, 1, 1)


@pytest.mark.parametrize("rows, columns", [(0, 2), (2, 0), (-1, 2), (1.5, 2), ("2", 2), (None, 2)])
def test_bad_counts_are_refused(sky130, rows, columns):
    with pytest.raises(ValueError, match="at least one unit"):
        mim_array(sky130, _fresh(sky130), 5.62, rows, columns)


def test_one_unit_is_drawn(sky130):
    part = mim_array(sky130, _fresh(sky130), 5.62, 1, 1)
    assert len(list(part.region("mim").each())) == 1


@pytest.mark.parametrize("rule", ["mim.width", "mim.plate_space", "via3.mim_space"])
def test_missing_mim_rule_is_named(sky130, rule):
    broken = copy.copy(sky130)
    broken.rules = {name: value for name, value in sky130.rules.items() if name != rule}
    with pytest.raises(kits.KitError, match=f"no rule '{rule}'"):
        mim_array(broken, _fresh(sky130), 5.62, 2, 2, dummy_ring=True)


def test_kit_without_mim_cut_is_refused(sky130):
    broken = copy.copy(sky130)
    broken.rules = {name: value for name, value in sky130.rules.items() if not name.endswith(".mim_enclosure")}
    with pytest.raises(kits.KitError, match="no routing cut with a MIM enclosure rule"):
        mim_array(broken, _fresh(sky130), 5.62, 2, 2)
