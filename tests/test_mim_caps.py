# ----------------------------------------------------------------------
# test_mim_caps.py    MIM area and perimeter figures by capacitor corner
# ----------------------------------------------------------------------

import os
import pathlib
import shutil

import pytest
from toolbox import load_tool

from huetap import kits, spice

tool = load_tool("mim_caps")


# ----------------------------------------------------------------------
# Figures by hand
# ----------------------------------------------------------------------

def test_capacitance_by_hand():
    # 1.5 x 25 + 0.04 x 20, 2 x 4.975^2 + 0.19 x 4 x 4.975, and 2 x 5.15^2
    assert tool.capacitance(1.5, 0.04, 0.0, 5.0, 5.0) == pytest.approx(38.3)
    assert tool.capacitance(2.0, 0.19, -0.025, 5.0, 5.0) == pytest.approx(53.28225)
    assert tool.capacitance(2.0, 0.0, 0.15, 5.0, 5.0) == pytest.approx(53.045)


@pytest.mark.parametrize("errors", [[0.003, -0.008, 0.001], [-0.008, 0.003, 0.001], [0.001, 0.003, -0.008]])
def test_worst_keeps_the_largest_size_and_its_sign(errors):
    assert tool.worst(errors) == -0.008


def test_fit_by_hand():
    assert tool.fit(0.0, (5.0, 38.3), (10.0, 151.6)) == pytest.approx((1.5, 0.04))
    small = tool.capacitance(2.0, 0.19, -0.025, 5.0, 5.0)
    large = tool.capacitance(2.0, 0.19, -0.025, 10.0, 10.0)
    assert tool.fit(-0.025, (5.0, small), (10.0, large)) == pytest.approx((2.0, 0.19))


@pytest.mark.parametrize("small, large", [
    ((10.0, 151.6), (5.0, 38.3)),
    ((5.0, 38.3), (5.0, 151.6)),
])
def test_squares_out_of_order_fail(small, large):
    with pytest.raises(tool.MimError, match="cannot set two figures"):
        tool.fit(0.0, small, large)


def test_no_positive_figures_fail():
    with pytest.raises(tool.MimError, match="give no area and perimeter"):
        tool.fit(0.0, (5.0, 38.3), (10.0, 30.0))


def _area_only(share):
    """Squares of 2 fF/um2 whose perimeter part is share of the small square."""
    small, large = 2.0 * 25.0, 2.0 * 100.0
    perimeter = share * small / 20.0
    return (5.0, small + 20.0 * perimeter), (10.0, large + 40.0 * perimeter)


@pytest.mark.parametrize("share, caught", [(-0.99e-5, False), (-1.01e-5, True)])
def test_a_negative_perimeter_within_the_printed_digits_is_zero(share, caught):
    if caught:
        with pytest.raises(tool.MimError, match="give no area and perimeter"):
            tool.fit(0.0, *_area_only(share))
    else:
        assert tool.fit(0.0, *_area_only(share)) == (pytest.approx(2.0), 0.0)


def test_a_small_positive_perimeter_is_kept():
    area, perimeter = tool.fit(0.0, *_area_only(0.5e-5))
    assert perimeter == pytest.approx(0.5e-5 * 50.0 / 20.0)


def test_deck_names_the_corner_section(sg13g2):
    text = tool.deck(sg13g2, "low")
    assert "cornerCAP.lib cap_bcs" in text
    assert "Xc0 p0 0 cap_cmim w=5u l=5u" in text
    assert "Xc2 p2 0 cap_cmim w=2u l=8u" in text


# ----------------------------------------------------------------------
# Checks on printed capacitances
# ----------------------------------------------------------------------

def _printed(monkeypatch, by_section):
    def run(kit, folder, name, deck):
        section = next(word for word in by_section if f" {word}\n" in deck)
        return by_section[section]
    monkeypatch.setattr(spice, "run", run)


def _output(*values_ff):
    return "".join(f"cm{i} = {value * 1e-15:.7e}\n" for i, value in enumerate(values_ff))


GOOD = {"cap_typ": _output(38.3, 151.6, 24.8),
        "cap_bcs": _output(34.55, 136.6, 22.4),
        "cap_wcs": _output(42.05, 166.6, 27.2)}


def test_figures_from_printed_capacitances(sg13g2, monkeypatch, tmp_path):
    monkeypatch.setattr(sg13g2, "mim", None)
    _printed(monkeypatch, GOOD)
    rows, problems = tool.figures(sg13g2, work=tmp_path)
    assert problems == []
    assert rows["high"]["area_ff_um2"] == pytest.approx(1.65)
    assert rows["low"]["perimeter_ff_um"] == pytest.approx(0.04)


