# ----------------------------------------------------------------------
# test_switch_layout.py    Wells, pocket and layers of the switch cell
# ----------------------------------------------------------------------

import klayout.db as db
import pytest

from huetap import kits, sizing
from huetap.blocks.switch import switch
from huetap.netlist import SWITCH_PORTS, switch_devices

SKY130 = kits.load("sky130")
NETS = {name: (drain, gate, source, bulk)
        for name, _, _, drain, gate, source, bulk, _ in
        switch_devices(sizing.size(SKY130, sizing.load_constants(SKY130))["switch"])}


@pytest.fixture(scope="module")
def kit():
    return kits.load("sky130")


@pytest.fixture(scope="module")
def drawn(kit):
    record = sizing.size(kit, sizing.load_constants(kit))
    layout = db.Layout()
    layout.dbu = kit.dbu_um
    part = switch(kit, record, layout)
    return layout, part.cell.cell_index()


@pytest.fixture
def broken(drawn):
    layout, index = drawn
    duplicate = layout.dup()
    return duplicate, duplicate.cell(index)


# ----------------------------------------------------------------------
# Drawn layers
# ----------------------------------------------------------------------

def _region(kit, layout, cell, name):
    index = layout.find_layer(*kit.layer(name))
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def _add(kit, layout, cell, name, box):
    cell.shapes(layout.layer(*kit.layer(name))).insert(box)


def _connectivity(kit, layout, cell):
    """Nets of the drawn conductors, named by the metal2 labels."""
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    layers = {}
    for name in ("diffusion", "tap", "poly", "contact", "li", "mcon", "metal1", "via1", "metal2"):
        layers[name] = l2n.make_layer(layout.layer(*kit.layer(name)), name)
    labels = l2n.make_text_layer(layout.layer(*kit.labels["metal2"]), "labels")
    layers["sd"] = layers["diffusion"] - layers["poly"]
    l2n.register(layers["sd"], "sd")
    for name in ("sd", "tap", "poly", "li", "metal1", "metal2"):
        l2n.connect(layers[name])
    for lower, cut, upper in (("sd", "contact", "li"), ("tap", "contact", "li"), ("poly", "contact", "li"),
                              ("li", "mcon", "metal1"), ("metal1", "via1", "metal2")):
        l2n.connect(layers[lower], layers[cut])
        l2n.connect(layers[cut], layers[upper])
    l2n.connect(layers["metal2"], labels)
    l2n.extract_netlist()
    return l2n, layers


def _pieces(region):
    """Rectangles of a Manhattan region, each holding its own centre."""
    return list(region.decompose_trapezoids_to_region().each())


def _devices(layout, cell):
    """Placed devices by name, as the generator names their cells."""
    return {instance.cell.name: instance for instance in cell.each_inst() if instance.cell.name in NETS}


# ----------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------

