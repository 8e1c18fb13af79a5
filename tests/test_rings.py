# ----------------------------------------------------------------------
# test_rings.py    Tests of the ring closure check
# ----------------------------------------------------------------------

import pathlib
import subprocess
import sys

import klayout.db as db
import pytest

from huetap import kits
from huetap.checks import rings

KIT        = kits.load("sky130")
REPOSITORY = pathlib.Path(__file__).resolve().parents[1]
GARBLED    = REPOSITORY / "tests" / "cases" / "garbled.gds"
CONDUCTORS = [conductor for _, conductor in KIT.contact_path]

# Rings in um: outer box and frame width.
GUARD_TAP      = ((-4.0, -4.0, 24.0, 24.0), 1.0)
GUARD_PPLUS    = ((-4.125, -4.125, 24.125, 24.125), 1.25)
NWELL_WELL     = ((2.0, 2.0, 18.0, 18.0), 2.0)
NWELL_TAP      = ((2.5, 2.5, 17.5, 17.5), 1.0)
NWELL_NPLUS    = ((2.375, 2.375, 17.625, 17.625), 1.25)

# One grid step cut across the bottom side of each ring.
GUARD_GAP      = (10.0, -5.0, 10.005, -2.0)
NWELL_GAP      = (10.0, 1.5, 10.005, 4.5)

GUARD_LAYERS   = ["tap", "pplus"] + CONDUCTORS
NWELL_LAYERS   = ["nwell", "tap", "nplus"] + CONDUCTORS


# ----------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------

def _box(x1, y1, x2, y2):
    return db.Box(KIT.dbu(x1), KIT.dbu(y1), KIT.dbu(x2), KIT.dbu(y2))


def _frame(outer, width):
    x1, y1, x2, y2 = outer
    return db.Region(_box(x1, y1, x2, y2)) - db.Region(_box(x1 + width, y1 + width,
                                                           x2 - width, y2 - width))


class Drawing:

    def __init__(self, name="TOP"):
        self.layout = db.Layout()
        self.layout.dbu = KIT.dbu_um
        self.cell = self.layout.create_cell(name)

    def add(self, layer, shape):
        self.cell.shapes(self.layout.layer(*KIT.layer(layer))).insert(shape)

    def pmos(self):
        self.add("nwell",     _box(6.0, 6.0, 14.0, 14.0))
        self.add("diffusion", _box(8.0, 9.0, 12.0, 11.0))
        self.add("pplus",     _box(7.5, 8.5, 12.5, 11.5))
        self.add("poly",      _box(9.925, 8.0, 10.075, 12.0))

    def guard(self, gaps=(), arm=False):
        shapes = {"pplus": _frame(*GUARD_PPLUS)}
        for layer in ["tap"] + CONDUCTORS:
            shapes[layer] = _frame(*GUARD_TAP)
        if arm:
            for layer in shapes:
                shapes[layer] += db.Region(_box(24.0, -4.0, 34.0, -3.0))
        self._draw(shapes, gaps, GUARD_GAP)

    def nwell(self, gaps=()):
        shapes = {"nwell": _frame(*NWELL_WELL), "nplus": _frame(*NWELL_NPLUS)}
        for layer in ["tap"] + CONDUCTORS:
            shapes[layer] = _frame(*NWELL_TAP)
        self._draw(shapes, gaps, NWELL_GAP)

    def _draw(self, shapes, gaps, gap):
        for layer, region in shapes.items():
            if layer in gaps:
                region = region - db.Region(_box(*gap))
            self.add(layer, region)

    def write(self, path):
        self.layout.write(str(path))
        return path


def _sampler(folder, guard_gaps=(), nwell_gaps=(), **extra):
    drawing = Drawing()
    drawing.pmos()
    drawing.guard(guard_gaps, extra.get("arm", False))
    drawing.nwell(nwell_gaps)
    if "deep" in extra:
        drawing.add("deep_well", _box(*extra["deep"]))
    if extra.get("nmos"):
        drawing.add("diffusion", _box(28.0, 0.0, 31.0, 2.0))
        drawing.add("poly",      _box(29.425, -0.5, 29.575, 2.5))
    return drawing.write(folder / "sampler.gds")


def _check(path, **options):
    return rings.check(KIT, path, **options)


# ----------------------------------------------------------------------
# Closed rings
# ----------------------------------------------------------------------

