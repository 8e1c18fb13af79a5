# ----------------------------------------------------------------------
# test_writers.py    Kit loading and the writers' command lines
# ----------------------------------------------------------------------

import pytest

from huetap import kits, layout, netlist


def test_unknown_kit_is_refused():
    with pytest.raises(kits.KitError, match="unknown kit 'nokit'"):
        kits.load("nokit")


@pytest.mark.parametrize("writer", [netlist.main, layout.main])
def test_writer_refuses_unknown_kit(writer, tmp_path):
    record = tmp_path / "record.json"
    record.write_text("{}")
    with pytest.raises(SystemExit, match="unknown kit 'nokit'"):
        writer(["--kit", "nokit", "--record", str(record), "--cell", "follower",
                "--out", str(tmp_path / "out")])


@pytest.mark.parametrize("writer", [netlist.main, layout.main])
@pytest.mark.parametrize("text", [None, "{ not json"])
def test_writer_refuses_missing_or_garbled_record(writer, text, tmp_path):
    record = tmp_path / "record.json"
    if text is not None:
        record.write_text(text)
    with pytest.raises(SystemExit, match="cannot read the design record"):
        writer(["--kit", "sky130", "--record", str(record), "--cell", "follower",
                "--out", str(tmp_path / "out")])


def test_missing_rule_is_named():
    kit = kits.load("sky130")
    with pytest.raises(kits.KitError, match="no rule 'poly.nothing'"):
        kit.rule("poly.nothing")


def test_bench_parameters_hold_both_loads():
    kit = kits.load("sky130")
    record = {"follower": {"hold_ff": 267.0, "external_load_ff": 30.0}}
    text = netlist.bench_parameters(kit, record)
    assert ".param hold_load=267f" in text
    assert ".param external_load=30f" in text


# ----------------------------------------------------------------------
# MIM units
# ----------------------------------------------------------------------

@pytest.mark.parametrize("name, unit", [("sky130", ""), ("sg13g2", "u")])
def test_mim_sizes_carry_the_kit_unit(name, unit):
    kit = kits.load(name)
    record = {"switch": {"hold": {"units": 4, "unit_um": 6.4}}}
    text = netlist.cap_array(kit, record)
    assert f"w=6.4{unit} l=6.4{unit} m=4" in text


@pytest.mark.parametrize("body", ["VSS", "BOT"])
def test_series_switches_take_the_stage_body(body):
    stage = {"topology": "t_switch", "body": body, "ms": {"w_um": 2.0, "l_um": 0.13, "fingers": 6},
             "driver": {name: {"kind": "nmos", "w_um": 1.0, "l_um": 0.13, "fingers": 1}
                        for name in netlist.DRIVER_NETS}}
    bulks = {device[0]: device[6] for device in netlist.switch_devices(stage)}
    assert bulks["MS1"] == bulks["MS2"] == body
    assert bulks["MREF"] == "VSS"


# ----------------------------------------------------------------------
# Clocked pull-up of the MBOT inverter
# ----------------------------------------------------------------------

def _driver_stage(names):
    return {"topology": "t_switch", "body": "VSS", "ms": {"w_um": 3.0, "l_um": 0.15, "fingers": 8},
            "driver": {name: {"kind": "pmos", "w_um": 2.0, "l_um": 0.15, "fingers": 1}
                       for name in names}}


def test_clocked_pull_up_opens_the_inverter_while_tracking():
    stage = _driver_stage(list(netlist.DRIVER_NETS) + ["MNC2"])
    nets = {device[0]: device[3:7] for device in netlist.switch_devices(stage)}
    assert nets["MNP2"] == ("NR", "GL", "NP", "VDD")
    assert nets["MNC2"] == ("NP", "TRACK", "VDD", "VDD")


def test_without_the_clocked_pull_up_the_inverter_sits_on_vdd():
    stage = _driver_stage(netlist.DRIVER_NETS)
    nets = {device[0]: device[3:7] for device in netlist.switch_devices(stage)}
    assert nets["MNP2"] == ("NR", "GL", "VDD", "VDD")
    assert "MNC2" not in nets
    assert all("NP" not in device[3:7] for device in netlist.switch_devices(stage))


@pytest.mark.parametrize("name, clocked", [("sky130", True), ("sg13g2", False)])
def test_each_kit_draws_its_own_inverter(name, clocked):
    text = netlist.switch(kits.load(name), {"switch": _kit_stage(name)})
    assert ("XMNC2 NP TRACK VDD VDD" in text) == clocked
    assert ("XMNP2 NR GL NP VDD" in text) == clocked


def _kit_stage(name):
    kit = kits.load(name)
    stage = _driver_stage(kit.driver)
    for device, (kind, w_um, l_um, fingers) in kit.driver.items():
        stage["driver"][device] = {"kind": kind, "w_um": w_um, "l_um": l_um, "fingers": fingers}
    return stage