def _pocket_faults(kit, layout, cell):
    """Faults of NMOS placement: the deep well and the p-well of each bulk net."""
    deep  = _region(kit, layout, cell, "deep_well")
    nwell = _region(kit, layout, cell, "nwell")
    if deep.is_empty():
        return ["no deep well"]
    pwells = (deep - nwell).merged()
    ptaps  = _region(kit, layout, cell, "tap") & _region(kit, layout, cell, "pplus")
    l2n, layers = _connectivity(kit, layout, cell)

    def net_at(layer, region):
        return {l2n.probe_net(layers[layer], piece.bbox().center()).cluster_id for piece in _pieces(region)}

    # each device's source and drain nets, and its gates
    poly = _region(kit, layout, cell, "poly")
    found = {}
    for name, instance in _devices(layout, cell).items():
        child = instance.cell
        diffusion = db.Region(child.begin_shapes_rec(layout.layer(*kit.layer("diffusion"))))
        diffusion.transform(instance.trans)
        gates = diffusion.merged() & poly
        found[name] = {"gates": gates, "sd": net_at("sd", diffusion.merged() - poly)}

    # a net of the schematic is the drawn net on its label, or the one
    # shared by the sources and drains of every device that has it there
    drawn = {}
    for net in set(nets[3] for nets in NETS.values()):
        if net in SWITCH_PORTS:
            drawn[net] = {n.cluster_id for n in l2n.netlist().top_circuit().each_net() if n.name == net}
        else:
            sharing = [found[name]["sd"] for name, nets in NETS.items() if net in (nets[0], nets[2])]
            drawn[net] = set.intersection(*sharing) if sharing else set()

    faults = []
    nplus = _region(kit, layout, cell, "nplus")
    nmos_gates = poly & _region(kit, layout, cell, "diffusion") & nplus
    named = db.Region()
    for name, nets in NETS.items():
        if name not in found:
            faults.append(f"{name} is not drawn")
            continue
        gates = found[name]["gates"]
        if (gates & nplus).is_empty():
            continue
        named += gates
        bulk = nets[3]
        if not gates.not_inside(deep).is_empty():
            faults.append(f"{name} lies outside the deep well")
            continue
        wells = pwells.interacting(gates)
        if wells.count() != 1 or not gates.not_inside(wells).is_empty():
            faults.append(f"{name} does not lie in one p-well")
            continue
        taps = net_at("tap", ptaps & wells)
        if not taps:
            faults.append(f"{name}: its p-well has no P+ tap")
        elif len(drawn[bulk]) != 1 or taps != drawn[bulk]:
            faults.append(f"{name}: its p-well is tied to another net than {bulk}")
    if not (nmos_gates - named).is_empty():
        faults.append("an NMOS gate belongs to no named device")
    return faults


def _ct_well_faults(kit, layout, cell):
    """Faults of the CT well: inside or too near the pocket's n-well ring."""
    deep  = _region(kit, layout, cell, "deep_well")
    nwell = _region(kit, layout, cell, "nwell")
    ntaps = _region(kit, layout, cell, "tap") & _region(kit, layout, cell, "nplus")
    l2n, layers = _connectivity(kit, layout, cell)
    ct_taps = db.Region()
    for piece in _pieces(ntaps):
        if l2n.probe_net(layers["tap"], piece.bbox().center()).name == "CT":
            ct_taps.insert(piece)
    if ct_taps.is_empty():
        return ["no N+ tap on CT"]

    wells = nwell.interacting(ct_taps)
    ring  = nwell.interacting(deep)
    faults = []
    if not wells.interacting(deep).is_empty():
        faults.append("the CT well touches the deep well")
    space = kit.dbu_up(kit.rule("nwell.space"))
    if not ring.separation_check(wells - ring, space).is_empty() or not (wells & ring).is_empty():
        faults.append("the CT well is nearer the pocket's n-well ring than the n-well spacing")
    return faults


def _layer_faults(kit, layout, cell):
    """Layers above metal2 in use, and layers the kit does not know."""
    metals = [metal for metal, _ in kit.metals]
    upper  = kit.metals[metals.index("metal2") + 1:]
    above  = {name for pair in upper for name in pair} | {"mim"}
    allowed = {kit.layer(name) for name in kit.layers if kit.has_layer(name) and name not in above}
    for table in (kit.labels, kit.pins):
        allowed |= {spec for name, spec in table.items() if name not in above}
    faults = []
    for index in layout.layer_indexes():
        if cell.begin_shapes_rec(index).at_end():
            continue
        info = layout.get_info(index)
        if (info.layer, info.datatype) not in allowed:
            faults.append(f"layer {info.layer}/{info.datatype} is in use")
    return faults


# ----------------------------------------------------------------------
# The drawn cell
# ----------------------------------------------------------------------

def test_every_nmos_sits_in_the_pwell_of_its_bulk(kit, drawn):
    layout, index = drawn
    assert _pocket_faults(kit, layout, layout.cell(index)) == []


def test_ct_well_keeps_the_well_spacing_from_the_pocket(kit, drawn):
    layout, index = drawn
    assert _ct_well_faults(kit, layout, layout.cell(index)) == []


