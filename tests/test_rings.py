# ----------------------------------------------------------------------
# test_rings.py    Tests of the ring closure check
# ----------------------------------------------------------------------

import pathlib
import subprocess
import sys

import klayout.db as db
import pytest

from huetap import kits, layout, sizing
from huetap.checks import rings

KIT_NAMES  = ("sky130", "sg13g2")
REPOSITORY = pathlib.Path(__file__).resolve().parents[1]
GARBLED    = REPOSITORY / "tests" / "cases" / "garbled.gds"

# Rings in um: outer box and frame width.
GUARD_TAP      = ((-4.0, -4.0, 24.0, 24.0), 1.0)
GUARD_PPLUS    = ((-4.125, -4.125, 24.125, 24.125), 1.25)
NWELL_WELL     = ((2.0, 2.0, 18.0, 18.0), 2.0)
NWELL_TAP      = ((2.5, 2.5, 17.5, 17.5), 1.0)
NWELL_NPLUS    = ((2.375, 2.375, 17.625, 17.625), 1.25)

# One grid step cut across the bottom side of each ring.
GUARD_GAP      = (10.0, -5.0, 10.005, -2.0)
NWELL_GAP      = (10.0, 1.5, 10.005, 4.5)


@pytest.fixture(params=KIT_NAMES)
def kit(request):
    return kits.load(request.param)


def _conductors(kit):
    return [conductor for _, conductor in kit.contact_path]


def _present(kit, names):
    return [name for name in names if kit.has_layer(name)]


def _guard_layers(kit):
    return _present(kit, ["tap", "pplus"]) + _conductors(kit)


def _nwell_layers(kit):
    return _present(kit, ["nwell", "tap", "nplus"]) + _conductors(kit)


# ----------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------

def _box(kit, x1, y1, x2, y2):
    return db.Box(kit.dbu(x1), kit.dbu(y1), kit.dbu(x2), kit.dbu(y2))


def _frame(kit, outer, width):
    x1, y1, x2, y2 = outer
    return db.Region(_box(kit, x1, y1, x2, y2)) - db.Region(_box(kit, x1 + width, y1 + width,
                                                                 x2 - width, y2 - width))


class Drawing:

    def __init__(self, kit, name="TOP"):
        self.kit = kit
        self.layout = db.Layout()
        self.layout.dbu = kit.dbu_um
        self.cell = self.layout.create_cell(name)

    def box(self, x1, y1, x2, y2):
        return _box(self.kit, x1, y1, x2, y2)

    def add(self, layer, shape):
        if not self.kit.has_layer(layer):
            return
        self.cell.shapes(self.layout.layer(*self.kit.layer(layer))).insert(shape)

    def pmos(self):
        self.add("nwell",     self.box(6.0, 6.0, 14.0, 14.0))
        self.add("diffusion", self.box(8.0, 9.0, 12.0, 11.0))
        self.add("pplus",     self.box(7.5, 8.5, 12.5, 11.5))
        self.add("poly",      self.box(9.925, 8.0, 10.075, 12.0))

    def guard(self, gaps=(), arm=False):
        shapes = {"pplus": _frame(self.kit, *GUARD_PPLUS)}
        for layer in ["tap"] + _conductors(self.kit):
            shapes[layer] = _frame(self.kit, *GUARD_TAP)
        if arm:
            for layer in shapes:
                shapes[layer] += db.Region(self.box(24.0, -4.0, 34.0, -3.0))
        self._draw(shapes, gaps, GUARD_GAP)

    def nwell(self, gaps=()):
        shapes = {"nwell": _frame(self.kit, *NWELL_WELL), "nplus": _frame(self.kit, *NWELL_NPLUS)}
        for layer in ["tap"] + _conductors(self.kit):
            shapes[layer] = _frame(self.kit, *NWELL_TAP)
        self._draw(shapes, gaps, NWELL_GAP)

    def _draw(self, shapes, gaps, gap):
        for layer, region in shapes.items():
            if layer in gaps:
                region = region - db.Region(self.box(*gap))
            self.add(layer, region)

    def write(self, path):
        self.layout.write(str(path))
        return path


def _sampler(kit, folder, guard_gaps=(), nwell_gaps=(), **extra):
    drawing = Drawing(kit)
    drawing.pmos()
    drawing.guard(guard_gaps, extra.get("arm", False))
    drawing.nwell(nwell_gaps)
    if "deep" in extra:
        drawing.add("deep_well", drawing.box(*extra["deep"]))
    if extra.get("nmos"):
        drawing.add("diffusion", drawing.box(28.0, 0.0, 31.0, 2.0))
        drawing.add("poly",      drawing.box(29.425, -0.5, 29.575, 2.5))
    return drawing.write(folder / "sampler.gds")


def _rings(kit):
    drawing = Drawing(kit)
    drawing.pmos()
    drawing.guard()
    drawing.nwell()
    return drawing


# ----------------------------------------------------------------------
# Closed rings
# ----------------------------------------------------------------------

