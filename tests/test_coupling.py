# ----------------------------------------------------------------------
# test_coupling.py    Tests of the extracted coupling report
# ----------------------------------------------------------------------

import copy
import json
import os
import pathlib
import re

import pytest

from huetap import kits, sizing
from huetap.measure import coupling
from toolbox import load_tool

CASES = pathlib.Path(__file__).parent / "cases" / "coupling"


@pytest.fixture(scope="module")
def pairs():
    return coupling.read_capacitors(CASES / "sampler.spice")


# ----------------------------------------------------------------------
# Netlist reading
# ----------------------------------------------------------------------

def test_both_orders_of_a_pair_are_summed(pairs):
    assert coupling._between(pairs, "hold", "s") == pytest.approx(0.02)
    assert coupling._between(pairs, "s", "hold") == pytest.approx(0.02)


def test_suffixes_and_exponents_read_alike(pairs):
    assert coupling._between(pairs, "s", "xswitch_m") == pytest.approx(4.0)
    assert coupling._between(pairs, "hold", "xswitch_m") == pytest.approx(4.0)
    assert coupling._between(pairs, "in", "hold") == pytest.approx(0.005)


def test_a_garbled_value_fails():
    with pytest.raises(coupling.CouplingError, match="not a capacitance"):
        coupling.read_capacitors(CASES / "garbled.spice")


def test_a_capacitor_without_value_fails():
    with pytest.raises(coupling.CouplingError, match="has no value"):
        coupling.read_capacitors(CASES / "no_value.spice")


def test_a_missing_netlist_fails(tmp_path):
    with pytest.raises(coupling.CouplingError, match="no extracted netlist"):
        coupling.read_capacitors(tmp_path / "absent.spice")


def test_a_netlist_without_capacitors_fails(tmp_path):
    empty = tmp_path / "empty.spice"
    empty.write_text(".subckt sampler IN HOLD\n.ends sampler\n")
    with pytest.raises(coupling.CouplingError, match="no capacitors"):
        coupling.read_capacitors(empty)


# ----------------------------------------------------------------------
# Budget parts
# ----------------------------------------------------------------------

def test_parts_match_the_hand_figures(pairs):
    # 4 fF from S to M and from M to HOLD, through 100 fF of CREF
    found = coupling.parts(pairs, 100.0)
    assert found["switch_straps"] == pytest.approx(4.0 * 4.0 / 108.0)
    assert found["follower_route"] == pytest.approx(0.025)
    assert found["substrate"] == pytest.approx(0.12)


def test_a_larger_cref_divides_the_straps_more(pairs):
    small = coupling.parts(pairs, 50.0)["switch_straps"]
    large = coupling.parts(pairs, 200.0)["switch_straps"]
    assert large < small


def test_a_missing_substrate_net_fails():
    pairs = coupling.read_capacitors(CASES / "no_substrate.spice")
    with pytest.raises(coupling.CouplingError, match="no capacitance on sub"):
        coupling.parts(pairs, 100.0)


def test_a_cref_that_is_not_positive_fails(pairs):
    with pytest.raises(coupling.CouplingError, match="not a capacitance"):
        coupling.parts(pairs, 0.0)


# ----------------------------------------------------------------------
# Model header
# ----------------------------------------------------------------------

@pytest.mark.parametrize("case, skew", [
    ("header_typical",              "typical"),
    ("header_high",                 "high"),
    ("header_low",                  "low"),
    ("header_commented",            "low"),
    ("header_sg13g2_typical",       "typical"),
    ("header_sg13g2_low",           "low"),
    ("header_sg13g2_high_mismatch", "high"),
])
def test_header_gives_the_mim_skew(case, skew):
    assert coupling.read_skew(CASES / f"{case}.spice") == skew


def test_skews_follow_the_sky130_mim_density(sky130):
    # The corner files' own MIM area density, against the kit table
    folder = pathlib.Path(os.environ["PDK_ROOT"], "sky130A/libs.tech/combined/continuous")
    for word in ("nom", "high", "low"):
        text = (folder / f"parameters_cap_{word}.spice").read_text()
        base, step = re.search(r"sw_cap_mim_ca = \{([-+.\deE]+)\+corner_factor\*([-+.\deE]+)\}", text).groups()
        density = (float(base) + float(step)) * 1e15
        assert density == pytest.approx(sky130.mim["area_ff_um2"][coupling.SKEWS[word]], rel=0.005)


