# ----------------------------------------------------------------------
# test_stress.py    Tests of the device stress bench
# ----------------------------------------------------------------------

import os
import pathlib
import re

import numpy
import pytest

from huetap import kits, spice
from huetap.checks import stress

REPOSITORY = pathlib.Path(__file__).resolve().parents[1]
CASES      = REPOSITORY / "tests" / "cases"
INVERTER   = CASES / "stress_inverter.spice"
PUMP       = CASES / "stress_pump.spice"
GARBLED    = CASES / "stress_garbled.spice"
SOA        = CASES / "stress_soa.lib"
SOA_BAD    = CASES / "stress_soa_garbled.lib"
SOA_NONE   = CASES / "stress_soa_none.lib"

LIMIT_V    = 1.98
STATED_V   = 1.6
VTH_V      = 0.7
JOBS       = min(len(stress.CASES), os.cpu_count() or 1)

PMOS = "sky130_fd_pr__pfet_01v8"
NMOS = "sky130_fd_pr__nfet_01v8"
MIM  = "sky130_fd_pr__cap_mim_m3_1"


@pytest.fixture
def kit():
    return kits.load("sky130")


def _kit(models, files=(SOA,)):
    """A SKY130 kit, named nokit, whose limits are stated by the given cards."""
    kit = kits.load("sky130")
    kit.name = "nokit"
    kit.safe_operating_area = {"files": [str(path) for path in files], "models": models}
    return kit


def _cards(suffix):
    return {"nmos": [f"stress_nmos_{suffix}"], "pmos": [f"stress_pmos_{suffix}"]}


def _supply_limits():
    return {kind: {pair: stress.Limit(LIMIT_V, "vdd_high") for pair in stress.PAIRS}
            for kind in ("nmos", "pmos")}


def _device(kind="nmos", main=False, name="XDUT.XN"):
    return stress.Device(name, kind, ("d", "g", "s", "b"), main)


def _terminals(points=4, **levels):
    """Terminal waveforms in volts, each a level or a list over the points."""
    terminals = {}
    for terminal in "dgsb":
        level = levels.get(terminal, 0.0)
        terminals[terminal] = numpy.broadcast_to(numpy.asarray(level, dtype=float),
                                                 (points,)).copy()
    return terminals


def _time(points=4):
    return numpy.arange(points) * 1e-9


def _faults(device, terminals, vth=None, case="case", limits=None):
    limits  = limits or _supply_limits()
    time    = _time(len(terminals["d"]))
    figures = stress.measure(device, time, terminals, limits, vth, case)
    return stress.faults(device, figures, limits), figures


# ----------------------------------------------------------------------
# Terminal pairs
# ----------------------------------------------------------------------

def _pair_levels(kind, pair, value):
    # The pair's own terminals at value and 0 and the others half way,
    # with the bulk at the rail that keeps both junctions reversed.
    first, second = stress.PAIRS[pair]
    levels = {terminal: value / 2 for terminal in "dgsb"}
    levels[first], levels[second] = value, 0.0
    if kind == "nmos":
        levels["b"] = 0.0
    elif second == "b":
        levels[first], levels["b"] = 0.0, value
    else:
        levels["b"] = value
    return levels


@pytest.mark.parametrize("pair", list(stress.PAIRS))
@pytest.mark.parametrize("kind", ["nmos", "pmos"])
def test_pair_just_past_the_limit_fails(kind, pair):
    found, _ = _faults(_device(kind), _terminals(**_pair_levels(kind, pair, 1.981)))
    assert any(fault.startswith(f"XDUT.XN {pair} 1.981 V above 1.980 V, case at")
               for fault in found), found
    assert not any("junction" in fault for fault in found)


@pytest.mark.parametrize("pair", list(stress.PAIRS))
@pytest.mark.parametrize("kind", ["nmos", "pmos"])
def test_pair_just_inside_the_limit_passes(kind, pair):
    found, figures = _faults(_device(kind), _terminals(**_pair_levels(kind, pair, 1.979)))
    assert found == []
    assert figures.pairs[pair].value == pytest.approx(1.979)


def test_pair_is_the_absolute_difference():
    found, figures = _faults(_device(), _terminals(g=0.0, s=1.981, d=1.0, b=0.0))
    assert figures.pairs["gs"].value == pytest.approx(1.981)
    assert any(fault.startswith("XDUT.XN gs 1.981 V") for fault in found)


def test_rail_within_solver_noise_passes():
    found, _ = _faults(_device(), _terminals(d=1.9800004, g=0.0, s=0.0, b=0.0))
    assert found == []


@pytest.mark.parametrize("values, index", [([1.2, 1.5, 1.0, 0.9], 1), ([0.9, 1.0, 1.5, 1.2], 2)])
def test_pair_peak_and_its_time(values, index):
    figures = stress.measure(_device(), _time(), _terminals(g=values), _supply_limits(),
                             None, "case")
    assert figures.pairs["gs"].value == 1.5
    assert figures.pairs["gs"].time == _time()[index]


# ----------------------------------------------------------------------
# Junctions
# ----------------------------------------------------------------------

@pytest.mark.parametrize("terminal", ["d", "s"])
def test_nmos_junction_just_past_forward_fails(terminal):
    levels = {"d": 1.0, "s": 1.0, "g": 1.0, "b": 1.0}
    levels[terminal] = 1.0 - 0.301
    found, _ = _faults(_device("nmos"), _terminals(**levels))
    assert found == [f"XDUT.XN junction forward-biased by 0.301 V, above 0.300 V, case at 0.000 ns"]


