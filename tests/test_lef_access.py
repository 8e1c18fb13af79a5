# ----------------------------------------------------------------------
# test_lef_access.py    Tests of the LEF pin access check
# ----------------------------------------------------------------------

import pathlib
import subprocess
import sys

import pytest

from huetap import kits, layout, netlist, sizing
from huetap.checks import lef_access
from huetap.primitives.capacitors import plate_layers
from huetap.views import lef

KIT_NAMES  = ("sky130", "sg13g2")
REPOSITORY = pathlib.Path(__file__).resolve().parents[1]
CASES      = REPOSITORY / "tests" / "cases" / "lef"

# Least widths of the SKY130 metals in um
MET2_UM    = 0.14
MET3_UM    = 0.30


@pytest.fixture(params=KIT_NAMES)
def kit(request):
    return kits.load(request.param)


@pytest.fixture(scope="module")
def sky130():
    return kits.load("sky130")


# ----------------------------------------------------------------------
# Own LEF text
# ----------------------------------------------------------------------

def _rect(box, indent):
    return indent + "RECT " + " ".join(f"{value:.3f}" for value in box) + " ;"


def _lef(pins, obstructions=(), size=(10.0, 10.0)):
    """A macro of the given size at the origin.

    pins is {port: [(layer, box)]} and obstructions [(layer, box)], boxes
    as (left, bottom, right, top) in um.
    """
    lines = ["VERSION 5.8 ;", "MACRO probe", "  CLASS BLOCK ;", "  FOREIGN probe ;",
             "  ORIGIN 0.000 0.000 ;", f"  SIZE {size[0]:.3f} BY {size[1]:.3f} ;"]
    for port, shapes in pins.items():
        lines += [f"  PIN {port}", "    DIRECTION INPUT ;", "    USE SIGNAL ;", "    PORT"]
        for layer, box in shapes:
            lines += [f"      LAYER {layer} ;", _rect(box, "        ")]
        lines += ["    END", f"  END {port}"]
    lines.append("  OBS")
    for layer, box in obstructions:
        lines += [f"    LAYER {layer} ;", _rect(box, "      ")]
    lines += ["  END", "END probe", "", "END LIBRARY"]
    return "\n".join(lines) + "\n"


def _checked(kit, tmp_path, text, name="probe.lef"):
    path = tmp_path / name
    path.write_text(text)
    return lef_access.check(kit, path)


def _faulty(report):
    return [access.port for access in report.faults]


COVER = ("met3", (0.0, 0.0, 10.0, 10.0))


# ----------------------------------------------------------------------
# Boundary
# ----------------------------------------------------------------------

def test_pin_one_unit_short_of_the_boundary_under_an_obstruction_fails(sky130):
    report = lef_access.check(sky130, CASES / "short_of_boundary.lef")
    assert _faulty(report) == ["A"]
    assert "pin A has no access" in lef_access.faults(report)[0]


def test_pin_touching_the_boundary_passes(sky130):
    report = lef_access.check(sky130, CASES / "at_boundary.lef")
    assert report.passed
    assert [(access.layer, access.path) for access in report.access] == [("met2", "boundary")]


@pytest.mark.parametrize("side", ["left", "bottom", "right", "top"])
def test_pin_on_every_edge_passes(tmp_path, sky130, side):
    boxes = {"left": (0.0, 4.0, 0.5, 4.5), "bottom": (4.0, 0.0, 4.5, 0.5),
             "right": (9.5, 4.0, 10.0, 4.5), "top": (4.0, 9.5, 4.5, 10.0)}
    report = _checked(sky130, tmp_path, _lef({"A": [("met2", boxes[side])]}, [COVER]))
    assert report.passed and report.access[0].path == "boundary"


def test_contact_with_the_edge_of_least_width_passes_and_one_unit_less_fails(tmp_path, sky130):
    wide   = _lef({"A": [("met2", (0.0, 4.0, 0.5, 4.0 + MET2_UM))]}, [COVER])
    narrow = _lef({"A": [("met2", (0.0, 4.0, 0.5, 4.0 + MET2_UM - 0.001))]}, [COVER])
    assert _checked(sky130, tmp_path, wide, "wide.lef").passed
    assert _faulty(_checked(sky130, tmp_path, narrow, "narrow.lef")) == ["A"]


def test_obstruction_on_its_own_layer_at_the_edge_fails(tmp_path, sky130):
    text = _lef({"A": [("met2", (0.0, 4.0, 0.5, 4.5))]}, [("met2", (0.0, 3.0, 0.2, 5.0)), COVER])
    assert _faulty(_checked(sky130, tmp_path, text)) == ["A"]


def test_pin_past_the_edge_passes(tmp_path, sky130):
    text = _lef({"A": [("met2", (-0.25, 4.0, 0.1, 4.5))]}, [COVER])
    assert _checked(sky130, tmp_path, text).passed


# ----------------------------------------------------------------------
# From above
# ----------------------------------------------------------------------

def test_pin_open_from_above_passes(sky130):
    report = lef_access.check(sky130, CASES / "open_above.lef")
    assert report.passed
    assert [(access.layer, access.path) for access in report.access] == [("met3", "from above")]