def test_skews_follow_the_sg13g2_cap_sections():
    text = pathlib.Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib").read_text()
    scale = {}
    for word in ("typ", "bcs", "wcs"):
        scale[word] = float(re.search(rf"\.LIB cap_{word}\n\.param cap_carea = (?:([\d.]+)\*)?", text)[1] or 1.0)
    by_skew = {coupling.SKEWS[word]: value for word, value in scale.items()}
    assert by_skew["low"] < by_skew["typical"] < by_skew["high"]


@pytest.mark.parametrize("case, message", [
    ("header_no_capacitor",         "header_no_capacitor.spice names no capacitor corner"),
    ("header_two_corners",          "more than one capacitor corner"),
    ("header_misspelt",             "parameters_cap_hihg.spice' names no capacitor corner that"),
    ("header_extra_word",           "parameters_cap_low.spice low' names no capacitor corner that"),
    ("header_sg13g2_no_section",    "cornerCAP.lib' names no capacitor corner that"),
    ("header_sg13g2_statistical",   "cap_typ_stat' names no capacitor corner that"),
])
def test_an_unreadable_capacitor_corner_fails(case, message):
    with pytest.raises(coupling.CouplingError, match=re.escape(message)):
        coupling.read_skew(CASES / f"{case}.spice")


def test_two_corners_fail_in_either_order(tmp_path):
    lines = (CASES / "header_two_corners.spice").read_text().splitlines()
    swapped = tmp_path / "swapped.spice"
    swapped.write_text("\n".join([lines[0], lines[1], lines[4], lines[3], lines[2]]) + "\n")
    with pytest.raises(coupling.CouplingError, match="more than one capacitor corner"):
        coupling.read_skew(swapped)


def test_a_bare_include_fails(tmp_path):
    bare = tmp_path / "bare.spice"
    bare.write_text((CASES / "header_low.spice").read_text() + ".include\n")
    with pytest.raises(coupling.CouplingError, match=".include names no file"):
        coupling.read_skew(bare)


def test_a_missing_header_fails(tmp_path):
    with pytest.raises(coupling.CouplingError, match="no model header at"):
        coupling.read_skew(tmp_path / "absent.spice")
    with pytest.raises(coupling.CouplingError, match="no model header at"):
        coupling.read_skew(tmp_path)
    with pytest.raises(coupling.CouplingError, match="SIGNOFF_HEADER is not set"):
        coupling.read_skew(None)


def test_an_unreadable_header_fails(tmp_path):
    binary = tmp_path / "binary.spice"
    binary.write_bytes(b"* header\n.include /pdk/parameters_cap_\xff.spice\n")
    with pytest.raises(coupling.CouplingError, match="can't be read"):
        coupling.read_skew(binary)


# ----------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------

def test_report_takes_cref_at_the_corner_skew(sky130, sky130_record, pairs):
    skew = coupling.read_skew(CASES / "header_low.spice")
    lines = coupling.report(sky130, sky130_record, pairs, skew)
    reference = sizing.mim_ff(sky130, sky130_record["switch"]["reference"]["units"], "low")
    straps = 16.0 / (reference + 8.0)
    assert f"coupling_straps_ff    = {straps:.5f}" in lines
    assert f"coupling_total_ff     = {straps + 0.025 + 0.12:.5f}" in lines


@pytest.mark.parametrize("case, skew", [("header_typical", "typical"), ("header_high", "high"), ("header_low", "low")])
def test_report_at_each_skew_matches_the_hand_figure(sky130, sky130_record, pairs, case, skew):
    units = sky130_record["switch"]["reference"]["units"]
    side = sky130.switch["mim_unit_um"] + kits.side_offset_um(sky130.mim, skew)
    reference = units * (sky130.mim["area_ff_um2"][skew] * side ** 2 + sky130.mim["perimeter_ff_um"][skew] * 4 * side)
    lines = coupling.report(sky130, sky130_record, pairs, coupling.read_skew(CASES / f"{case}.spice"))
    assert f"coupling_straps_ff    = {16.0 / (reference + 8.0):.5f}" in lines