def test_closed_rings_pass(tmp_path):
    report = _check(_sampler(tmp_path))
    assert report.passed, report.faults
    assert [ring.kind for ring in report.rings] == ["guard", "nwell"]
    assert all(ring.gates == 1 for ring in report.rings)


def test_ring_with_an_arm_passes(tmp_path):
    report = _check(_sampler(tmp_path, arm=True))
    assert report.passed, report.faults


def test_rings_in_a_placed_child_pass(tmp_path):
    drawing = Drawing("RINGS")
    drawing.pmos()
    drawing.guard()
    drawing.nwell()
    top = drawing.layout.create_cell("TOP")
    place = db.Trans(db.Trans.R90, KIT.dbu(100.0), KIT.dbu(50.0))
    top.insert(db.CellInstArray(drawing.cell.cell_index(), place))
    report = _check(drawing.write(tmp_path / "nested.gds"))
    assert report.passed, report.faults
    assert report.cell == "TOP"
    assert len(report.rings) == 2


def test_strap_over_a_gate_joined_to_the_ring_passes(tmp_path):
    drawing = Drawing()
    drawing.pmos()
    drawing.guard()
    drawing.nwell()
    drawing.add(CONDUCTORS[-1], _box(3.5, 9.5, 11.0, 10.5))
    report = _check(drawing.write(tmp_path / "strap.gds"))
    assert report.passed, report.faults


def test_strap_does_not_close_an_opened_ring(tmp_path):
    drawing = Drawing()
    drawing.pmos()
    drawing.guard()
    drawing.nwell([CONDUCTORS[-1]])
    drawing.add(CONDUCTORS[-1], _box(3.5, 9.5, 11.0, 10.5))
    report = _check(drawing.write(tmp_path / "strap.gds"))
    assert any(f"{CONDUCTORS[-1]} is open" in fault for fault in report.faults), report.faults


def test_body_tap_is_not_a_ring(tmp_path):
    drawing = Drawing()
    drawing.pmos()
    drawing.guard()
    drawing.nwell()
    drawing.add("tap",   _box(40.0, 0.0, 42.0, 1.0))
    drawing.add("pplus", _box(39.875, -0.125, 42.125, 1.125))
    report = _check(drawing.write(tmp_path / "body.gds"))
    assert report.passed, report.faults
    assert len(report.rings) == 2


# ----------------------------------------------------------------------
# Opened rings
# ----------------------------------------------------------------------

OPENINGS = [
    ("guard", GUARD_LAYERS,                       "tap is open"),
    ("guard", ["tap", "pplus", CONDUCTORS[0]],    "tap is open"),
    ("guard", CONDUCTORS,                         f"{CONDUCTORS[0]} is open"),
    ("guard", [CONDUCTORS[-1]],                   f"{CONDUCTORS[-1]} is open"),
    ("guard", ["pplus"],                          "tap is open"),
    ("nwell", NWELL_LAYERS,                       "tap is open"),
    ("nwell", ["nwell", "tap", "nplus", CONDUCTORS[0]], "tap is open"),
    ("nwell", CONDUCTORS,                         f"{CONDUCTORS[0]} is open"),
    ("nwell", [CONDUCTORS[-1]],                   f"{CONDUCTORS[-1]} is open"),
    ("nwell", ["nwell"],                          "n-well is open"),
]


@pytest.mark.parametrize("kind, gaps, message", OPENINGS)
def test_opened_ring_fails(tmp_path, kind, gaps, message):
    if kind == "guard":
        path, title, gap = _sampler(tmp_path, guard_gaps=gaps), "guard ring", GUARD_GAP
    else:
        path, title, gap = _sampler(tmp_path, nwell_gaps=gaps), "n-well ring", NWELL_GAP
    report = _check(path)
    assert not report.passed
    faults = [fault for fault in report.faults if message in fault]
    assert faults, report.faults
    assert all(f"TOP: {title} at" in fault for fault in report.faults)
    assert f"near ({gap[0]:.3f}," in faults[0]


def test_gate_outside_the_hole_fails(tmp_path):
    report = _check(_sampler(tmp_path, arm=True, nmos=True))
    assert not report.passed
    tap = [fault for fault in report.faults if "lies outside the tap's hole" in fault]
    assert len(tap) == 1
    assert "TOP: guard ring at" in tap[0]
    assert "(29.500, 1.000) um" in tap[0]
    assert all(any(f"{conductor} does not enclose" in fault for fault in report.faults)
               for conductor in CONDUCTORS)


