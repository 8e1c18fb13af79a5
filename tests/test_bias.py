# ----------------------------------------------------------------------
# test_bias.py    Tests of the follower bias check
# ----------------------------------------------------------------------

import json
import os
import pathlib
import re
import subprocess
import sys

import pytest

from huetap import sizing, spice
from huetap.checks import bias

CASES     = pathlib.Path(__file__).parent / "cases" / "bias"
ROOT      = pathlib.Path(__file__).resolve().parent.parent
SCHEMATIC = ROOT / "netlists" / "sky130"
CELLS     = ("follower", "switch", "cap_array", "sampler")
ROW_MAX   = 20.0


def _figures(lines):
    found = {}
    for line in lines:
        match = re.fullmatch(r"(\w+)\s+=\s+(\S+)", line.strip())
        if match:
            found[match[1]] = float(match[2])
    return found


@pytest.fixture
def record_file(sky130_record, tmp_path):
    path = tmp_path / "record.json"
    path.write_text(json.dumps(sky130_record))
    return path


@pytest.fixture
def header_file(tmp_path):
    path = tmp_path / "header.spice"
    path.write_text(".lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt\n.temp 27\n")
    return path


@pytest.fixture
def schematic_file(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text("".join((SCHEMATIC / f"{cell}.spice").read_text() for cell in CELLS))
    return path


# ----------------------------------------------------------------------
# Error arithmetic
# ----------------------------------------------------------------------

@pytest.mark.parametrize("follower, shown, passes", [
    (80.0,  "20.0000", True),
    (120.0, "20.0000", True),
    (79.9,  "20.1000", False),
    (120.1, "20.1000", False),
    (100.0, "0.0000",  True),
])
def test_error_against_the_row(follower, shown, passes):
    lines = bias.report(follower + 20.0, 100.0)
    assert f"follower_error_pct  = {shown}" in lines
    assert (_figures(lines)["follower_error_pct"] <= ROW_MAX) is passes


def test_the_reference_is_taken_off_once():
    lines = bias.report(280.0, 260.0)
    assert "follower_current_ua = 260.000" in lines
    assert _figures(lines)["follower_error_pct"] == 0.0


def test_errors_above_and_below_the_record_read_alike():
    low = _figures(bias.report(70.0 + 20.0, 100.0))["follower_error_pct"]
    high = _figures(bias.report(130.0 + 20.0, 100.0))["follower_error_pct"]
    assert low == high == pytest.approx(30.0)


# ----------------------------------------------------------------------
# Design record
# ----------------------------------------------------------------------

def test_record_gives_the_follower_current(record_file):
    assert bias.read_record(record_file) == 240.0


def test_a_missing_record_fails(tmp_path):
    with pytest.raises(bias.BiasError, match="no design record at"):
        bias.read_record(tmp_path / "absent.json")


def test_a_record_that_is_not_json_fails(tmp_path):
    path = tmp_path / "record.json"
    path.write_text('{"follower": {"current_ua": 260,')
    with pytest.raises(bias.BiasError, match="can't be read"):
        bias.read_record(path)


def _edited(sky130_record, tmp_path, change):
    record = json.loads(json.dumps(sky130_record))
    change(record)
    path = tmp_path / "record.json"
    path.write_text(json.dumps(record))
    return path


def test_a_record_without_the_follower_current_fails(sky130_record, tmp_path):
    path = _edited(sky130_record, tmp_path, lambda record: record["follower"].pop("current_ua"))
    with pytest.raises(bias.BiasError, match=r"holds no follower current \(current_ua\)"):
        bias.read_record(path)


def test_a_record_without_the_follower_fails(sky130_record, tmp_path):
    path = _edited(sky130_record, tmp_path, lambda record: record.pop("follower"))
    with pytest.raises(bias.BiasError, match="holds no follower$"):
        bias.read_record(path)


@pytest.mark.parametrize("value", [0, -260.0, "260", None, True])
def test_a_follower_current_that_is_not_a_current_fails(sky130_record, tmp_path, value):
    path = _edited(sky130_record, tmp_path, lambda record: record["follower"].update(current_ua=value))
    with pytest.raises(bias.BiasError, match="is not a positive current"):
        bias.read_record(path)


@pytest.mark.parametrize("value", [10.0, 40.0])
def test_a_record_on_another_reference_fails(sky130_record, tmp_path, value):
    path = _edited(sky130_record, tmp_path, lambda record: record["follower"].update(reference_ua=value))
    with pytest.raises(bias.BiasError, match=f"sized on a {value} uA reference"):
        bias.read_record(path)


# ----------------------------------------------------------------------
# Netlist, header and supply
# ----------------------------------------------------------------------

def test_the_schematic_sampler_is_taken(schematic_file):
    assert bias.check_netlist(schematic_file) == schematic_file.resolve()


def test_ports_on_a_continuation_line_are_read():
    assert bias.check_netlist(CASES / "ports_continued.spice")


def test_a_missing_netlist_fails(tmp_path):
    with pytest.raises(bias.BiasError, match="SIGNOFF_NETLIST is not set"):
        bias.check_netlist(None)
    with pytest.raises(bias.BiasError, match="no extracted netlist at"):
        bias.check_netlist(tmp_path / "absent.spice")


@pytest.mark.parametrize("case, message", [
    ("no_sampler",    "holds no sampler subcircuit"),
    ("two_samplers",  "holds 2 sampler subcircuits"),
    ("ports_swapped", "has ports IN HOLD TRACK IBIAS VSS VDD SUB, not IN HOLD TRACK IBIAS VDD VSS SUB"),
])
def test_a_netlist_without_its_sampler_fails(case, message):
    with pytest.raises(bias.BiasError, match=re.escape(message)):
        bias.check_netlist(CASES / f"{case}.spice")


def test_a_missing_header_fails(tmp_path):
    with pytest.raises(bias.BiasError, match="SIGNOFF_HEADER is not set"):
        bias.check_header(None)
    with pytest.raises(bias.BiasError, match="no model header at"):
        bias.check_header(tmp_path / "absent.spice")
    with pytest.raises(bias.BiasError, match="no model header at"):
        bias.check_header(tmp_path)


@pytest.mark.parametrize("text, message", [
    (None,  "SIGNOFF_VDD is not set"),
    ("",    "SIGNOFF_VDD is not set"),
    ("1v8", "is not a voltage"),
    ("0",   "not a positive voltage"),
    ("-1.8", "not a positive voltage"),
    ("nan", "not a positive voltage"),
])
def test_a_missing_or_garbled_supply_fails(text, message):
    with pytest.raises(bias.BiasError, match=message):
        bias.read_supply(text)


def test_the_deck_holds_track_low_and_draws_the_reference(tmp_path):
    deck = bias.deck(tmp_path / "header.spice", tmp_path / "cells.spice", 1.8).splitlines()
    assert "VDD   vdd   0 1.8" in deck
    assert "VTR   track 0 0" in deck
    assert "IREF  ibias 0 20u" in deck
    assert "X1    in hold track ibias vdd vss vss sampler" in deck


# ----------------------------------------------------------------------
# ngspice output
# ----------------------------------------------------------------------

@pytest.fixture
def environment(monkeypatch, record_file, schematic_file, header_file, tmp_path):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(schematic_file))
    monkeypatch.setenv("SIGNOFF_HEADER", str(header_file))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    return ["--kit", "sky130", "--record", str(record_file)]


