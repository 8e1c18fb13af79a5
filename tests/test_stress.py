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

LIMIT_V    = 1.98
VTH_V      = 0.7
JOBS       = min(len(stress.CASES), os.cpu_count() or 1)

PMOS = "sky130_fd_pr__pfet_01v8"
NMOS = "sky130_fd_pr__nfet_01v8"
MIM  = "sky130_fd_pr__cap_mim_m3_1"


@pytest.fixture
def kit():
    return kits.load("sky130")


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


def _faults(device, terminals, vth=None, case="case"):
    time = _time(len(terminals["d"]))
    figures = stress.measure(device, time, terminals, vth, case)
    return stress.faults(device, figures, LIMIT_V), figures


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
    figures = stress.measure(_device(), _time(), _terminals(g=values), None, "case")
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
        stress.measure(_device(main=True), _time(), _terminals(g=1.0), None)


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
    figures = stress.measure(device, _time(), _terminals(g=gate, d=drain), None, "case")
    report  = stress.Report([device], [figures], LIMIT_V, [])
    row = report.lines()[1].split()
    assert row[:4] == ["XDUT.XN", "nmos", pair, "1.500"]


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
    vectors = stress.columns(kit, devices)
    assert len(vectors) == len(set(vectors))
    assert "v(0)" not in vectors
    assert vectors[-1] == "@m.xdut.xsw.xms.msky130_fd_pr__nfet_01v8[vth]"


def test_deck_clocks_two_whole_cycles(tmp_path, kit):
    devices, _ = stress.flatten(kit, stress.read_netlists([_netlist(tmp_path)]))
    vectors = stress.columns(kit, devices)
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
                       stress.columns(kit, devices))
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