def test_no_layer_above_metal2(kit, drawn):
    layout, index = drawn
    assert _layer_faults(kit, layout, layout.cell(index)) == []


# ----------------------------------------------------------------------
# Broken copies, which the checks must catch
# ----------------------------------------------------------------------

def _strip_between(kit, layout, cell, left, right):
    """The n-well strip between the taps of two p-wells."""
    deep = _region(kit, layout, cell, "deep_well")
    nwell = _region(kit, layout, cell, "nwell") & deep
    boxes = {instance.cell.name: instance.bbox() for instance in cell.each_inst()}
    gap = db.Box(boxes[f"{left}_tie"].right, deep.bbox().bottom, boxes[f"{right}_tie"].left, deep.bbox().top)
    return nwell & db.Region(gap)


def _delete(cell, name):
    for instance in list(cell.each_inst()):
        if instance.cell.name == name:
            instance.delete()


def test_a_missing_pwell_tap_is_caught(kit, broken):
    layout, cell = broken
    _delete(cell, "Z_tie")
    faults = _pocket_faults(kit, layout, cell)
    assert "MGC: its p-well has no P+ tap" in faults
    assert "MLIM: its p-well has no P+ tap" in faults


def test_joined_pwells_are_caught(kit, broken):
    layout, cell = broken
    strip = _strip_between(kit, layout, cell, "BOT", "VSS")
    assert not strip.is_empty()

    # the n-well lives in several cells, so draw it anew in the top cell
    index = layout.layer(*kit.layer("nwell"))
    kept = _region(kit, layout, cell, "nwell") - strip
    layout.clear_layer(index)
    cell.shapes(index).insert(kept)
    faults = _pocket_faults(kit, layout, cell)
    assert "MBIN: its p-well is tied to another net than BOT" in faults
    assert "MS1: its p-well is tied to another net than VSS" in faults


def test_an_nmos_outside_the_deep_well_is_caught(kit, broken):
    layout, cell = broken
    index = layout.layer(*kit.layer("deep_well"))
    deep = _region(kit, layout, cell, "deep_well").bbox()
    moved = _devices(layout, cell)["MS1"].bbox()
    layout.clear_layer(index)
    cell.shapes(index).insert(db.Box(moved.right, deep.bottom, deep.right, deep.top))
    assert "MS1 lies outside the deep well" in _pocket_faults(kit, layout, cell)


def test_a_cell_without_deep_well_is_caught(kit, broken):
    layout, cell = broken
    layout.clear_layer(layout.layer(*kit.layer("deep_well")))
    assert _pocket_faults(kit, layout, cell) == ["no deep well"]


def _stretch_ct_well(kit, layout, cell, short_by):
    """Stretch the CT well down to the n-well spacing from the ring, less short_by."""
    deep  = _region(kit, layout, cell, "deep_well")
    nwell = _region(kit, layout, cell, "nwell")
    ring  = nwell.interacting(deep).bbox()
    well  = [polygon.bbox() for polygon in (nwell - nwell.interacting(deep)).each()]
    ct    = min(well, key=lambda box: box.left)
    bottom = ring.top + kit.dbu_up(kit.rule("nwell.space")) - short_by
    _add(kit, layout, cell, "nwell", db.Box(ct.left, bottom, ct.right, ct.bottom))


def test_ct_well_at_the_spacing_passes(kit, broken):
    layout, cell = broken
    _stretch_ct_well(kit, layout, cell, 0)
    assert _ct_well_faults(kit, layout, cell) == []


def test_ct_well_one_step_inside_the_spacing_is_caught(kit, broken):
    layout, cell = broken
    _stretch_ct_well(kit, layout, cell, kit.grid)
    assert _ct_well_faults(kit, layout, cell) == [
        "the CT well is nearer the pocket's n-well ring than the n-well spacing"]


def test_ct_well_without_its_tap_is_caught(kit, broken):
    layout, cell = broken
    _delete(cell, "CT_tie")
    assert _ct_well_faults(kit, layout, cell) == ["no N+ tap on CT"]