@pytest.mark.parametrize("terminal", ["d", "s"])
def test_pmos_junction_just_past_forward_fails(terminal):
    levels = {"d": 1.0, "s": 1.0, "g": 1.0, "b": 1.0}
    levels[terminal] = 1.301
    found, _ = _faults(_device("pmos"), _terminals(**levels))
    assert found == [f"XDUT.XN junction forward-biased by 0.301 V, above 0.300 V, case at 0.000 ns"]


@pytest.mark.parametrize("kind, offset", [("nmos", -0.299), ("pmos", 0.299)])
@pytest.mark.parametrize("terminal", ["d", "s"])
def test_junction_just_inside_forward_passes(kind, offset, terminal):
    levels = {"d": 1.0, "s": 1.0, "g": 1.0, "b": 1.0}
    levels[terminal] = 1.0 + offset
    found, figures = _faults(_device(kind), _terminals(**levels))
    assert found == []
    assert figures.forward.value == pytest.approx(0.299)


@pytest.mark.parametrize("kind, bulk", [("nmos", 0.0), ("pmos", 1.98)])
def test_reverse_bias_is_not_forward(kind, bulk):
    _, figures = _faults(_device(kind), _terminals(d=1.0, s=1.0, g=1.0, b=bulk))
    assert figures.forward.value == pytest.approx(-abs(1.0 - bulk))


@pytest.mark.parametrize("drain, source, expected", [(0.8, 0.6, 0.4), (0.6, 0.8, 0.4),
                                                     (0.9, 0.7, 0.3), (0.7, 0.9, 0.3)])
def test_forward_takes_the_larger_junction(drain, source, expected):
    _, figures = _faults(_device("nmos"), _terminals(d=drain, s=source, g=0.0, b=1.0))
    assert figures.forward.value == pytest.approx(1.0 - min(drain, source))
    assert figures.forward.value == pytest.approx(expected)


# ----------------------------------------------------------------------
# Main switch exception
# ----------------------------------------------------------------------

def test_main_switch_gate_bulk_while_inverted_is_reported():
    main = _device(main=True, name="XDUT.XSW.XMS")
    found, figures = _faults(main, _terminals(g=2.4, d=1.0, s=1.0, b=0.0), VTH_V)
    assert found == []
    assert figures.exception.value == pytest.approx(2.4)
    assert figures.pairs["gb"] is None


def test_main_switch_gate_bulk_while_not_inverted_fails():
    main = _device(main=True, name="XDUT.XSW.XMS")
    found, figures = _faults(main, _terminals(g=2.4, d=1.9, s=1.9, b=0.0), VTH_V)
    assert found == ["XDUT.XSW.XMS gb 2.400 V above 1.980 V, case at 0.000 ns"]
    assert figures.exception is None


@pytest.mark.parametrize("drain, source", [(1.0, 1.9), (1.9, 1.0)])
def test_inversion_needs_the_gate_above_drain_and_source(drain, source):
    main = _device(main=True, name="XDUT.XSW.XMS")
    found, _ = _faults(main, _terminals(g=2.4, d=drain, s=source, b=0.0), VTH_V)
    assert "XDUT.XSW.XMS gb 2.400 V above 1.980 V, case at 0.000 ns" in found


def test_inversion_is_against_the_threshold_at_each_point():
    main = _device(main=True, name="XDUT.XSW.XMS")
    vth  = numpy.array([1.3, 1.3, 1.5, 1.5])
    found, figures = _faults(main, _terminals(g=2.4, d=1.0, s=1.0, b=0.0), vth)
    assert found == ["XDUT.XSW.XMS gb 2.400 V above 1.980 V, case at 2.000 ns"]
    assert figures.exception.value == pytest.approx(2.4)


def test_other_device_gate_bulk_fails():
    other = _device(name="XDUT.XSW.XMBIN")
    found, figures = _faults(other, _terminals(g=2.4, d=1.0, s=1.0, b=0.0), VTH_V)
    assert found == ["XDUT.XSW.XMBIN gb 2.400 V above 1.980 V, case at 0.000 ns"]
    assert figures.exception is None


def test_main_switch_judges_gate_bulk_on_points_not_inverted():
    main = _device(main=True, name="XDUT.XSW.XMS")
    terminals = _terminals(g=[2.4, 1.5, 1.0, 0.0], d=1.0, s=1.0, b=0.0)
    found, figures = _faults(main, terminals, VTH_V)
    assert found == []
    assert figures.pairs["gb"].value == pytest.approx(1.5)
    assert figures.exception.value == pytest.approx(2.4)


def test_main_switch_without_threshold_raises():
    with pytest.raises(stress.StressError, match="no threshold voltage"):
        stress.measure(_device(main=True), _time(), _terminals(g=1.0), _supply_limits(), None)


# ----------------------------------------------------------------------
# Stated limits
# ----------------------------------------------------------------------

def test_sg13g2_cards_state_every_pair():
    limits = stress.read_limits(kits.load("sg13g2"))
    for kind in ("nmos", "pmos"):
        for pair, key in stress.LIMIT_KEYS.items():
            limit = limits[kind][pair]
            assert (limit.value, limit.stated) == (STATED_V, True)
            assert limit.source == (f"{key.upper()} of sg13g2_lv_{kind}_psp "
                                    f"sg13g2_lv_{kind}_psp_rf")


def test_sky130_takes_the_highest_supply(kit):
    limits = stress.read_limits(kit)
    assert kit.safe_operating_area is None
    assert all(limit == stress.Limit(LIMIT_V, "vdd_high", False)
               for pairs in limits.values() for limit in pairs.values())