# ----------------------------------------------------------------------
# Missing rings
# ----------------------------------------------------------------------

def test_cell_without_rings_fails(tmp_path):
    drawing = Drawing()
    drawing.pmos()
    report = _check(drawing.write(tmp_path / "bare.gds"))
    assert report.faults == ["TOP: no guard ring found", "TOP: no n-well ring found"]


def test_missing_nwell_ring_fails_unless_not_asked(tmp_path):
    drawing = Drawing()
    drawing.pmos()
    drawing.guard()
    path = drawing.write(tmp_path / "guard.gds")
    assert _check(path).faults == ["TOP: no n-well ring found"]
    assert _check(path, kinds=("guard",)).passed


# ----------------------------------------------------------------------
# Deep well
# ----------------------------------------------------------------------

def test_deep_well_at_the_ring_edge_passes(tmp_path):
    report = _check(_sampler(tmp_path, deep=(2.0, 2.0, 18.0, 18.0)))
    assert report.passed, report.faults


def test_deep_well_one_step_past_the_ring_fails(tmp_path):
    report = _check(_sampler(tmp_path, deep=(1.995, 2.0, 18.0, 18.0)))
    assert len(report.faults) == 1
    assert "deep well reaches past its n-well ring at (1.995, 2.000)-(2.000, 18.000) um" \
        in report.faults[0]


def test_deep_well_without_nwell_ring_fails(tmp_path):
    drawing = Drawing()
    drawing.pmos()
    drawing.guard()
    drawing.add("deep_well", _box(3.0, 3.0, 17.0, 17.0))
    report = _check(drawing.write(tmp_path / "deep.gds"), kinds=("guard",))
    assert not report.passed
    assert "deep well reaches past" in report.faults[0]


# ----------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------

def test_missing_gds_raises(tmp_path):
    with pytest.raises(rings.RingError, match="no such layout file"):
        _check(tmp_path / "absent.gds")


def test_garbled_gds_raises():
    with pytest.raises(rings.RingError, match="not a readable layout"):
        _check(GARBLED)


def test_truncated_gds_raises(tmp_path):
    whole = _sampler(tmp_path).read_bytes()
    path = tmp_path / "truncated.gds"
    path.write_bytes(whole[: len(whole) // 2])
    with pytest.raises(rings.RingError, match="not a readable layout"):
        _check(path)


def test_missing_cell_raises(tmp_path):
    with pytest.raises(rings.RingError, match="no cell named 'ABSENT'"):
        _check(_sampler(tmp_path), cell_name="ABSENT")


def test_two_top_cells_need_a_name(tmp_path):
    drawing = Drawing()
    drawing.pmos()
    drawing.guard()
    drawing.nwell()
    drawing.layout.create_cell("SPARE")
    path = drawing.write(tmp_path / "two.gds")
    with pytest.raises(rings.RingError, match="2 top cells"):
        _check(path)
    assert _check(path, cell_name="TOP").passed


# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------

def test_command_prints_one_line_per_ring(tmp_path, capsys):
    assert rings.main(["--kit", "sky130", str(_sampler(tmp_path))]) == 0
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
def test_command_fails_on_bad_input(tmp_path, capsys, monkeypatch, arguments, message):
    _sampler(tmp_path)
    monkeypatch.chdir(tmp_path)
    assert rings.main(["--kit", "sky130"] + arguments) == 1
    assert message in capsys.readouterr().err


def test_command_fails_on_unknown_kit(tmp_path, capsys):
    assert rings.main(["--kit", "absent", str(_sampler(tmp_path))]) == 1
    assert "unknown kit" in capsys.readouterr().err


def test_module_exit_codes(tmp_path):
    closed = _sampler(tmp_path)
    opened = Drawing()
    opened.pmos()
    opened.guard(GUARD_LAYERS)
    opened.nwell()
    opened = opened.write(tmp_path / "opened.gds")

    def run(path):
        command = [sys.executable, "-m", "huetap.checks.rings", "--kit", "sky130", str(path)]
        return subprocess.run(command, cwd=REPOSITORY, capture_output=True, text=True)

    passed, failed = run(closed), run(opened)
    assert passed.returncode == 0, passed.stderr
    assert failed.returncode == 1
    assert "rings: FAIL: TOP: guard ring at" in failed.stderr