@pytest.mark.parametrize("rectangle, caught", [(24.8 * 1.0049, False), (24.8 * 1.0051, True)])
def test_the_rectangle_check_limit(sg13g2, monkeypatch, tmp_path, rectangle, caught):
    monkeypatch.setattr(sg13g2, "mim", None)
    _printed(monkeypatch, dict(GOOD, cap_typ=_output(38.3, 151.6, rectangle)))
    _, problems = tool.figures(sg13g2, work=tmp_path)
    assert bool(problems) == caught
    if caught:
        assert problems == ["typical: the figures miss the 2 x 8 um rectangle by -0.51 %"]


@pytest.mark.parametrize("area", [
    {"typical": 1.5, "high": 1.65 * 1.006, "low": 1.35 * 0.992},
    {"typical": 1.5, "high": 1.65 * 0.992, "low": 1.35 * 1.006},
])
def test_a_kit_table_off_the_model_is_caught_in_either_order(sg13g2, monkeypatch, tmp_path, area):
    table = {"area_ff_um2": area, "perimeter_ff_um": {"typical": 0.04, "high": 0.04, "low": 0.04},
             "side_offset_um": 0.0}
    monkeypatch.setattr(sg13g2, "mim", table)
    _printed(monkeypatch, GOOD)
    _, problems = tool.figures(sg13g2, work=tmp_path)
    assert sorted(problem.split(":")[0] for problem in problems) == ["high", "low"]
    worst = {problem.split(":")[0]: float(problem.split("by ")[1].rstrip(" %")) for problem in problems}
    assert min(worst.values()) < -0.7


# Printed squares and rectangle of an area-only model whose side offset
# moves with the skew, as SKY130's does
SKEWED = {"tt": _output(53.045, 206.045, 35.045),
          "ll": _output(45.48438, 179.9634, 29.46438),
          "hh": _output(61.34736, 234.0609, 41.27736)}


def test_figures_take_the_side_offset_of_each_skew(sky130, monkeypatch, tmp_path):
    monkeypatch.setattr(sky130, "mim", None)
    _printed(monkeypatch, SKEWED)
    rows, problems = tool.figures(sky130, work=tmp_path)
    assert problems == []
    assert rows["low"]["area_ff_um2"] == pytest.approx(1.78, rel=1e-5)
    assert rows["high"]["area_ff_um2"] == pytest.approx(2.23, rel=1e-5)
    assert all(rows[skew]["perimeter_ff_um"] == 0.0 for skew in rows)


@pytest.mark.parametrize("offset, caught", [
    ({"typical": 0.15, "high": 0.245, "low": 0.055}, []),
    (0.15, ["high", "low"]),
    ({"typical": 0.15, "high": 0.055, "low": 0.245}, ["high", "low"]),
])
def test_a_kit_table_takes_its_own_offset_at_each_skew(sky130, monkeypatch, tmp_path, offset, caught):
    table = {"area_ff_um2": {"typical": 2.0, "high": 2.23, "low": 1.78},
             "perimeter_ff_um": {"typical": 0.0, "high": 0.0, "low": 0.0}, "side_offset_um": offset}
    monkeypatch.setattr(sky130, "mim", table)
    _printed(monkeypatch, SKEWED)
    _, problems = tool.figures(sky130, work=tmp_path)
    assert sorted(problem.split(":")[0] for problem in problems) == caught


def test_a_missing_figure_fails(sg13g2, monkeypatch, tmp_path):
    _printed(monkeypatch, dict(GOOD, cap_wcs=_output(42.05, 166.6)))
    with pytest.raises(spice.SpiceError, match="MIM capacitance at high: 1 figures not printed"):
        tool.figures(sg13g2, work=tmp_path)


def test_a_kit_without_corners_fails(sg13g2, monkeypatch):
    monkeypatch.delitem(tool.MODELS, "sg13g2")
    with pytest.raises(tool.MimError, match="no capacitor corners"):
        tool.figures(sg13g2)


# ----------------------------------------------------------------------
# ngspice against the model parameters
# ----------------------------------------------------------------------

# cornerCAP.lib scales cap_carea of 1.5e-15 by 0.9 at cap_bcs and 1.1 at
# cap_wcs; CJSW of 40e-18 is the same at every corner.
SG13G2_MODEL = {"typical": (1.5, 0.04), "low": (1.35, 0.04), "high": (1.65, 0.04)}


@pytest.fixture(scope="module")
def simulated(tmp_path_factory):
    assert shutil.which("ngspice"), "ngspice is not on PATH; the MIM cases cannot run"
    kit = kits.load("sg13g2")
    return kit, tool.figures(kit, work=tmp_path_factory.mktemp("mim"))


def test_sg13g2_figures_are_the_model_parameters(simulated):
    _, (rows, problems) = simulated
    for skew, (area, perimeter) in SG13G2_MODEL.items():
        assert rows[skew]["area_ff_um2"] == pytest.approx(area, rel=1e-3)
        assert rows[skew]["perimeter_ff_um"] == pytest.approx(perimeter, rel=1e-2)
        assert max(abs(error) for error in rows[skew]["errors"]) < 1e-3