@pytest.mark.parametrize("pair", list(stress.PAIRS))
@pytest.mark.parametrize("kind", ["nmos", "pmos"])
def test_pair_just_past_the_sg13g2_limit_fails(kind, pair):
    limits = stress.read_limits(kits.load("sg13g2"))
    found, _ = _faults(_device(kind), _terminals(**_pair_levels(kind, pair, 1.601)),
                       limits=limits)
    assert f"XDUT.XN {pair} 1.601 V above 1.600 V, case at 0.000 ns" in found, found
    assert not any("junction" in fault for fault in found)


@pytest.mark.parametrize("pair", list(stress.PAIRS))
@pytest.mark.parametrize("kind", ["nmos", "pmos"])
def test_pair_at_the_sg13g2_limit_passes(kind, pair):
    limits = stress.read_limits(kits.load("sg13g2"))
    found, figures = _faults(_device(kind), _terminals(**_pair_levels(kind, pair, 1.6)),
                             limits=limits)
    assert found == []
    assert figures.pairs[pair].value == pytest.approx(1.6)


@pytest.mark.parametrize("suffix, gate_v, drain_v", [("a", 1.6, 1.5), ("b", 1.5, 1.6)])
@pytest.mark.parametrize("kind", ["nmos", "pmos"])
def test_each_pair_has_its_own_limit(kind, suffix, gate_v, drain_v):
    limits = stress.read_limits(_kit(_cards(suffix)))
    assert limits[kind]["gs"].value == gate_v
    assert limits[kind]["ds"].value == drain_v
    assert all(limits[kind][pair].value == STATED_V for pair in ("gd", "gb", "db", "sb"))

    for pair, limit in (("gs", gate_v), ("ds", drain_v)):
        found, _ = _faults(_device(kind), _terminals(**_pair_levels(kind, pair, limit)),
                           limits=limits)
        assert found == []
        found, _ = _faults(_device(kind), _terminals(**_pair_levels(kind, pair, limit + 0.001)),
                           limits=limits)
        assert (f"XDUT.XN {pair} {limit + 0.001:.3f} V above {limit:.3f} V, "
                f"case at 0.000 ns") in found, found

    # The same 1.55 V passes on the pair held at 1.6 V and fails on the other
    for pair, limit in (("gs", gate_v), ("ds", drain_v)):
        found, _ = _faults(_device(kind), _terminals(**_pair_levels(kind, pair, 1.55)),
                           limits=limits)
        assert found == ([] if limit == STATED_V else
                         [f"XDUT.XN {pair} 1.550 V above 1.500 V, case at 0.000 ns"])


@pytest.mark.parametrize("order", [["a", "b"], ["b", "a"]])
@pytest.mark.parametrize("kind", ["nmos", "pmos"])
def test_family_takes_the_least_of_its_cards(kind, order):
    models = {other: [f"stress_{other}_{suffix}" for suffix in order]
              for other in ("nmos", "pmos")}
    limits = stress.read_limits(_kit(models))[kind]
    assert limits["gs"] == stress.Limit(1.5, f"VGS_MAX of stress_{kind}_b", True)
    assert limits["ds"] == stress.Limit(1.5, f"VDS_MAX of stress_{kind}_a", True)
    assert limits["gd"] == stress.Limit(1.6, f"VGD_MAX of stress_{kind}_{order[0]} "
                                             f"stress_{kind}_{order[1]}", True)


def test_pairs_the_cards_do_not_state_take_the_highest_supply():
    limits = stress.read_limits(_kit(_cards("gate")))
    assert limits["nmos"]["gs"] == stress.Limit(1.6, "VGS_MAX of stress_nmos_gate", True)
    assert limits["pmos"]["ds"] == stress.Limit(1.6, "VDS_MAX of stress_pmos_gate", True)
    for pair in ("gd", "gb", "db", "sb"):
        assert limits["nmos"][pair] == stress.Limit(LIMIT_V, "vdd_high", False)


def test_missing_model_file_fails():
    kit = _kit(_cards("a"), files=(SOA, CASES / "stress_absent.lib"))
    with pytest.raises(stress.StressError, match="stress_absent.lib: no such model file"):
        stress.read_limits(kit)


def test_model_file_without_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(stress.StressError, match="PDK_ROOT is not set"):
        stress.read_limits(kits.load("sg13g2"))


def test_committed_garbled_card_fails():
    with pytest.raises(stress.StressError, match="VDS_MAX = 1.6.0 is not a plain number"):
        stress.read_limits(_kit(_cards("a"), files=(SOA_BAD,)))


@pytest.mark.parametrize("value, message", [
    ("1,5",           "VDS_MAX = 1,5 is not a plain number"),
    ("'1.5*scale'",   "VDS_MAX = '1.5\\*scale' is not a plain number"),
    ("vds_limit",     "VDS_MAX = vds_limit is not a plain number"),
    ("1.5v",          "VDS_MAX = 1.5v is not a plain number"),
    ("nan",           "VDS_MAX = nan is not a plain number"),
    ("1e999",         "VDS_MAX = 1e999 is not a positive limit"),
    ("0",             "VDS_MAX = 0 is not a positive limit"),
    ("-1.5",          "VDS_MAX = -1.5 is not a positive limit"),
    ("",              "unreadable model parameters at '= 1.6 VSB_MAX"),
    ("1.5 VDS_MAX = 1.4", "VDS_MAX given twice"),
])
def test_garbled_limit_fails(tmp_path, value, message):
    text = SOA.read_text()
    assert text.count("VDS_MAX = 1.5 ") == 1
    path = tmp_path / "soa.lib"
    path.write_text(text.replace("VDS_MAX = 1.5 ", f"VDS_MAX = {value} "))
    with pytest.raises(stress.StressError, match=message):
        stress.read_limits(_kit(_cards("a"), files=(path,)))


