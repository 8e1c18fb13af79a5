# ----------------------------------------------------------------------
# test_veriloga.py    Verilog-A model writer on a case values file
# ----------------------------------------------------------------------

import copy
import json
import math
import pathlib
import re
import subprocess

import pytest

from huetap.netlist import SAMPLER_PORTS
from huetap.views import veriloga

CASES  = pathlib.Path(__file__).resolve().parent / "cases" / "model"
VALUES = CASES / "values.json"
CASE   = json.loads(VALUES.read_text())

# hand figures of the case
GAIN     = 10 ** (-1.0 / 20)
OFFSET_V = 0.8
HOLD_F   = 250e-15
LOAD_F   = 30e-15


def compiled(tmp_path, values=VALUES):
    source = tmp_path / "sampler.va"
    assert veriloga.main(["--values", str(values), "--out", str(source)]) == 0
    done = subprocess.run(["openvaf", source.name, "-o", "sampler.osdi"], cwd=tmp_path,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return source, tmp_path / "sampler.osdi"


def written(tmp_path, data):
    path = tmp_path / "values.json"
    path.write_text(json.dumps(data))
    return path


def parameters_of(text):
    return {name: float(value) for name, value in re.findall(r"parameter real (\w+)\s*=\s*(\S+);", text)}


def simulate(tmp_path, osdi, body):
    deck = "\n".join([
        "model test",
        ".control", f"pre_osdi '{osdi}'", ".endc",
        ".options reltol=1e-5 vntol=1e-7",
        f".model sampler_view {veriloga.MODULE}",
        f"N1 {' '.join(SAMPLER_PORTS).lower()} sampler_view",
        "VDD vdd 0 1.8", "VSS vss 0 0", "VSUB sub 0 0", "IREF ibias 0 20u",
        body, ".end"]) + "\n"
    (tmp_path / "test.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "test.sp"], cwd=tmp_path, capture_output=True, text=True)
    log = done.stdout + done.stderr
    assert done.returncode == 0 and not re.search(r"(?i)\berror\b|stepping failed", log), log
    return {name: float(value) for name, value in
            re.findall(r"^(\w+)\s*=\s*(\S+)", done.stdout, re.MULTILINE)}


# ----------------------------------------------------------------------
# Written model
# ----------------------------------------------------------------------

def test_module_names_its_generator_and_runs_first(tmp_path):
    source, _ = compiled(tmp_path)
    lines = source.read_text().splitlines()
    assert lines[1] == "// sampler.va    Sampler model for sky130, written by huetap.views.veriloga"
    assert lines[4].startswith(f"// Module {veriloga.MODULE}, filled from the values file")
    assert "case signoff run" in lines[6] and "case pedestal run" in lines[7]
    assert f"module {veriloga.MODULE}({', '.join(SAMPLER_PORTS)});" in source.read_text()


def test_output_is_deterministic(tmp_path):
    first, second = tmp_path / "first.va", tmp_path / "second.va"
    veriloga.main(["--values", str(VALUES), "--out", str(first)])
    veriloga.main(["--values", str(VALUES), "--out", str(second)])
    assert first.read_bytes() == second.read_bytes()


def test_tracked_level_and_held_step_by_hand(tmp_path):
    """TRACK falls at 20 ns with IN at each outer input."""
    _, osdi = compiled(tmp_path)
    for level, pedestal_mv in ((-0.16, -102.0), (0.16, -98.0)):
        found = simulate(tmp_path, osdi, "\n".join([
            f"VIN in 0 {level}",
            "VTRACK track 0 PWL(0 0 1n 0 1.1n 1.8 20n 1.8 20.1n 0)",
            ".control", "tran 10p 24n",
            "meas tran tracked find v(hold) at=19n",
            "meas tran held find v(hold) at=22n",
            "meas tran bias find v(ibias) at=19n",
            "meas tran supply find i(vdd) at=19n",
            ".endc"]))
        assert found["tracked"] == pytest.approx(GAIN * level + OFFSET_V, abs=20e-6)
        assert (found["held"] - found["tracked"]) * 1e3 == pytest.approx(pedestal_mv, abs=0.02)
        assert found["bias"] == pytest.approx(0.98, abs=1e-6)
        assert -found["supply"] == pytest.approx(270e-6, rel=1e-6)


# ----------------------------------------------------------------------
# Hand calculation and a second simulation
# ----------------------------------------------------------------------

def test_feedthrough_and_pole_from_the_parameters_by_hand(tmp_path):
    """Holding, HOLD sees CFT against CH, CFT and the pedestal charge's
    slope; tracking, the conductance against CH, CFT and the load."""
    source, _ = compiled(tmp_path)
    found = parameters_of(source.read_text())
    assert found["hold_capacitance"] == pytest.approx(HOLD_F, rel=1e-9)

    # The case's pedestal rises 4 mV over 320 mV of IN, linear in the held level.
    slope = 0.0125 / (GAIN + 0.0125)
    assert found["charge_1"] == pytest.approx(-(HOLD_F + found["feedthrough_capacitance"]) * slope, rel=1e-6)
    hold_total = HOLD_F + found["feedthrough_capacitance"] + found["charge_1"]
    feedthrough_db = 20 * math.log10(found["feedthrough_capacitance"] / hold_total)
    assert feedthrough_db == pytest.approx(-60.0, abs=0.01)

    pole = found["track_conductance"] / (2 * math.pi * (HOLD_F + LOAD_F + found["feedthrough_capacitance"]))
    assert pole == pytest.approx(800e6, rel=1e-3)


def test_track_pole_and_feedthrough_by_ac(tmp_path):
    _, osdi = compiled(tmp_path)
    tracking = simulate(tmp_path, osdi, "\n".join([
        "VIN in 0 DC 0 AC 1", "VTRACK track 0 1.8", "CLOAD hold 0 30f",
        ".control", "ac lin 800 1meg 800meg",
        "meas ac low find vdb(hold) at=1meg", "meas ac high find vdb(hold) at=800meg",
        "let relative = high - low", "print relative", ".endc"]))
    assert tracking["relative"] == pytest.approx(-3.0103, abs=0.01)

    holding = simulate(tmp_path, osdi, "\n".join([
        "VIN in 0 DC 0 AC 1", "VTRACK track 0 0",
        ".control", "ac lin 1 100meg 100meg", "let feedthrough = vdb(hold)", "print feedthrough", ".endc"]))
    assert holding["feedthrough"] == pytest.approx(-60.0, abs=0.01)


# ----------------------------------------------------------------------
# Bad values files
# ----------------------------------------------------------------------

def changed(path, value):
    data = copy.deepcopy(CASE)
    *parents, last = path
    target = data
    for key in parents:
        target = target[key]
    if value is KeyError:
        del target[last]
    else:
        target[last] = value
    return data


@pytest.mark.parametrize("path, value, message", [
    (("typical", "hold_feedthrough_db", 1), 2.0, "outside"),
    (("typical", "track_bandwidth_mhz"), 0.0, "outside"),
    (("typical", "track_bandwidth_mhz"), "800", "not a number"),
    (("typical", "small_signal_gain_db"), True, "not a number"),
    (("typical", "small_signal_gain_db"), 1.0, "outside"),
    (("typical", "hold_droop_mv", 0), -0.05, "outside"),
    (("typical", "supply_current_ua"), 15.0, "outside"),
    (("typical", "pedestal_mv"), [-102.0, -100.0], "must hold 3"),
    (("typical", "pedestal_mv"), [-102.0, -100.0, -400.0], "do not rise"),
    (("typical", "ibias_v"), KeyError, "no 'ibias_v'"),
    (("runs", "waveform"), KeyError, "no 'waveform'"),
    (("hold_ff",), KeyError, "no 'hold_ff'"),
    (("hold_ff",), 0.0, "outside"),
    (("inputs_mv",), [-160, 160, 0], "rise"),
    (("inputs_mv",), [-160, -80, 160], "0 mV"),
])
def test_bad_value_fails(tmp_path, capsys, path, value, message):
    source = written(tmp_path, changed(path, value))
    assert veriloga.main(["--values", str(source), "--out", str(tmp_path / "sampler.va")]) == 1
    assert message in capsys.readouterr().err
    assert not (tmp_path / "sampler.va").exists()


def test_garbled_values_file_fails(tmp_path, capsys):
    source = tmp_path / "values.json"
    source.write_text(VALUES.read_text()[:-40])
    assert veriloga.main(["--values", str(source), "--out", str(tmp_path / "sampler.va")]) == 1
    assert "not JSON" in capsys.readouterr().err


def test_missing_values_file_fails(tmp_path, capsys):
    assert veriloga.main(["--values", str(tmp_path / "none.json"), "--out", str(tmp_path / "sampler.va")]) == 1
    assert "cannot read" in capsys.readouterr().err
