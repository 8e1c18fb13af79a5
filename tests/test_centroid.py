# ----------------------------------------------------------------------
# test_centroid.py    Common-centroid mirror and device pair
# ----------------------------------------------------------------------

from collections import Counter

import klayout.db as db
import pytest

from huetap import kits
from huetap.primitives import centroid_pair, mirror

KITS = ["sky130", "sg13g2"]


@pytest.fixture(scope="module", params=KITS)
def kit(request):
    return kits.load(request.param)


def _layout(kit):
    layout = db.Layout()
    layout.dbu = kit.dbu_um
    return layout


# the shortest candidate length of the bias mirror
def _length_um(kit):
    return min(kit.design["mirror_lengths_um"])


def _size(kit):
    return kit.design["finger_w_um"], _length_um(kit)


def _pitch(kit):
    inner, _ = kit.source_drain_dbu()
    return inner + kit.dbu(_length_um(kit))


def _island_pitch(kit, fingers):
    inner, outer = kit.source_drain_dbu()
    length = kit.dbu(_length_um(kit))
    width = 2 * outer + fingers * length + (fingers - 1) * inner
    return width + kit.rule_dbu("diffusion.space")


def _centre(boxes):
    return sum(box.center().x for box in boxes) / len(boxes)


def _role(part, role):
    return [box for name, box in part.fingers if name == role]


# ----------------------------------------------------------------------
# Drawn devices and their nets
# ----------------------------------------------------------------------

def _channels(kit, part):
    diffusion = part.region("diffusion")
    return sorted((polygon.bbox() for polygon in (part.region("poly") & diffusion).each()),
                  key=lambda box: box.left)


def _devices(kit, part):
    """Each drawn transistor as its gate, source and drain nets, named by port."""
    layout = part.layout.dup()
    cell = layout.cell(part.cell.cell_index())
    cell.flatten(True)
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    layers = {}
    names = ["diffusion", "poly", "metal1", "via1", "metal2"]
    names += [name for step in kit.contact_path for name in step]
    for name in dict.fromkeys(names):
        layers[name] = l2n.make_layer(layout.layer(*kit.layer(name)), name)
    layers["sd"] = layers["diffusion"] - layers["poly"]
    layers["gate"] = layers["diffusion"] & layers["poly"]
    l2n.register(layers["sd"], "sd")
    l2n.register(layers["gate"], "gate")
    extractor = db.DeviceExtractorMOS3Transistor("MOS")
    l2n.extract_devices(extractor, {"SD": layers["sd"], "G": layers["gate"], "P": layers["poly"]})

    chain = ["sd"]
    for cut, conductor in kit.contact_path:
        chain += [cut, conductor]
    chain += ["via1", "metal2"]
    for name in chain + ["poly"]:
        l2n.connect(layers[name])
    for lower, upper in zip(chain, chain[1:]):
        l2n.connect(layers[lower], layers[upper])
    first_cut = kit.contact_path[0][0]
    l2n.connect(layers["poly"], layers[first_cut])
    l2n.extract_netlist()

    nets = {}
    for name, port in part.ports.items():
        net = l2n.probe_net(layers[port.layer], port.box.center())
        assert net is not None, f"port {name} lands on no net"
        nets[net.expanded_name()] = name
    assert len(set(nets.values())) == len(part.ports), "two ports share a net"

    circuit = next(l2n.netlist().each_circuit_top_down())
    drawn = []
    for device in circuit.each_device():
        ends = [device.net_for_terminal(terminal) for terminal in range(3)]
        source, gate, drain = [nets.get(net.expanded_name(), "unnamed") if net else "open" for net in ends]
        source, drain = sorted([source, drain])
        drawn.append((gate, source, drain, device.parameter("W"), device.parameter("L")))
    return drawn


# ----------------------------------------------------------------------
# Mirror
# ----------------------------------------------------------------------

@pytest.mark.parametrize("outputs", [12, 9])
def test_mirror_outputs_centre_on_the_diode(kit, outputs):
    width, length = _size(kit)
    part = mirror(kit, _layout(kit), "pmos", width, length, outputs)
    offset = abs(_centre(_role(part, "output")) - _centre(_role(part, "diode")))
    assert offset <= _pitch(kit)
    if outputs % 2 == 0:
        assert offset == 0