def test_quoted_plain_number_is_read(tmp_path):
    path = tmp_path / "soa.lib"
    path.write_text(SOA.read_text().replace("VDS_MAX = 1.5 ", "VDS_MAX = '1.45' "))
    assert stress.read_limits(_kit(_cards("a"), files=(path,)))["nmos"]["ds"].value == 1.45


def test_model_file_that_is_not_text_fails(tmp_path):
    path = tmp_path / "binary.lib"
    path.write_bytes(b"\xff\xfe.model stress_nmos_a nmos\n")
    with pytest.raises(stress.StressError, match="binary.lib: not a text file"):
        stress.read_limits(_kit(_cards("a"), files=(path,)))


def test_cards_without_limits_fail():
    with pytest.raises(stress.StressError, match="model stress_nmos_a states none of VGS_MAX"):
        stress.read_limits(_kit(_cards("a"), files=(SOA_NONE,)))


def test_card_the_files_lack_fails():
    with pytest.raises(stress.StressError, match="kit nokit: no .model card stress_nmos_c"):
        stress.read_limits(_kit({"nmos": ["stress_nmos_c"], "pmos": ["stress_pmos_a"]}))


def test_card_defined_twice_fails(tmp_path):
    path = tmp_path / "again.lib"
    path.write_text(SOA.read_text())
    with pytest.raises(stress.StressError, match="model stress_nmos_a defined again"):
        stress.read_limits(_kit(_cards("a"), files=(SOA, path)))


@pytest.mark.parametrize("table", [
    {"files": [], "models": _cards("a")},
    {"files": [str(SOA)], "models": {"nmos": ["stress_nmos_a"]}},
    {"files": [str(SOA)], "models": {"nmos": ["stress_nmos_a"], "pmos": []}},
    ["stress_nmos_a"],
])
def test_incomplete_kit_table_fails(table):
    kit = _kit(_cards("a"))
    kit.safe_operating_area = table
    with pytest.raises(stress.StressError, match="kit nokit SAFE_OPERATING_AREA needs"):
        stress.read_limits(kit)


# ----------------------------------------------------------------------
# Main switch on a kit that states a gate-to-bulk limit
# ----------------------------------------------------------------------

def test_main_switch_gate_bulk_is_judged_where_the_kit_states_it():
    main   = _device(main=True, name="XDUT.XSW.XMS")
    limits = stress.read_limits(kits.load("sg13g2"))
    found, figures = _faults(main, _terminals(g=2.4, d=1.0, s=1.0, b=0.0), VTH_V,
                             limits=limits)
    assert found == ["XDUT.XSW.XMS gb 2.400 V above 1.600 V, case at 0.000 ns"]
    assert figures.exception is None


@pytest.mark.parametrize("gate, expected", [(1.601, 1), (1.6, 0)])
def test_main_switch_gate_bulk_while_inverted_just_past_the_stated_limit(gate, expected):
    main   = _device(main=True, name="XDUT.XSW.XMS")
    limits = stress.read_limits(kits.load("sg13g2"))
    found, figures = _faults(main, _terminals(g=gate, d=0.5, s=0.5, b=0.0), VTH_V,
                             limits=limits)
    assert len(found) == expected, found
    assert figures.pairs["gb"].value == pytest.approx(gate)


def test_main_switch_needs_no_threshold_where_gate_bulk_is_stated():
    main   = _device(main=True, name="XDUT.XSW.XMS")
    limits = stress.read_limits(kits.load("sg13g2"))
    found, _ = _faults(main, _terminals(g=1.0), None, limits=limits)
    assert found == []


def test_main_switch_exception_stays_where_only_other_pairs_are_stated():
    main   = _device(main=True, name="XDUT.XSW.XMS")
    limits = stress.read_limits(_kit(_cards("gate")))
    found, figures = _faults(main, _terminals(g=1.9, d=1.0, s=1.0, b=0.0), VTH_V,
                             limits=limits)
    assert found == []
    assert figures.exception.value == pytest.approx(1.9)
    assert stress.excepted(main, limits)


# ----------------------------------------------------------------------
# Worst over cases
# ----------------------------------------------------------------------

def _stress(value, case):
    figure = stress.Peak(value, 0.0, case)
    return stress.Stress({pair: figure for pair in stress.PAIRS}, figure, figure)


@pytest.mark.parametrize("first, second, case", [(1.5, 1.2, "first"), (1.2, 1.5, "second")])
def test_merge_keeps_the_worst_case(first, second, case):
    merged = stress.merge([_stress(first, "first"), _stress(second, "second")])
    assert all(figure.value == 1.5 and figure.case == case for figure in merged.pairs.values())
    assert (merged.forward.value, merged.forward.case) == (1.5, case)
    assert (merged.exception.value, merged.exception.case) == (1.5, case)


def test_worst_skips_missing_figures():
    peaks = [None, stress.Peak(1.0, 0.0, "a"), None]
    assert stress.worst(peaks).case == "a"
    assert stress.worst([None, None]) is None


@pytest.mark.parametrize("gate, drain, pair", [(1.5, 1.2, "gs"), (1.2, 1.5, "ds")])
def test_table_names_the_worst_pair(gate, drain, pair):
    device  = _device()
    limits  = _supply_limits()
    figures = stress.measure(device, _time(), _terminals(g=gate, d=drain), limits, None, "case")
    report  = stress.Report([device], [figures], limits, [])
    row = report.lines()[1].split()
    assert row[:5] == ["XDUT.XN", "nmos", pair, "1.500", "1.980"]