def test_closed_rings_pass(tmp_path, kit):
    report = rings.check(kit, _sampler(kit, tmp_path))
    assert report.passed, report.faults
    assert [ring.kind for ring in report.rings] == ["guard", "nwell"]
    assert all(ring.gates == 1 for ring in report.rings)


def test_ring_with_an_arm_passes(tmp_path, kit):
    report = rings.check(kit, _sampler(kit, tmp_path, arm=True))
    assert report.passed, report.faults


def test_rings_in_a_placed_child_pass(tmp_path, kit):
    drawing = Drawing(kit, "RINGS")
    drawing.pmos()
    drawing.guard()
    drawing.nwell()
    top = drawing.layout.create_cell("TOP")
    place = db.Trans(db.Trans.R90, kit.dbu(100.0), kit.dbu(50.0))
    top.insert(db.CellInstArray(drawing.cell.cell_index(), place))
    report = rings.check(kit, drawing.write(tmp_path / "nested.gds"))
    assert report.passed, report.faults
    assert report.cell == "TOP"
    assert len(report.rings) == 2


def test_strap_over_a_gate_joined_to_the_ring_passes(tmp_path, kit):
    drawing = _rings(kit)
    drawing.add(_conductors(kit)[-1], drawing.box(3.5, 9.5, 11.0, 10.5))
    report = rings.check(kit, drawing.write(tmp_path / "strap.gds"))
    assert report.passed, report.faults


def test_strap_does_not_close_an_opened_ring(tmp_path, kit):
    last = _conductors(kit)[-1]
    drawing = Drawing(kit)
    drawing.pmos()
    drawing.guard()
    drawing.nwell([last])
    drawing.add(last, drawing.box(3.5, 9.5, 11.0, 10.5))
    report = rings.check(kit, drawing.write(tmp_path / "strap.gds"))
    assert any(f"{last} is open" in fault for fault in report.faults), report.faults


def test_body_tap_is_not_a_ring(tmp_path, kit):
    drawing = _rings(kit)
    drawing.add("tap",   drawing.box(40.0, 0.0, 42.0, 1.0))
    drawing.add("pplus", drawing.box(39.875, -0.125, 42.125, 1.125))
    report = rings.check(kit, drawing.write(tmp_path / "body.gds"))
    assert report.passed, report.faults
    assert len(report.rings) == 2


# ----------------------------------------------------------------------
# Opened rings
# ----------------------------------------------------------------------

# On SG13G2 the first and last conductor are both metal1, so the cases
# that cut them apart repeat others there; they stay, and must still pass.
def _openings(kit):
    conductors  = _conductors(kit)
    first, last = conductors[0], conductors[-1]
    return [
        ("guard", _guard_layers(kit),                                   "tap is open"),
        ("guard", _present(kit, ["tap", "pplus"]) + [first],            "tap is open"),
        ("guard", conductors,                                           f"{first} is open"),
        ("guard", [last],                                               f"{last} is open"),
        ("guard", ["pplus"],                                            "tap is open"),
        ("nwell", _nwell_layers(kit),                                   "tap is open"),
        ("nwell", _present(kit, ["nwell", "tap", "nplus"]) + [first],   "tap is open"),
        ("nwell", conductors,                                           f"{first} is open"),
        ("nwell", [last],                                               f"{last} is open"),
        ("nwell", ["nwell"],                                            "n-well is open"),
    ]


OPENINGS = [(name,) + case for name in KIT_NAMES for case in _openings(kits.load(name))]


@pytest.mark.parametrize("kit, kind, gaps, message", OPENINGS, indirect=["kit"])
def test_opened_ring_fails(tmp_path, kit, kind, gaps, message):
    if kind == "guard":
        path, title, gap = _sampler(kit, tmp_path, guard_gaps=gaps), "guard ring", GUARD_GAP
    else:
        path, title, gap = _sampler(kit, tmp_path, nwell_gaps=gaps), "n-well ring", NWELL_GAP
    report = rings.check(kit, path)
    assert not report.passed
    faults = [fault for fault in report.faults if message in fault]
    assert faults, report.faults
    assert all(f"TOP: {title} at" in fault for fault in report.faults)
    assert f"near ({gap[0]:.3f}," in faults[0]


def test_gate_outside_the_hole_fails(tmp_path, kit):
    report = rings.check(kit, _sampler(kit, tmp_path, arm=True, nmos=True))
    assert not report.passed
    tap = [fault for fault in report.faults if "lies outside the tap's hole" in fault]
    assert len(tap) == 1
    assert "TOP: guard ring at" in tap[0]
    assert "(29.500, 1.000) um" in tap[0]
    assert all(any(f"{conductor} does not enclose" in fault for fault in report.faults)
               for conductor in _conductors(kit))


# ----------------------------------------------------------------------
# Missing rings
# ----------------------------------------------------------------------

def test_cell_without_rings_fails(tmp_path, kit):
    drawing = Drawing(kit)
    drawing.pmos()
    report = rings.check(kit, drawing.write(tmp_path / "bare.gds"))
    assert report.faults == ["TOP: no guard ring found", "TOP: no n-well ring found"]