def test_pin_covered_from_a_higher_layer_fails(sky130):
    report = lef_access.check(sky130, CASES / "covered_above.lef")
    assert _faulty(report) == ["A"]


def test_free_strip_of_least_width_passes_and_one_unit_less_fails(tmp_path, sky130):
    pin = {"A": [("met2", (4.0, 4.0, 5.0, 5.0))]}
    wide   = _lef(pin, [("met3", (4.0 + MET2_UM, 0.0, 10.0, 10.0))])
    narrow = _lef(pin, [("met3", (4.0 + MET2_UM - 0.001, 0.0, 10.0, 10.0))])
    assert _checked(sky130, tmp_path, wide, "wide.lef").passed
    assert _faulty(_checked(sky130, tmp_path, narrow, "narrow.lef")) == ["A"]


# The usable square is the pin's own least width, so a met3 pin needs more
# room than a met2 pin in the same gap.
def test_square_follows_the_pins_own_layer(tmp_path, sky130):
    gap = [("met4", (4.0 + (MET2_UM + MET3_UM) / 2, 0.0, 10.0, 10.0))]
    assert _checked(sky130, tmp_path, _lef({"A": [("met2", (4.0, 4.0, 5.0, 5.0))]}, gap), "two.lef").passed
    assert _faulty(_checked(sky130, tmp_path, _lef({"A": [("met3", (4.0, 4.0, 5.0, 5.0))]}, gap),
                            "three.lef")) == ["A"]


def test_obstruction_only_touching_the_free_square_passes(tmp_path, sky130):
    text = _lef({"A": [("met2", (4.0, 4.0, 4.0 + MET2_UM, 4.0 + MET2_UM))]},
                [("met3", (0.0, 0.0, 4.0, 10.0)), ("met3", (4.0 + MET2_UM, 0.0, 10.0, 10.0))])
    assert _checked(sky130, tmp_path, text).passed


def test_obstruction_below_the_pin_does_not_block(tmp_path, sky130):
    text = _lef({"A": [("met3", (4.0, 4.0, 5.0, 5.0))]}, [("met1", (0.0, 0.0, 10.0, 10.0)),
                                                        ("met2", (0.0, 0.0, 10.0, 10.0))])
    assert _checked(sky130, tmp_path, text).passed


def test_another_pin_above_blocks(tmp_path, sky130):
    text = _lef({"A": [("met2", (4.0, 4.0, 5.0, 5.0))],
                 "B": [("met3", (3.0, 3.0, 10.0, 6.0))]})
    report = _checked(sky130, tmp_path, text)
    assert _faulty(report) == ["A"]
    assert report.access[1].path == "boundary"


# A pin passes through its best layer, whichever order its shapes come in
@pytest.mark.parametrize("order", ["hidden first", "open first"])
def test_pin_with_one_open_layer_passes_in_either_order(tmp_path, sky130, order):
    hidden = ("met2", (4.0, 4.0, 5.0, 5.0))
    opened = ("met4", (4.0, 4.0, 5.0, 5.0))
    shapes = [hidden, opened] if order == "hidden first" else [opened, hidden]
    report = _checked(sky130, tmp_path, _lef({"A": shapes}, [COVER]))
    assert report.passed
    assert (report.access[0].layer, report.access[0].path) == ("met4", "from above")


def test_pin_hidden_on_every_layer_fails(tmp_path, sky130):
    shapes = [("met2", (4.0, 4.0, 5.0, 5.0)), ("met3", (4.0, 4.0, 5.0, 5.0))]
    text = _lef({"A": shapes}, [("met4", (0.0, 0.0, 10.0, 10.0))])
    assert _faulty(_checked(sky130, tmp_path, text)) == ["A"]


# ----------------------------------------------------------------------
# Files that fail
# ----------------------------------------------------------------------

def test_missing_lef_fails(tmp_path, sky130):
    with pytest.raises(lef_access.LefAccessError, match="no such LEF file"):
        lef_access.check(sky130, tmp_path / "absent.lef")


def test_garbled_lef_fails(sky130):
    with pytest.raises(lef_access.LefAccessError, match=r"garbled.lef:17: '4.0O0' is not a number"):
        lef_access.check(sky130, CASES / "garbled.lef")


def _edited(old, new):
    text = (CASES / "at_boundary.lef").read_text()
    assert old in text
    return text.replace(old, new, 1)


@pytest.mark.parametrize("old, new, message", [
    ("        RECT", "        RECTANGLE", "cannot read 'RECTANGLE"),
    ("    USE SIGNAL ;", "    USE SIGNAL", "expected USE"),
    ("      LAYER met2 ;", "      LAYER metal2 ;", "layer metal2 is not a LEF layer"),
    ("RECT 0.000 4.000 0.500", "RECT 0.0005 4.000 0.500", "off the 0.001 um database grid"),
    ("RECT 0.000 4.000 0.500 4.500", "RECT 0.500 4.000 0.000 4.500", "corners are swapped"),
    ("  SIZE 10.000 BY 10.000 ;\n", "", "has no SIZE"),
    ("END LIBRARY\n", "", "no END LIBRARY"),
    ("END LIBRARY\n", "END LIBRARY\nMACRO other\n", "text after END LIBRARY"),
    ("  END A\n", "", "cannot read 'OBS' in PIN A"),
    ("  PIN A", "  PIN A\n  END A\n  PIN B", "PIN A has no shape"),
], ids=["keyword", "no semicolon", "layer", "off grid", "swapped", "no size", "no end", "after end",
        "open pin", "empty pin"])