@pytest.mark.parametrize("suffix, gate, drain, pair, limit", [
    ("a", 1.55, 1.52, "ds", "1.500"),
    ("b", 1.52, 1.55, "gs", "1.500"),
])
def test_table_names_the_pair_nearest_its_own_limit(suffix, gate, drain, pair, limit):
    device  = _device()
    limits  = stress.read_limits(_kit(_cards(suffix)))
    figures = stress.measure(device, _time(), _terminals(g=gate, d=drain), limits, None, "case")
    report  = stress.Report([device], [figures], limits, [])
    row = report.lines()[1].split()
    assert row[:5] == ["XDUT.XN", "nmos", pair, "1.520", limit]


# ----------------------------------------------------------------------
# Netlists
# ----------------------------------------------------------------------

SWITCH_TEXT = f"""\
* switch
.subckt switch S HOLD TRACK VDD VSS
XMS HOLD G S VSS {NMOS} w=3 l=0.15 m=4
XMCH CT G VDD CT {PMOS} w=2
+ l=0.15 m=1
XCB CT CB {MIM} w=5 l=5 m=1
XMBOT CB TRACK 0 VSS {NMOS} w=1 l=0.15 m=1
.ends switch
"""

SAMPLER_TEXT = f"""\
* sampler
.include switch.spice
.subckt sampler IN HOLD TRACK IBIAS VDD VSS SUB
XMF VSS IN S S {PMOS} w=5 l=0.15 m=8
XMS S HOLD IN VSS {NMOS} w=1 l=0.15 m=1
XSW S HOLD TRACK VDD VSS switch
.ends sampler
"""


def _netlist(folder, sampler=SAMPLER_TEXT, switch=SWITCH_TEXT):
    (folder / "switch.spice").write_text(switch)
    path = folder / "sampler.spice"
    path.write_text(sampler)
    return path


def test_flatten_names_devices_and_nets(tmp_path, kit):
    subcircuits = stress.read_netlists([_netlist(tmp_path)])
    devices, reached = stress.flatten(kit, subcircuits)
    found = {device.name: (device.kind, device.nets, device.main_switch) for device in devices}
    assert found == {
        "XDUT.XMF":       ("pmos", ("vss", "in", "xdut.s", "xdut.s"), False),
        "XDUT.XMS":       ("nmos", ("xdut.s", "hold", "in", "vss"), False),
        "XDUT.XSW.XMS":   ("nmos", ("hold", "xdut.xsw.g", "xdut.s", "vss"), True),
        "XDUT.XSW.XMCH":  ("pmos", ("xdut.xsw.ct", "xdut.xsw.g", "vdd", "xdut.xsw.ct"), False),
        "XDUT.XSW.XMBOT": ("nmos", ("xdut.xsw.cb", "track", "0", "vss"), False),
    }
    assert [subcircuit.name for subcircuit in reached] == ["sampler", "switch"]


def test_several_files_stand_for_includes(tmp_path, kit):
    _netlist(tmp_path)
    sampler = tmp_path / "alone.spice"
    sampler.write_text(SAMPLER_TEXT.replace(".include switch.spice\n", ""))
    devices, _ = stress.flatten(kit, stress.read_netlists([sampler, tmp_path / "switch.spice"]))
    assert len(devices) == 5


def test_columns_save_each_net_once_and_the_switch_threshold(tmp_path, kit):
    devices, _ = stress.flatten(kit, stress.read_netlists([_netlist(tmp_path)]))
    vectors = stress.columns(kit, devices, stress.read_limits(kit))
    assert len(vectors) == len(set(vectors))
    assert "v(0)" not in vectors
    assert vectors[-1] == "@m.xdut.xsw.xms.msky130_fd_pr__nfet_01v8[vth]"


def test_deck_clocks_two_whole_cycles(tmp_path, kit):
    devices, _ = stress.flatten(kit, stress.read_netlists([_netlist(tmp_path)]))
    vectors = stress.columns(kit, devices, stress.read_limits(kit))
    text = stress.deck(kit, stress.Case("ss_hot_low", 160), tmp_path / "netlist.spice", vectors)
    assert "XDUT in hold track ibias vdd vss vss sampler" in text
    assert "IREF   ibias 0 20u" in text
    assert "VDD    vdd   0 1.62" in text
    assert "VIN    in    0 160m" in text
    assert ".temp 125" in text
    assert "PULSE(0 1.62 1.0n 100p 100p 19.9n 60.0n)" in text
    assert "tran 5p 121n 0 5p" in text
    assert "wrdata ss_hot_low_in+160mv.dat " + " ".join(vectors) in text
    assert stress.stop_seconds() >= (1.0 + 2 * 60.0) * 1e-9


def _deck_steps(tmp_path, kit):
    """Clock edge and tran print and largest steps of the deck, in ps."""
    devices, _ = stress.flatten(kit, stress.read_netlists([_netlist(tmp_path)]))
    text = stress.deck(kit, stress.CASES[0], tmp_path / "netlist.spice",
                       stress.columns(kit, devices, stress.read_limits(kit)))
    pulse = re.search(r"PULSE\(\S+ \S+ \S+n (\S+)p (\S+)p ", text)
    tran  = re.search(r"^tran (\S+)p (\S+)n 0 (\S+)p$", text, re.MULTILINE)
    assert pulse and tran, text
    assert pulse.group(1) == pulse.group(2)
    return float(pulse.group(1)), float(tran.group(1)), float(tran.group(3))


def test_largest_step_is_a_twentieth_of_the_edge(tmp_path, kit):
    edge, printed, largest = _deck_steps(tmp_path, kit)
    assert edge == 100
    assert largest <= edge / 20
    assert printed <= largest


