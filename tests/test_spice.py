# ----------------------------------------------------------------------
# test_spice.py    Printed ngspice figures and deck parts
# ----------------------------------------------------------------------

import pytest

from huetap import kits, spice

OUTPUT = """
Doing analysis at TEMP = 27.000000
gm                  =  2.365000e-03
i(vdd)              = -2.364000e-04
"""


def test_values_reads_named_figures():
    found = spice.values(OUTPUT, ["gm", "i(vdd)"])
    assert found == {"gm": 2.365e-03, "i(vdd)": -2.364e-04}


def test_missing_figure_fails():
    with pytest.raises(spice.SpiceError, match="not printed, first bandwidth"):
        spice.values(OUTPUT, ["gm", "bandwidth"])


def test_garbled_figure_fails():
    with pytest.raises(spice.SpiceError, match="not printed, first gm"):
        spice.values("gm = 2.3e-03x\n", ["gm"])


@pytest.mark.parametrize("text", ["nan", "inf"])
def test_non_finite_figure_fails(text):
    with pytest.raises(spice.SpiceError, match="not finite"):
        spice.values(f"gm = {text}\n", ["gm"])


def test_empty_output_fails():
    with pytest.raises(spice.SpiceError, match="not printed"):
        spice.values("", ["gm"])


def test_unknown_process_fails():
    with pytest.raises(spice.SpiceError, match="no model section for process 'nocorner'"):
        spice.library(kits.load("sky130"), "nocorner")


def test_failing_deck_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="ngspice exited"):
        spice.run(kits.load("sky130"), tmp_path, "broken", "broken deck\nX1 a b nomodel\n.end\n")


# ----------------------------------------------------------------------
# Passive library
# ----------------------------------------------------------------------

def test_kit_with_passives_in_its_process_library_adds_none():
    assert spice.passive_library(kits.load("sky130"), "high") is None


@pytest.mark.parametrize("skew, section", [("typical", "cap_typ"), ("high", "cap_wcs"), ("low", "cap_bcs")])
def test_sg13g2_passives_follow_the_skew(skew, section):
    line = spice.passive_library(kits.load("sg13g2"), skew)
    assert line.startswith(".lib $PDK_ROOT/ihp-sg13g2/") and line.endswith(f"cornerCAP.lib {section}")


def test_unknown_passive_skew_fails():
    with pytest.raises(spice.SpiceError, match="no passive section for skew 'noskew'"):
        spice.passive_library(kits.load("sg13g2"), "noskew")


def test_missing_passive_library_fails():
    kit = kits.load("sg13g2")
    kit.simulation["passives"] = dict(kit.simulation["passives"], library="$PDK_ROOT/nokit/cornerCAP.lib")
    with pytest.raises(spice.SpiceError, match="passive library .* does not exist"):
        spice.passive_library(kit, "typical")
