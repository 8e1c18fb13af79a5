# ----------------------------------------------------------------------
# test_route.py    Grid router and Manhattan wires on both kits
# ----------------------------------------------------------------------

import klayout.db as db
import pytest

from huetap import kits
from huetap.primitives import Part
from huetap.primitives.route import (ROUTING, Grid, Nets, RoutingError, Wires, route_nets,
                                     track_pitch, via_pad)


@pytest.fixture(params=kits.KNOWN)
def kit(request):
    return kits.load(request.param)


def _part(kit, name="route_test"):
    layout = db.Layout()
    layout.dbu = kit.dbu_um
    return Part(kit, layout, name)


def _grid(kit, columns, rows):
    pitch = track_pitch(kit)
    return Grid(kit, db.Box(0, 0, (columns - 1) * pitch, (rows - 1) * pitch))


def _terminal(grid, column, row):
    box = grid.footprint(column, row)
    return {"metal1": db.Region(box)}


def _touches(grid, terminals):
    touches = {}
    for layer in ROUTING:
        for net, groups in terminals.items():
            for index, group in enumerate(groups):
                touches[(net, index, layer)] = grid.block(layer, group.get(layer, db.Region()), net)
    return touches


# ----------------------------------------------------------------------
# Grid
# ----------------------------------------------------------------------

def test_pitch_clears_the_pad_by_the_wide_line_space(kit):
    names = [f"{layer}.{rule}" for layer in ROUTING for rule in ("space", "wide_space")]
    space = max(kit.rule_dbu(name) for name in names if name in kit.rules)
    assert track_pitch(kit) - via_pad(kit) == space
    assert space >= max(kit.rule_dbu(f"{layer}.space") for layer in ROUTING)


def test_pad_meets_the_least_metal_area(kit):
    side = via_pad(kit) * kit.dbu_um
    for layer in ROUTING:
        if f"{layer}.min_area" in kit.rules:
            assert side * side >= kit.rule(f"{layer}.min_area")


def test_two_terminals_are_joined(kit):
    grid = _grid(kit, 8, 3)
    nets = Nets()
    nets.add("A", _terminal(grid, 0, 1))
    nets.add("A", _terminal(grid, 7, 1))
    terminals = {"A": nets.joined("A")}
    paths = route_nets(grid, terminals, _touches(grid, terminals), ["A"], {})
    nodes = {node for path in paths["A"] for _, node in path}
    assert (0, 1) in nodes and (7, 1) in nodes


def test_touching_terminals_join_without_a_path(kit):
    grid = _grid(kit, 4, 3)
    nets = Nets()
    nets.add("A", _terminal(grid, 1, 1))
    nets.add("A", {"metal1": db.Region(grid.footprint(1, 1) + grid.footprint(2, 1))})
    assert len(nets.joined("A")) == 1


def test_a_walled_terminal_fails(kit):
    grid = _grid(kit, 9, 5)
    nets = Nets()
    nets.add("A", _terminal(grid, 0, 2))
    nets.add("A", _terminal(grid, 8, 2))
    terminals = {"A": nets.joined("A")}
    touches = _touches(grid, terminals)
    wall = db.Region()
    for row in range(5):
        wall.insert(grid.footprint(4, row))
    for layer in ROUTING:
        grid.block(layer, wall)
    with pytest.raises(RoutingError, match="net A: no path"):
        route_nets(grid, terminals, touches, ["A"], {})


def test_a_net_without_free_points_fails(kit):
    grid = _grid(kit, 5, 3)
    terminals = {"A": [{"metal1": db.Region()}]}
    with pytest.raises(RoutingError, match="terminal 0 has no free grid point"):
        route_nets(grid, terminals, {("A", 0, layer): set() for layer in ROUTING}, ["A"], {})


def test_a_port_reaches_its_side(kit):
    grid = _grid(kit, 6, 6)
    nets = Nets()
    nets.add("P", _terminal(grid, 2, 2))
    terminals = {"P": nets.joined("P")}
    paths = route_nets(grid, terminals, _touches(grid, terminals), ["P"], {"P": "top"})
    assert any(node[1] == 5 for path in paths["P"] for _, node in path)


# ----------------------------------------------------------------------
# Manhattan wires
# ----------------------------------------------------------------------

def test_wire_draws_each_segment(kit):
    part = _part(kit)
    wires = Wires(kit, part, kit.dbu_up(0.5))
    wires.wire("metal2", [(0, 0), (5000, 0), (5000, 3000)])
    region = part.region("metal2").merged()
    assert region.count() == 1
    assert region.bbox() == db.Box(-250, -250, 5250, 3250)


def test_a_diagonal_wire_fails(kit):
    wires = Wires(kit, _part(kit), kit.dbu_up(0.5))
    with pytest.raises(ValueError, match="not Manhattan"):
        wires.wire("metal2", [(0, 0), (1000, 1000)])


def test_stack_lands_on_both_metals(kit):
    part = _part(kit)
    boxes = Wires(kit, part, kit.dbu_up(0.5)).stack(0, 0, "metal2", "metal3")
    assert set(boxes) == {"metal2", "metal3"}
    assert not part.region("via2").is_empty()