@pytest.mark.parametrize("edge_ps", [40, 100, 250])
def test_largest_step_follows_the_edge(tmp_path, kit, monkeypatch, edge_ps):
    monkeypatch.setattr(stress, "EDGE_PS", edge_ps)
    edge, printed, largest = _deck_steps(tmp_path, kit)
    assert edge == edge_ps
    assert largest == pytest.approx(edge_ps / 20)
    assert printed == pytest.approx(largest)
    assert stress.least_rows(stress.stop_seconds()) == round(121e3 / largest) + 1


def test_cases_cover_the_stress_corners():
    names = [case.name for case in stress.CASES]
    assert names == ["ff_cold_high_in-160mv", "ff_cold_high_in+0mv", "ff_cold_high_in+160mv",
                     "ff_hot_high_in-160mv", "ff_hot_high_in+0mv", "ff_hot_high_in+160mv",
                     "ss_hot_low_in+160mv"]


@pytest.mark.parametrize("change, message", [
    ((f"XMS S HOLD IN VSS {NMOS}", "XMS S HOLD IN VSS nfet_99"), "XMS has unknown model 'nfet_99'"),
    (("XMS S HOLD IN VSS", "XMS S HOLD IN"),                         "XMS has 3 nets"),
    (("XMF VSS IN S S", "RMF VSS IN"),                                "only X instances"),
    (("* sampler\n", "* sampler\nVDD vdd 0 1.8\n"),                  "line outside a subcircuit"),
    ((".ends sampler\n", ""),                                        "has no .ends"),
    ((".ends sampler", ".ends switch"),                              "closes subcircuit sampler"),
    (("VDD VSS SUB\n", "VDD VSS SUB gain=2\n"),                      "with parameters"),
    (("w=5 l=0.15 m=8", "w=5 m=8 l"),                                 "parameters must follow"),
    (("XSW S HOLD TRACK VDD VSS switch", "XSW S HOLD TRACK VDD switch"), "4 nets for subcircuit"),
    ((".include switch.spice", ".include absent.spice"),             "absent.spice: no such netlist"),
])
def test_garbled_netlist_raises(tmp_path, kit, change, message):
    old, new = change
    assert old in SAMPLER_TEXT
    path = _netlist(tmp_path, sampler=SAMPLER_TEXT.replace(old, new, 1))
    with pytest.raises(stress.StressError, match=message):
        stress.flatten(kit, stress.read_netlists([path]))


def test_netlist_without_the_sampler_raises(tmp_path, kit):
    path = _netlist(tmp_path, sampler=SAMPLER_TEXT.replace("sampler", "probe"))
    with pytest.raises(stress.StressError, match="no subcircuit named sampler"):
        stress.flatten(kit, stress.read_netlists([path]))


def test_continuation_with_nothing_to_continue_raises(tmp_path, kit):
    path = _netlist(tmp_path, sampler="+ w=1\n" + SAMPLER_TEXT)
    with pytest.raises(stress.StressError, match="continuation line with nothing to continue"):
        stress.read_netlists([path])


def test_subcircuit_defined_twice_raises(tmp_path, kit):
    path = _netlist(tmp_path, sampler=SAMPLER_TEXT + SWITCH_TEXT)
    with pytest.raises(stress.StressError, match="subcircuit switch defined again"):
        stress.read_netlists([path])


def test_subcircuit_that_instantiates_itself_raises(tmp_path, kit):
    switch = SWITCH_TEXT.replace(".ends switch", "XLOOP S HOLD TRACK VDD VSS switch\n.ends switch")
    with pytest.raises(stress.StressError, match="instantiates itself"):
        stress.flatten(kit, stress.read_netlists([_netlist(tmp_path, switch=switch)]))


def test_committed_garbled_netlist_raises(kit):
    with pytest.raises(stress.StressError, match="unknown model 'sky13@_fd_pr__nfet_0lv8'"):
        stress.flatten(kit, stress.read_netlists([GARBLED]))


def test_missing_netlist_raises(tmp_path):
    with pytest.raises(stress.StressError, match="no such netlist file"):
        stress.read_netlists([tmp_path / "absent.spice"])


def test_no_netlist_raises():
    with pytest.raises(stress.StressError, match="no netlist file given"):
        stress.read_netlists([])


# ----------------------------------------------------------------------
# Waveforms
# ----------------------------------------------------------------------

VECTORS = ["v(hold)", "v(xdut.s)", "@m.xdut.xsw.xms.msky130_fd_pr__nfet_01v8[vth]"]
STOP    = 1e-7