def test_metal3_is_caught(kit, broken):
    layout, cell = broken
    _add(kit, layout, cell, "metal3", db.Box(0, 0, 1000, 1000))
    number, datatype = kit.layer("metal3")
    assert _layer_faults(kit, layout, cell) == [f"layer {number}/{datatype} is in use"]


def test_a_layer_unknown_to_the_kit_is_caught(kit, broken):
    layout, cell = broken
    cell.shapes(layout.layer(1, 0)).insert(db.Box(0, 0, 1000, 1000))
    assert _layer_faults(kit, layout, cell) == ["layer 1/0 is in use"]


# ----------------------------------------------------------------------
# Rows and grid alignment on both kits
# ----------------------------------------------------------------------

from huetap.blocks import switch as switch_block  # noqa: E402
from huetap.primitives.route import track_pitch, track_space, via_pad  # noqa: E402


@pytest.mark.parametrize("body", ["VSS", "BOT"])
def test_series_switches_open_the_rows_of_their_body_well(body):
    driver = {name: None for levels in switch_block.DRIVER_ROWS.values() for name in sum(levels, [])}
    placed = switch_block.rows({"body": body, "driver": driver})
    for well in switch_block.POCKET:
        assert (placed[well][0] == switch_block.SWITCH_ROW) == (well == body)
    assert sum(sum(levels, []).count("MS1") for levels in placed.values()) == 1


def test_a_body_outside_the_pocket_is_refused():
    with pytest.raises(ValueError, match="switch body VDD is not a p-well"):
        switch_block.rows({"body": "VDD", "driver": {}})


@pytest.fixture(params=["sky130", "sg13g2"])
def grid(request):
    kit = kits.load(request.param)
    return kit, track_pitch(kit), via_pad(kit) // 2


def test_bar_that_stops_just_short_of_a_row_takes_it_in(grid):
    kit, pitch, half = grid
    space = track_space(kit)
    bar = db.Box(0, -half, 2 * pitch, pitch - half - space + kit.grid)
    grown = switch_block._aligned(kit, bar, pitch, half, [])
    assert grown.top == pitch + half and grown.bottom == bar.bottom


def test_bar_clear_of_a_row_by_the_space_is_kept(grid):
    kit, pitch, half = grid
    space = track_space(kit)
    bar = db.Box(0, -half, 2 * pitch, pitch - half - space)
    assert switch_block._aligned(kit, bar, pitch, half, []) == bar


def test_bar_grown_onto_a_pad_is_refused(grid):
    kit, pitch, half = grid
    space = track_space(kit)
    bar = db.Box(0, -half, 2 * pitch, pitch - half - space + kit.grid)
    pad = db.Box(0, pitch - half, 2 * half, pitch + half)
    with pytest.raises(ValueError, match="meets a pad"):
        switch_block._aligned(kit, bar, pitch, half, [pad])


def test_sg13g2_switch_is_drawn_with_its_body_on_bot():
    kit = kits.load("sg13g2")
    record = sizing.size(kit, sizing.load_constants(kit))
    assert record["switch"]["body"] == "BOT"
    layout = db.Layout()
    layout.dbu = kit.dbu_um
    part = switch(kit, record, layout)
    assert {"S", "HOLD", "TRACK", "VDD", "VSS", "CT", "BOT", "REF"} <= set(part.ports)


@pytest.mark.parametrize("clocked", [True, False])
def test_rows_hold_the_clocked_pull_up_only_where_the_stage_has_it(clocked):
    driver = {name: None for levels in switch_block.DRIVER_ROWS.values() for name in sum(levels, [])}
    if not clocked:
        del driver["MNC2"]
    placed = switch_block.rows({"body": "VSS", "driver": driver})
    names = sum((sum(levels, []) for levels in placed.values()), [])
    assert ("MNC2" in names) == clocked
    assert names.count("MNP2") == 1
