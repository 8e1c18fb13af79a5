# ----------------------------------------------------------------------
# test_gate_caps.py    Switch gate capacitance per area and per edge
# ----------------------------------------------------------------------

import os
import pathlib
import re
import shutil

import pytest
from toolbox import load_tool

from huetap import kits, spice

tool = load_tool("gate_caps")

EPSILON_OXIDE_FF_UM = 3.9 * 8.8541878e-3


# ----------------------------------------------------------------------
# Straight line through two lengths
# ----------------------------------------------------------------------

def test_fit_by_hand():
    # 3.252 fF over 2 um x 0.13 um; 1.97775 fF/um less 0.13 x 12.5077, halved
    gate, overlap = tool.fit(2.0, (0.13, 3.9555), (0.26, 7.2075))
    assert gate == pytest.approx(12.5077, rel=1e-4)
    assert overlap == pytest.approx(0.17588, rel=1e-3)


def test_lengths_in_the_wrong_order_fail():
    with pytest.raises(tool.GateError, match="not longer"):
        tool.fit(2.0, (0.26, 7.2075), (0.13, 3.9555))


def test_equal_lengths_fail():
    with pytest.raises(tool.GateError, match="not longer"):
        tool.fit(2.0, (0.13, 3.9555), (0.13, 7.2075))


@pytest.mark.parametrize("short, long", [
    ((0.13, 7.2075), (0.26, 3.9555)),
    ((0.13, 1.0), (0.26, 7.2075)),
])
def test_no_positive_figures_fail(short, long):
    with pytest.raises(tool.GateError, match="no positive"):
        tool.fit(2.0, short, long)


# ----------------------------------------------------------------------
# Deck and printed figures
# ----------------------------------------------------------------------

def test_decks_carry_each_kit_units(sky130, sg13g2):
    text = tool.deck(sg13g2, "tt", 1.056)
    assert "Xg1 0 g1 0 0 sg13_lv_nmos w=2.0u l=0.13u" in text
    assert "Xg4 0 g4 0 0 sg13_lv_nmos w=2.0u l=0.52u" in text
    assert "Vg2 g2 0 dc 1.056 ac 1" in text
    assert "mos_tt" in text
    text = tool.deck(sky130, "ss_hot_low", 1.584)
    assert "Xg2 0 g2 0 0 sky130_fd_pr__nfet_01v8 w=3.0 l=0.3\n" in text
    assert ".temp 125" in text


def _printed(monkeypatch, output):
    monkeypatch.setattr(spice, "run", lambda kit, folder, name, deck: output)


def test_figures_from_printed_capacitances(sg13g2, monkeypatch, tmp_path):
    _printed(monkeypatch, "cg1 = 3.9555e-15\ncg2 = 7.2075e-15\ncg4 = 1.37239e-14\n")
    result = tool.figures(sg13g2, "tt", 1.056, work=tmp_path)
    assert result["gate_ff_um2"] == pytest.approx(12.5077, rel=1e-4)
    assert result["longest_error"] == pytest.approx(-0.0009, abs=1e-4)


@pytest.mark.parametrize("output, message", [
    ("cg1 = 3.9555e-15\ncg2 = 7.2075e-15\n", "1 figures not printed, first cg4"),
    ("cg1 = 3.9555e-15\ncg2 = nan\ncg4 = 1.37239e-14\n", "cg2 is not finite"),
    ("", "3 figures not printed"),
])
def test_missing_or_garbled_figures_fail(sg13g2, monkeypatch, tmp_path, output, message):
    _printed(monkeypatch, output)
    with pytest.raises(spice.SpiceError, match=message):
        tool.figures(sg13g2, "tt", 1.056, work=tmp_path)


def _gate_drive(monkeypatch, kit, argv):
    seen = {}

    def figures(kit, corner, gate_v):
        seen["gate_v"] = gate_v
        raise tool.GateError("stopped after the gate drive")

    monkeypatch.setattr(tool.kits, "load", lambda name: kit)
    monkeypatch.setattr(tool, "figures", figures)
    with pytest.raises(SystemExit, match="stopped after the gate drive"):
        tool.main(["--kit", kit.name, *argv])
    return seen["gate_v"]


def test_the_gate_drive_comes_from_the_boost_target(sg13g2, monkeypatch):
    monkeypatch.setattr(sg13g2, "switch", {"boost_target": 0.88})
    assert _gate_drive(monkeypatch, sg13g2, []) == pytest.approx(0.88 * 1.2)
    assert _gate_drive(monkeypatch, sg13g2, ["--boost", "0.75"]) == pytest.approx(0.75 * 1.2)


def test_a_kit_without_boost_target_needs_one(sg13g2, monkeypatch):
    monkeypatch.setattr(sg13g2, "switch", None)
    monkeypatch.setattr(tool.kits, "load", lambda name: sg13g2)
    with pytest.raises(SystemExit, match="has no boost target"):
        tool.main(["--kit", "sg13g2"])


# ----------------------------------------------------------------------
# ngspice against the models' own figures
# ----------------------------------------------------------------------

# Each kit's oxide thickness: toxe of the SKY130 nfet and toxo of the
# SG13G2 PSP nmos. Poly depletion and the inversion layer's depth hold
# the fitted area figure a little below the oxide's own.
OXIDE_NM = {"sky130": 4.148, "sg13g2": 2.2404}

# Operating-point outputs whose sum is the whole gate capacitance
OPERATING = {
    "sky130": ("@m.xg1.msky130_fd_pr__nfet_01v8", ("cgg", "cgso", "cgdo")),
    "sg13g2": ("@n.xg1.nsg13_lv_nmos", ("cgg", "cgsol", "cgdol")),
}


@pytest.fixture(scope="module", params=["sky130", "sg13g2"])
def simulated(request, tmp_path_factory):
    assert shutil.which("ngspice"), "ngspice is not on PATH; the gate cases cannot run"
    kit = kits.load(request.param)
    gate_v = 0.88 * kit.supply["vdd_nominal"]
    work = tmp_path_factory.mktemp(f"gate_{kit.name}")
    return kit, gate_v, work, tool.figures(kit, "tt", gate_v, work=work)


def test_area_figure_sits_below_the_oxide(simulated):
    kit, _, _, result = simulated
    oxide = EPSILON_OXIDE_FF_UM / (OXIDE_NM[kit.name] * 1e-3)
    assert 0.75 * oxide < result["gate_ff_um2"] < oxide


def test_operating_point_gives_the_same_gate(simulated):
    kit, gate_v, work, result = simulated
    instance, outputs = OPERATING[kit.name]
    text = tool.deck(kit, "tt", gate_v)
    text = re.sub(r"\.control.*\.endc", spice.control(["op", *[f"print {instance}[{name}]" for name in outputs]]),
                  text, flags=re.S)
    output = spice.run(kit, pathlib.Path(work) / "op", "op", text)
    found = spice.values(output, [f"{instance}[{name}]" for name in outputs], where="gate operating point")
    assert sum(found.values()) * 1e15 == pytest.approx(result["points"][0][1], rel=0.005)


def test_the_sg13g2_model_file_has_the_oxide():
    text = pathlib.Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moslv_parm.lib").read_text()
    assert "toxo          =  '2.2404e-09*sg13g2_lv_nmos_toxo'" in text


def test_kit_table_holds_the_measured_gate(simulated):
    kit, _, _, result = simulated
    assert kit.switch["gate_ff_um2"] == pytest.approx(result["gate_ff_um2"], rel=0.02)
    assert kit.switch["overlap_ff_um"] == pytest.approx(result["overlap_ff_um"], rel=0.02)