def test_sg13g2_kit_table_follows_the_model(simulated):
    kit, (rows, problems) = simulated
    assert problems == []


# The SKY130 parameter files set sw_cap_mim_ca to 2.0e-15, less 0.22e-15
# at cap_low and plus 0.23e-15 at cap_high, and sw_cap_mim_dw to 0.15 um
# less and plus 95 nm. The model has no perimeter term.
SKY130_MODEL = {"typical": (2.0, 0.15), "low": (1.78, 0.055), "high": (2.23, 0.245)}


@pytest.fixture(scope="module")
def sky130_simulated(tmp_path_factory):
    assert shutil.which("ngspice"), "ngspice is not on PATH; the MIM cases cannot run"
    kit = kits.load("sky130")
    return kit, tool.figures(kit, work=tmp_path_factory.mktemp("mim"))


def test_sky130_figures_are_the_model_parameters(sky130_simulated):
    _, (rows, problems) = sky130_simulated
    for skew, (area, offset) in SKY130_MODEL.items():
        assert tool.MODELS["sky130"]["side_offset_um"][skew] == offset
        assert rows[skew]["area_ff_um2"] == pytest.approx(area, rel=1e-4)
        assert rows[skew]["perimeter_ff_um"] == pytest.approx(0.0, abs=1e-4)
        assert max(abs(error) for error in rows[skew]["errors"]) < 1e-4


@pytest.mark.parametrize("name, line", [
    ("nom",  "sw_cap_mim_dw = {1.5e-07+corner_factor*0.0}"),
    ("low",  "sw_cap_mim_dw = {1.5e-07+corner_factor*-9.499999999999999e-08}"),
    ("high", "sw_cap_mim_dw = {1.5e-07+corner_factor*9.499999999999999e-08}"),
])
def test_the_sky130_parameter_files_have_the_side_offset(name, line):
    # The two squares absorb a wrong side offset into the perimeter figure
    # and the rectangle moves by under 0.1 %, so the offset is held here.
    folder = pathlib.Path(os.environ["PDK_ROOT"], "sky130A/libs.tech/combined/continuous")
    assert line in (folder / f"parameters_cap_{name}.spice").read_text()


def test_sky130_kit_table_follows_the_model(sky130_simulated):
    _, (rows, problems) = sky130_simulated
    assert problems == []


# ----------------------------------------------------------------------
# Kit table form
# ----------------------------------------------------------------------

AREA      = {"typical": 2.0, "high": 2.23, "low": 1.78}
PERIMETER = {"typical": 0.0, "high": 0.0, "low": 0.0}


@pytest.mark.parametrize("offset", [0.0, -0.025, {"typical": 0.15, "high": 0.245, "low": 0.055}])
def test_kit_takes_one_offset_or_one_per_skew(offset):
    table = kits._mim("test", {"area_ff_um2": AREA, "perimeter_ff_um": PERIMETER, "side_offset_um": offset})
    expected = offset if not isinstance(offset, dict) else offset["low"]
    assert kits.side_offset_um(table, "low") == expected


@pytest.mark.parametrize("table, word", [
    ({"area_ff_um2": AREA, "perimeter_ff_um": PERIMETER}, "side_offset_um"),
    ({"area_ff_um2": AREA, "perimeter_ff_um": PERIMETER, "side_offset_um": "0.15"}, "side_offset_um"),
    ({"area_ff_um2": AREA, "perimeter_ff_um": PERIMETER, "side_offset_um": float("nan")}, "side_offset_um"),
    ({"area_ff_um2": AREA, "perimeter_ff_um": PERIMETER,
      "side_offset_um": {"typical": 0.15, "high": 0.245}}, "side_offset_um"),
    ({"area_ff_um2": AREA, "perimeter_ff_um": {"typical": 0.0, "high": 0.0}, "side_offset_um": 0.0},
     "perimeter_ff_um"),
    ({"area_ff_um2": dict(AREA, low=-1.78), "perimeter_ff_um": PERIMETER, "side_offset_um": 0.0},
     "area_ff_um2"),
    ({"area_ff_um2": 2.0, "perimeter_ff_um": PERIMETER, "side_offset_um": 0.0}, "area_ff_um2"),
])
def test_kit_refuses_a_garbled_mim_table(table, word):
    with pytest.raises(kits.KitError, match=f"kit test MIM {word} is not"):
        kits._mim("test", table)


def test_kit_refuses_a_mim_entry_that_is_no_table():
    with pytest.raises(kits.KitError, match="kit test MIM is not a table"):
        kits._mim("test", [2.0, 0.0, 0.15])