def test_unreadable_line_fails(tmp_path, sky130, old, new, message):
    path = tmp_path / "probe.lef"
    path.write_text(_edited(old, new))
    with pytest.raises(lef_access.LefAccessError, match=message):
        lef_access.check(sky130, path)


def test_cut_off_lef_fails(tmp_path, sky130):
    lines = (CASES / "at_boundary.lef").read_text().splitlines(keepends=True)
    path = tmp_path / "probe.lef"
    path.write_text("".join(lines[:19]))
    with pytest.raises(lef_access.LefAccessError, match="ends inside MACRO"):
        lef_access.check(sky130, path)


def test_empty_lef_fails(tmp_path, sky130):
    path = tmp_path / "probe.lef"
    path.write_text("")
    with pytest.raises(lef_access.LefAccessError, match="no MACRO"):
        lef_access.check(sky130, path)


def test_binary_lef_fails(sky130):
    with pytest.raises(lef_access.LefAccessError, match="not a readable LEF file|cannot read"):
        lef_access.check(sky130, REPOSITORY / "tests" / "cases" / "garbled.gds")


def test_macro_without_an_expected_pin_fails(sky130):
    with pytest.raises(lef_access.LefAccessError, match="has no PIN B"):
        lef_access.check(sky130, CASES / "at_boundary.lef", ["A", "B"])


def test_macro_with_an_unexpected_pin_fails(tmp_path, sky130):
    path = tmp_path / "probe.lef"
    path.write_text(_lef({"A": [("met2", (0.0, 4.0, 0.5, 4.5))], "B": [("met2", (0.0, 6.0, 0.5, 6.5))]}))
    with pytest.raises(lef_access.LefAccessError, match="has PIN B, which is no port of A"):
        lef_access.check(sky130, path, ["A"])


# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------

def _run(*arguments):
    command = [sys.executable, "-m", "huetap.checks.lef_access", *arguments]
    return subprocess.run(command, cwd=REPOSITORY, capture_output=True, text=True)


def test_module_passes_a_reachable_pin():
    done = _run("--kit", "sky130", "--ports", "A", str(CASES / "at_boundary.lef"))
    assert done.returncode == 0, done.stderr
    assert "probe: A on met2" in done.stdout and "at the boundary" in done.stdout


def test_module_names_the_pin_without_access():
    done = _run("--kit", "sky130", "--ports", "A", str(CASES / "short_of_boundary.lef"))
    assert done.returncode == 1
    assert "lef_access: FAIL: probe: pin A has no access" in done.stderr


@pytest.mark.parametrize("name", ["absent.lef", "garbled.lef"])
def test_module_fails_on_a_missing_or_garbled_file(name):
    done = _run("--kit", "sky130", "--ports", "A", str(CASES / name))
    assert done.returncode == 1
    assert "lef_access: FAIL:" in done.stderr


def test_module_wants_the_sampler_ports_by_default():
    done = _run("--kit", "sky130", str(CASES / "at_boundary.lef"))
    assert done.returncode == 1
    assert "has no PIN IN, HOLD" in done.stderr


def test_module_fails_on_unknown_kit():
    done = _run("--kit", "nokit", "--ports", "A", str(CASES / "at_boundary.lef"))
    assert done.returncode == 1
    assert "lef_access: FAIL:" in done.stderr


# ----------------------------------------------------------------------
# Sampler
# ----------------------------------------------------------------------

# The sampler is built afresh from the design record, so the labels in
# the block are judged whatever the committed view holds.
def test_built_sampler_lef_gives_every_pin_access(tmp_path, kit):
    record = sizing.size(kit, sizing.load_constants(kit))
    built, _ = layout.build(kit, record, "sampler")
    gds = tmp_path / "sampler.gds"
    built.write(str(gds))
    path = tmp_path / "sampler.lef"
    lef.write(kit, gds, path)

    report = lef_access.check(kit, path, netlist.SAMPLER_PORTS)
    assert report.passed, lef_access.faults(report)
    paths = {access.port: (access.layer, access.path) for access in report.access}
    _, _, plate_top = plate_layers(kit)
    assert paths["HOLD"] == (kit.lef_layers[plate_top], "from above")
    assert paths["SUB"] == (kit.lef_layers[kit.first_metal()], "boundary")


def test_committed_sampler_lef_gives_every_pin_access(kit):
    report = lef_access.check(kit, REPOSITORY / "views" / kit.name / "sampler.lef", netlist.SAMPLER_PORTS)
    assert report.passed, lef_access.faults(report)