@pytest.mark.parametrize("outputs", [12, 9])
def test_mirror_splits_outputs_about_the_diode(kit, outputs):
    width, length = _size(kit)
    part = mirror(kit, _layout(kit), "pmos", width, length, outputs)
    diode = _centre(_role(part, "diode"))
    sides = Counter("left" if box.center().x < diode else "right" for box in _role(part, "output"))
    assert (sides["left"], sides["right"]) == ((outputs + 1) // 2, outputs // 2)


@pytest.mark.parametrize("outputs, dummies", [(12, 1), (9, 1), (9, 2), (12, 0)])
def test_mirror_has_equal_dummies_at_both_ends(kit, outputs, dummies):
    width, length = _size(kit)
    part = mirror(kit, _layout(kit), "pmos", width, length, outputs, dummies=dummies)
    roles = [name for name, box in sorted(part.fingers, key=lambda finger: finger[1].left)]
    assert roles[:dummies] == ["dummy"] * dummies
    assert roles[len(roles) - dummies:] == ["dummy"] * dummies
    assert roles.count("dummy") == 2 * dummies


@pytest.mark.parametrize("outputs", [12, 9])
def test_mirror_fingers_are_all_alike(kit, outputs):
    width, length = _size(kit)
    part = mirror(kit, _layout(kit), "pmos", width, length, outputs)
    channels = _channels(kit, part)
    assert channels == sorted((box for _, box in part.fingers), key=lambda box: box.left)
    assert len(channels) == outputs + 1 + 2
    assert {(box.width(), box.height()) for box in channels} == {(kit.dbu(length), kit.dbu(width))}
    pitches = {after.left - before.left for before, after in zip(channels, channels[1:])
               if after.left - before.right < _pitch(kit)}
    assert pitches == {_pitch(kit)}


@pytest.mark.parametrize("outputs", [12, 9])
def test_mirror_wiring(kit, outputs):
    width, length = _size(kit)
    part = mirror(kit, _layout(kit), "pmos", width, length, outputs)
    drawn = Counter((gate, source, drain) for gate, source, drain, _, _ in _devices(kit, part))
    assert drawn == Counter({("G", "OUT", "S"): outputs, ("G", "DIODE", "S"): 1, ("S", "S", "S"): 2})


def test_mirror_with_one_output_draws_one_side(kit):
    width, length = _size(kit)
    part = mirror(kit, _layout(kit), "pmos", width, length, 1)
    assert len(_role(part, "output")) == 1


@pytest.mark.parametrize("change", [{"outputs": 0}, {"diode": 0}, {"dummies": -1}, {"kind": "pfet"},
                                    {"l_um": 0}])
def test_mirror_refuses_bad_arguments(kit, change):
    width, length = _size(kit)
    arguments = {"kind": "pmos", "w_um": width, "l_um": length, "outputs": 12, **change}
    with pytest.raises(ValueError):
        mirror(kit, _layout(kit), **arguments)


# ----------------------------------------------------------------------
# Pair
# ----------------------------------------------------------------------

@pytest.mark.parametrize("pattern, apart", [("ABBA", 0), ("BAAB", 0), ("ABAB", 1), ("BABA", -1)])
def test_pair_centroids(kit, pattern, apart):
    width, length = _size(kit)
    part = centroid_pair(kit, _layout(kit), "pmos", width, length, 2, pattern)
    assert _centre(_role(part, "B")) - _centre(_role(part, "A")) == apart * _island_pitch(kit, 2)


@pytest.mark.parametrize("pattern", ["ABBA", "ABAB"])
def test_pair_wiring(kit, pattern):
    width, length = _size(kit)
    part = centroid_pair(kit, _layout(kit), "pmos", width, length, 2, pattern)
    devices = _devices(kit, part)
    drawn = Counter((gate, source, drain) for gate, source, drain, _, _ in devices)
    assert drawn == Counter({("GA", "DA", "S"): 4, ("GB", "DB", "S"): 4, ("S", "S", "S"): 2})
    assert {(round(device[3], 3), round(device[4], 3)) for device in devices} == {(width, length)}


def test_pair_has_equal_dummies_at_both_ends(kit):
    width, length = _size(kit)
    part = centroid_pair(kit, _layout(kit), "pmos", width, length, 1, "ABBA", dummies=2)
    roles = [name for name, box in sorted(part.fingers, key=lambda finger: finger[1].left)]
    assert roles == ["dummy"] * 2 + ["A", "B", "B", "A"] + ["dummy"] * 2


@pytest.mark.parametrize("change", [{"fingers": 0}, {"pattern": "ABCA"}, {"pattern": "AAAA"}, {"pattern": ""},
                                    {"dummies": -1}, {"kind": "pfet"}])
def test_pair_refuses_bad_arguments(kit, change):
    width, length = _size(kit)
    arguments = {"kind": "pmos", "w_um": width, "l_um": length, "fingers": 2, "pattern": "ABBA", **change}
    with pytest.raises(ValueError):
        centroid_pair(kit, _layout(kit), **arguments)