@pytest.mark.parametrize("case, message", [
    ("garbled",    "1 figures not printed, first supply_ua"),
    ("not_finite", "supply_ua is not finite"),
])
def test_output_without_the_figure_fails(monkeypatch, capsys, environment, case, message):
    output = (CASES / f"{case}.log").read_text()
    monkeypatch.setattr(spice, "run", lambda *arguments: output)
    with pytest.raises(SystemExit) as failure:
        bias.main(environment)
    assert str(failure.value.code).startswith("bias: bias operating point: ")
    assert message in str(failure.value.code)
    assert "follower_error_pct" not in capsys.readouterr().out


def test_a_command_without_ngspice_fails(monkeypatch, capsys, environment, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(SystemExit, match="bias: ngspice is not on PATH"):
        bias.main(environment)
    assert "follower_error_pct" not in capsys.readouterr().out


def test_a_command_without_run_folder_fails(monkeypatch, environment):
    monkeypatch.delenv("SIGNOFF_DIR")
    with pytest.raises(SystemExit, match="bias: no run folder given"):
        bias.main(environment)


@pytest.mark.parametrize("variable, message", [
    ("SIGNOFF_NETLIST", "SIGNOFF_NETLIST is not set"),
    ("SIGNOFF_HEADER",  "SIGNOFF_HEADER is not set"),
    ("SIGNOFF_VDD",     "SIGNOFF_VDD is not set"),
])
def test_a_command_without_its_inputs_fails(monkeypatch, environment, variable, message):
    monkeypatch.delenv(variable)
    with pytest.raises(SystemExit, match=message):
        bias.main(environment)


# The sampler that has no solution is drawn without devices, so it needs
# no models and its run stays short.
@pytest.mark.parametrize("netlist", ["no_solution", None])
def test_a_failed_simulation_fails(monkeypatch, capsys, environment, netlist):
    monkeypatch.setenv("SIGNOFF_HEADER", str(CASES / "no_models.spice"))
    if netlist:
        monkeypatch.setenv("SIGNOFF_NETLIST", str(CASES / f"{netlist}.spice"))
    with pytest.raises(SystemExit, match="bias: ngspice exited with 1"):
        bias.main(environment)
    assert "follower_error_pct" not in capsys.readouterr().out


# ----------------------------------------------------------------------
# SKY130 schematic at tt
# ----------------------------------------------------------------------

def _halved(text, fingers):
    """The follower with MB at half its fingers, as the bias fault draws it."""
    lines = ["* Deliberate test bug: MB has half the fingers that the design record holds"]
    for line in text.splitlines():
        if line.startswith("XMB "):
            line, count = re.subn(rf"\bm={fingers}\b", f"m={fingers // 2}", line)
            assert count == 1, "MB's multiplier was not found"
        lines.append(line)
    return "\n".join(lines) + "\n"


@pytest.fixture(scope="module")
def simulated(sky130_record, tmp_path_factory):
    """The command on the schematic and on the halved-MB copy, run side by side."""
    folder = tmp_path_factory.mktemp("bias")
    record = folder / "record.json"
    record.write_text(json.dumps(sky130_record))
    header = folder / "header.spice"
    header.write_text(".lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt\n.temp 27\n")

    # netlists
    cells = {cell: (SCHEMATIC / f"{cell}.spice").read_text() for cell in CELLS}
    fingers = sky130_record["follower"]["mb"]["fingers"]
    variants = {"schematic": cells, "halved": dict(cells, follower=_halved(cells["follower"], fingers))}

    # runs
    processes = {}
    for name, texts in variants.items():
        netlist = folder / f"{name}.spice"
        netlist.write_text("".join(texts[cell] for cell in CELLS))
        environment = dict(os.environ, SIGNOFF_NETLIST=str(netlist), SIGNOFF_HEADER=str(header),
                           SIGNOFF_VDD="1.8", SIGNOFF_DIR=str(folder / name), SIGNOFF_CORNER="tt")
        processes[name] = subprocess.Popen(
            [sys.executable, "-m", "huetap.checks.bias", "--kit", "sky130", "--record", str(record)],
            cwd=ROOT, env=environment, stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
    results = {}
    for name, process in processes.items():
        out, err = process.communicate(timeout=120)
        assert process.returncode == 0, f"{name}: {err}"
        results[name] = _figures(out.splitlines())
    return results


def test_schematic_bias_meets_the_record(simulated):
    found = simulated["schematic"]
    assert found["follower_current_ua"] == pytest.approx(260.0, rel=0.2)
    assert found["follower_error_pct"] <= ROW_MAX


def test_schematic_bias_matches_the_hand_copy(sky130, sky130_record, simulated):
    # MB's copy of the reference with its drain at the hand follower output
    follower = sky130_record["follower"]
    data = sizing.load_constants(sky130)["corners"]["tt"]
    hand = sizing.mirror_copy_ua(sky130, data, follower["mb"]["l_um"], follower["mirror_ratio"],
                                 follower["hand"]["tt"]["out_v"])
    assert simulated["schematic"]["follower_current_ua"] == pytest.approx(hand, rel=0.03)


def test_halved_mirror_fails_the_row(simulated):
    error = simulated["halved"]["follower_error_pct"]
    assert error > ROW_MAX
    assert 40.0 < error < 65.0