def test_a_larger_mim_skew_gives_smaller_straps(sky130, sky130_record, pairs):
    def straps(skew):
        line = next(line for line in coupling.report(sky130, sky130_record, pairs, skew) if line.startswith("coupling_straps_ff"))
        return float(line.split("=")[1])
    assert straps("high") < straps("typical") < straps("low")


def test_report_of_an_unknown_skew_fails(sky130, sky130_record, pairs):
    with pytest.raises(coupling.CouplingError, match="no MIM skew 'nom'"):
        coupling.report(sky130, sky130_record, pairs, "nom")


def test_report_on_a_kit_without_mim_table_fails(sky130, sky130_record, pairs):
    bare = copy.copy(sky130)
    bare.mim = None
    with pytest.raises(coupling.CouplingError, match="no MIM table"):
        coupling.report(bare, sky130_record, pairs, "typical")


def test_report_of_a_single_switch_fails(sky130, sky130_record, pairs):
    single = copy.deepcopy(sky130_record)
    single["switch"]["topology"] = "single"
    with pytest.raises(coupling.CouplingError, match="reads a T-switch"):
        coupling.report(sky130, single, pairs, "typical")


# ----------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------

@pytest.fixture
def record_file(sky130_record, tmp_path):
    path = tmp_path / "record.json"
    path.write_text(json.dumps(sky130_record))
    return path


def _command(monkeypatch, capsys, record_file, corner, header):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CASES / "sampler.spice"))
    monkeypatch.setenv("SIGNOFF_CORNER", corner)
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    coupling.main(["--kit", "sky130", "--record", str(record_file)])
    return capsys.readouterr().out


def test_an_unlisted_corner_reads_its_skew_from_the_header(sky130, sky130_record, monkeypatch, capsys, record_file):
    # The kit's passive table covers ff_cold_high but not sf_cold_mid
    assert "sf_cold_mid" not in sky130.passives
    listed = _command(monkeypatch, capsys, record_file, "ff_cold_high", CASES / "header_low.spice")
    unlisted = _command(monkeypatch, capsys, record_file, "sf_cold_mid", CASES / "header_low.spice")
    assert unlisted == listed

    # CREF as the passive table sets it at ff_cold_high
    units = sky130_record["switch"]["reference"]["units"]
    reference = sizing.mim_ff(sky130, units, sky130.passives["ff_cold_high"])
    straps = 16.0 / (reference + 8.0)
    assert f"coupling_total_ff     = {straps + 0.025 + 0.12:.5f}" in unlisted.splitlines()


def test_the_command_follows_the_header_not_the_corner_name(monkeypatch, capsys, record_file):
    low = _command(monkeypatch, capsys, record_file, "ff_cold_high", CASES / "header_low.spice")
    high = _command(monkeypatch, capsys, record_file, "ff_cold_high", CASES / "header_high.spice")
    assert low != high


def test_command_without_header_fails(monkeypatch, record_file):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CASES / "sampler.spice"))
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(SystemExit, match="SIGNOFF_HEADER is not set"):
        coupling.main(["--kit", "sky130", "--record", str(record_file)])


@pytest.mark.parametrize("case", ["header_no_capacitor", "header_misspelt", "absent"])
def test_command_with_an_unreadable_header_fails(monkeypatch, capsys, record_file, case):
    with pytest.raises(SystemExit) as failure:
        _command(monkeypatch, capsys, record_file, "tt", CASES / f"{case}.spice")
    assert str(failure.value.code).startswith("coupling: ")
    assert "coupling_total_ff" not in capsys.readouterr().out


def test_command_without_netlist_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    with pytest.raises(SystemExit, match="no netlist given"):
        coupling.main(["--kit", "sky130", "--record", "build/sky130/record.json"])


# ----------------------------------------------------------------------
# Wiring on the track path
# ----------------------------------------------------------------------

def test_wiring_sums_each_net_and_leaves_out_cb_plates():
    tool = load_tool("wiring_caps")
    found = tool.wiring_ff(coupling.read_capacitors(CASES / "wiring.spice"))
    assert found == pytest.approx({"S": 19.0, "BOT": 25.0, "HOLD": 24.0, "M": 11.0})


def test_wiring_of_a_netlist_without_bot_fails():
    tool = load_tool("wiring_caps")
    with pytest.raises(coupling.CouplingError, match="no capacitance on bot"):
        tool.wiring_ff(coupling.read_capacitors(CASES / "sampler.spice"))