def test_missing_nwell_ring_fails_unless_not_asked(tmp_path, kit):
    drawing = Drawing(kit)
    drawing.pmos()
    drawing.guard()
    path = drawing.write(tmp_path / "guard.gds")
    assert rings.check(kit, path).faults == ["TOP: no n-well ring found"]
    assert rings.check(kit, path, kinds=("guard",)).passed


# ----------------------------------------------------------------------
# Deep well
# ----------------------------------------------------------------------

def test_deep_well_at_the_ring_edge_passes(tmp_path, kit):
    report = rings.check(kit, _sampler(kit, tmp_path, deep=(2.0, 2.0, 18.0, 18.0)))
    assert report.passed, report.faults


def test_deep_well_one_step_past_the_ring_fails(tmp_path, kit):
    report = rings.check(kit, _sampler(kit, tmp_path, deep=(1.995, 2.0, 18.0, 18.0)))
    assert len(report.faults) == 1
    assert "deep well reaches past its n-well ring at (1.995, 2.000)-(2.000, 18.000) um" \
        in report.faults[0]


def test_deep_well_without_nwell_ring_fails(tmp_path, kit):
    drawing = Drawing(kit)
    drawing.pmos()
    drawing.guard()
    drawing.add("deep_well", drawing.box(3.0, 3.0, 17.0, 17.0))
    report = rings.check(kit, drawing.write(tmp_path / "deep.gds"), kinds=("guard",))
    assert not report.passed
    assert "deep well reaches past" in report.faults[0]


# ----------------------------------------------------------------------
# Follower layout
# ----------------------------------------------------------------------

def test_follower_layout_passes(tmp_path, kit):
    record = sizing.size(kit, sizing.load_constants(kit))
    follower, _ = layout.build(kit, record, "follower")
    path = tmp_path / "follower.gds"
    follower.write(str(path))
    report = rings.check(kit, path)
    assert report.passed, report.faults


# ----------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------

def test_missing_gds_raises(tmp_path, kit):
    with pytest.raises(rings.RingError, match="no such layout file"):
        rings.check(kit, tmp_path / "absent.gds")


def test_garbled_gds_raises(kit):
    with pytest.raises(rings.RingError, match="not a readable layout"):
        rings.check(kit, GARBLED)


def test_truncated_gds_raises(tmp_path, kit):
    whole = _sampler(kit, tmp_path).read_bytes()
    path = tmp_path / "truncated.gds"
    path.write_bytes(whole[: len(whole) // 2])
    with pytest.raises(rings.RingError, match="not a readable layout"):
        rings.check(kit, path)


def test_missing_cell_raises(tmp_path, kit):
    with pytest.raises(rings.RingError, match="no cell named 'ABSENT'"):
        rings.check(kit, _sampler(kit, tmp_path), cell_name="ABSENT")


def test_two_top_cells_need_a_name(tmp_path, kit):
    drawing = _rings(kit)
    drawing.layout.create_cell("SPARE")
    path = drawing.write(tmp_path / "two.gds")
    with pytest.raises(rings.RingError, match="2 top cells"):
        rings.check(kit, path)
    assert rings.check(kit, path, cell_name="TOP").passed


# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------

def test_command_prints_one_line_per_ring(tmp_path, capsys, kit):
    assert rings.main(["--kit", kit.name, str(_sampler(kit, tmp_path))]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert len(lines) == 2
    assert lines[0].startswith("TOP: guard ring closed at (-4.000, -4.000)-(24.000, 24.000) um")
    assert lines[1].startswith("TOP: n-well ring closed at (2.500, 2.500)-(17.500, 17.500) um")


@pytest.mark.parametrize("arguments, message", [
    (["missing.gds"],                          "no such layout file"),
    ([str(GARBLED)],                           "not a readable layout"),
    (["--cell", "ABSENT", "sampler.gds"],      "no cell named"),
    (["--rings", "guard,moat", "sampler.gds"], "--rings takes"),
])
def test_command_fails_on_bad_input(tmp_path, capsys, monkeypatch, kit, arguments, message):
    _sampler(kit, tmp_path)
    monkeypatch.chdir(tmp_path)
    assert rings.main(["--kit", kit.name] + arguments) == 1
    assert message in capsys.readouterr().err


def test_command_fails_on_unknown_kit(tmp_path, capsys, kit):
    assert rings.main(["--kit", "nokit", str(_sampler(kit, tmp_path))]) == 1
    assert "unknown kit 'nokit'" in capsys.readouterr().err


def test_module_exit_codes(tmp_path, kit):
    closed = _sampler(kit, tmp_path)
    opened = Drawing(kit)
    opened.pmos()
    opened.guard(_guard_layers(kit))
    opened.nwell()
    opened = opened.write(tmp_path / "opened.gds")

    def run(path):
        command = [sys.executable, "-m", "huetap.checks.rings", "--kit", kit.name, str(path)]
        return subprocess.run(command, cwd=REPOSITORY, capture_output=True, text=True)

    passed, failed = run(closed), run(opened)
    assert passed.returncode == 0, passed.stderr
    assert failed.returncode == 1
    assert "rings: FAIL: TOP: guard ring at" in failed.stderr