def _wrdata(path, points=None, stop=STOP, header=None, row=None, times=None):
    header = header or ["time"] + VECTORS
    lines  = [" ".join(header)]
    if times is None:
        times = numpy.linspace(0.0, stop, points or stress.least_rows(STOP))
    for time in times:
        lines.append(" ".join([f"{time:.8e}"] + ["1.00000000e+00"] * (len(header) - 1)))
    if row is not None:
        lines[len(lines) // 2] = row
    path.write_text("\n".join(lines) + "\n")
    return path


def test_waves_read_every_vector(tmp_path):
    time, waves = stress.read_waves(_wrdata(tmp_path / "case.dat"), VECTORS, STOP)
    assert len(time) == stress.least_rows(STOP) == 20001
    assert set(waves) == {"0", "hold", "xdut.s", VECTORS[2]}
    assert numpy.all(waves["0"] == 0.0)


@pytest.mark.parametrize("arguments, message", [
    ({"header": ["time", "v(hold)", VECTORS[2]]},            "1 vectors missing from the output, first v(xdut.s)"),
    ({"points": stress.least_rows(STOP) - 1},               "20000 points, fewer than 20001"),
    ({"stop": STOP / 2},                                    "the run ends at 50.000 ns"),
    ({"row": "5e-08 1.0 1.0"},                               "3 columns, the header names 4"),
    ({"row": "5e-08 1.0 1.O 1.0"},                           "unreadable number"),
    ({"row": "5e-08 1.0 nan 1.0"},                           "not finite"),
    ({"row": "1e-12 1.0 1.0 1.0"},                           "time runs backwards"),
    ({"header": ["v(hold)", "v(xdut.s)", VECTORS[2], "x"]},  "no header line"),
])
def test_garbled_waves_raise(tmp_path, arguments, message):
    path = _wrdata(tmp_path / "case.dat", **arguments)
    with pytest.raises(stress.StressError, match=message.replace("(", r"\(").replace(")", r"\)")):
        stress.read_waves(path, VECTORS, STOP)


def _stepped(step, gaps=()):
    """Times to STOP at an even step, with longer steps after some rows."""
    times = numpy.arange(0.0, STOP + step / 2, step)
    for row, gap in gaps:
        times[row + 1:] += gap - step
    return times


def test_waves_at_the_largest_step_pass(tmp_path):
    step = stress.EDGE_PS / 20 * 1e-12
    time, _ = stress.read_waves(_wrdata(tmp_path / "case.dat", times=_stepped(step)),
                                VECTORS, STOP)
    assert numpy.diff(time).max() == pytest.approx(step, rel=1e-3)


@pytest.mark.parametrize("edge_ps", [100, 200])
def test_step_just_past_a_twentieth_of_the_edge_fails(tmp_path, monkeypatch, edge_ps):
    monkeypatch.setattr(stress, "EDGE_PS", edge_ps)
    gap  = edge_ps / 19 * 1e-12
    path = _wrdata(tmp_path / "case.dat", times=_stepped(4e-12, [(100, gap)]))
    with pytest.raises(stress.StressError, match=rf"time step of {gap * 1e12:.3f} ps at "
                                                 rf"0\.400 ns, longer than the largest step "
                                                 rf"of {edge_ps / 20:g} ps"):
        stress.read_waves(path, VECTORS, STOP)


def test_longer_edge_allows_a_longer_step(tmp_path, monkeypatch):
    path = _wrdata(tmp_path / "case.dat", times=_stepped(4e-12, [(100, 100 / 19 * 1e-12)]))
    monkeypatch.setattr(stress, "EDGE_PS", 200)
    stress.read_waves(path, VECTORS, STOP)
    monkeypatch.setattr(stress, "EDGE_PS", 100)
    with pytest.raises(stress.StressError, match="time step of 5.263 ps"):
        stress.read_waves(path, VECTORS, STOP)


@pytest.mark.parametrize("gaps, message", [
    ([(100, 6e-12), (200, 5.5e-12)], "6.000 ps at 0.400 ns"),
    ([(100, 5.5e-12), (200, 6e-12)], "6.000 ps at 0.801 ns"),
])
def test_longest_step_is_named(tmp_path, gaps, message):
    path = _wrdata(tmp_path / "case.dat", times=_stepped(4e-12, gaps))
    with pytest.raises(stress.StressError, match=message):
        stress.read_waves(path, VECTORS, STOP)


def test_missing_waves_raise(tmp_path):
    with pytest.raises(stress.StressError, match="no waveform file"):
        stress.read_waves(tmp_path / "absent.dat", VECTORS, STOP)


def test_empty_waves_raise(tmp_path):
    path = tmp_path / "case.dat"
    path.write_text("")
    with pytest.raises(stress.StressError, match="empty waveform file"):
        stress.read_waves(path, VECTORS, STOP)


# ----------------------------------------------------------------------
# Runs without ngspice
# ----------------------------------------------------------------------

def test_run_that_writes_no_waves_fails_despite_old_ones(tmp_path, monkeypatch, kit):
    case = stress.CASES[0]
    old  = tmp_path / "run" / case.name / f"{case.name}.dat"
    old.parent.mkdir(parents=True)
    _wrdata(old)
    monkeypatch.setattr(spice, "run", lambda *arguments: "")
    with pytest.raises(stress.StressError, match="no waveform file"):
        stress.check(kit, [INVERTER], tmp_path / "run", cases=(case,))


def _fake_run(levels):
    """A stand-in for ngspice that writes every net at a fixed level."""
    def run(kit, folder, name, deck):
        line    = next(line for line in deck.splitlines() if line.startswith("wrdata "))
        vectors = line.split()[2:]
        stop    = stress.stop_seconds()
        folder  = pathlib.Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        time    = numpy.linspace(0.0, stop, stress.least_rows(stop))
        values  = [numpy.full_like(time, VTH_V if vector.startswith("@")
                                   else levels.get(vector[2:-1], 0.0)) for vector in vectors]
        numpy.savetxt(folder / f"{name}.dat", numpy.column_stack([time] + values),
                      header=" ".join(["time"] + vectors), comments="")
        return ""
    return run


# The main switch's gate sits 2.4 V above its grounded bulk while its
# channel is inverted, and every other pair stays below 1.5 V.
BOOSTED = {"xdut.xsw.g": 2.4, "hold": 1.0, "xdut.s": 1.0, "vdd": 1.8, "xdut.xsw.ct": 1.8}


def test_check_judges_the_main_switch_gate_bulk_on_a_kit_that_states_it(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "run", _fake_run(BOOSTED))
    kit    = _kit(_cards("a"))
    report = stress.check(kit, [_netlist(tmp_path)], tmp_path / "run", cases=stress.CASES[:1])
    assert report.faults == ["XDUT.XSW.XMS gb 2.400 V above 1.600 V, "
                             "ff_cold_high_in-160mv at 0.000 ns"]
    assert report.exceptions() == []
    assert not any(vector.startswith("@") for vector in
                   stress.columns(kit, report.devices, report.limits))


def test_check_excepts_the_main_switch_gate_bulk_on_a_kit_without_it(tmp_path, monkeypatch, kit):
    monkeypatch.setattr(spice, "run", _fake_run(BOOSTED))
    report = stress.check(kit, [_netlist(tmp_path)], tmp_path / "run", cases=stress.CASES[:1])
    assert report.faults == []
    assert report.exceptions() == [
        "XDUT.XSW.XMS gb 2.400 V while inverted, ff_cold_high_in-160mv at 0.000 ns; the kit "
        "states no gate-to-bulk limit, so it is reported and not judged"]


def test_command_prints_the_limits_it_judged(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(spice, "run", _fake_run(BOOSTED))
    kit = _kit(_cards("gate"))
    monkeypatch.setattr(kits, "load", lambda name: kit)
    monkeypatch.setattr(stress, "CASES", stress.CASES[:1])
    arguments = ["--kit", "nokit", "--netlist", str(_netlist(tmp_path)),
                 "--folder", str(tmp_path / "run")]
    assert stress.main(arguments) == 0
    lines = capsys.readouterr().out.splitlines()
    assert "nmos  gs      1.600  VGS_MAX of stress_nmos_gate" in lines
    assert "pmos  gs      1.500  VGS_MAX of stress_pmos_gate" in lines
    assert "nmos  gb      1.980  vdd_high" in lines
    assert lines[-2].startswith("stress: reported: XDUT.XSW.XMS gb 2.400 V while inverted")
    assert lines[-1] == "stress: passed"


def test_command_fails_on_a_garbled_model_card(tmp_path, monkeypatch, capsys):
    def unexpected(*arguments):
        raise AssertionError("ngspice run despite unreadable limits")
    monkeypatch.setattr(spice, "run", unexpected)
    kit = _kit(_cards("a"), files=(SOA_BAD,))
    monkeypatch.setattr(kits, "load", lambda name: kit)
    arguments = ["--kit", "nokit", "--netlist", str(INVERTER), "--folder", str(tmp_path)]
    assert stress.main(arguments) == 1
    captured = capsys.readouterr()
    assert "stress: FAIL: " in captured.err
    assert "VDS_MAX = 1.6.0 is not a plain number" in captured.err
    assert "stress: passed" not in captured.out


def test_crashed_run_fails_the_command(tmp_path, monkeypatch, capsys):
    def crash(kit, folder, name, deck):
        raise spice.SpiceError(f"ngspice exited with 1 on {name}.cir")
    monkeypatch.setattr(spice, "run", crash)
    arguments = ["--kit", "sky130", "--netlist", str(INVERTER), "--folder", str(tmp_path)]
    assert stress.main(arguments) == 1
    captured = capsys.readouterr()
    assert "stress: FAIL: ngspice exited with 1" in captured.err
    assert "stress: passed" not in captured.out


@pytest.mark.parametrize("arguments, message", [
    (["--kit", "nokit", "--netlist", str(INVERTER)],          "unknown kit 'nokit'"),
    (["--kit", "sky130", "--netlist", "absent.spice"],        "no such netlist file"),
    (["--kit", "sky130", "--netlist", str(GARBLED)],          "unknown model"),
])
def test_command_fails_on_bad_input(tmp_path, capsys, arguments, message):
    assert stress.main(arguments + ["--folder", str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert message in captured.err
    assert "stress: passed" not in captured.out


# ----------------------------------------------------------------------
# ngspice
# ----------------------------------------------------------------------

def test_plain_inverter_passes(tmp_path, capsys):
    arguments = ["--kit", "sky130", "--netlist", str(INVERTER), "--folder", str(tmp_path),
                 "--jobs", str(JOBS)]
    assert stress.main(arguments) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[-1] == "stress: passed"
    assert [line.split()[0] for line in lines[1:4]] == ["XDUT.XMR", "XDUT.XMP", "XDUT.XMN"]


def test_inverter_driven_above_the_supply_fails(tmp_path, kit):
    report = stress.check(kit, [PUMP], tmp_path, cases=(stress.Case("ff_cold_high", 160),))
    assert not report.passed
    gate = [fault for fault in report.faults if fault.startswith("XDUT.XMN gs ")]
    assert len(gate) == 1, report.faults
    value = float(gate[0].split()[2])
    assert 2.5 < value < 4.0
    assert "ff_cold_high_in+160mv at" in gate[0]


@pytest.mark.parametrize("corner, section", [("ss_hot_low", "cap_wcs"), ("ff_cold_high", "cap_bcs"),
                                             ("tt", "cap_typ")])
def test_sg13g2_deck_loads_the_mim_at_the_corner_skew(tmp_path, corner, section):
    kit = kits.load("sg13g2")
    text = stress.deck(kit, stress.Case(corner, 0), tmp_path / "netlist.spice", ["v(vdd)"])
    lines = [line for line in text.splitlines() if "cornerCAP.lib" in line]
    assert lines == [f".lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib {section}"]


def test_sky130_deck_takes_its_mim_from_the_process_library(tmp_path, kit):
    text = stress.deck(kit, stress.Case("tt", 0), tmp_path / "netlist.spice", ["v(vdd)"])
    assert text.count(".lib ") == 1
