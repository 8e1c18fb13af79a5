# ----------------------------------------------------------------------
# test_symbol.py    Tests of the sampler's xschem symbol
# ----------------------------------------------------------------------

import os
import pathlib
import subprocess
import sys

import pytest

from huetap import kits
from huetap.netlist import SAMPLER_PORTS
from huetap.views import symbol

KIT_NAMES  = ("sky130", "sg13g2")
REPOSITORY = pathlib.Path(__file__).resolve().parents[1]
CASES      = REPOSITORY / "tests" / "cases" / "symbol"
SWAPPED    = ["IN", "HOLD", "IBIAS", "TRACK", "VDD", "VSS", "SUB"]


@pytest.fixture(params=KIT_NAMES)
def kit(request):
    return kits.load(request.param)


def _netlist(kit):
    return REPOSITORY / "netlists" / kit.name / "sampler.spice"


def _written(kit, folder):
    return symbol.write(kit, folder / "sampler.sym")


def _pin_line(text, name):
    lines = [line for line in text.splitlines() if line.startswith("B 5 ") and f"{{name={name} " in line]
    assert len(lines) == 1
    return lines[0]


def _edited(kit, folder, edit):
    text = symbol.text(kit)
    edited = edit(text)
    assert edited != text
    path = folder / "sampler.sym"
    path.write_text(edited)
    return path


def _fake_xschem(folder, body):
    path = folder / "xschem"
    path.write_text("#!/bin/sh\n# stand-in for xschem in a loader test\n" + body)
    path.chmod(0o755)
    return path


# Answers the probe script for two pins; a case adds the netlist it writes.
ANSWERING = """while [ $# -gt 0 ]; do
  case "$1" in
    -o) folder=$2; shift ;;
    --netlist_filename) name=$2; shift ;;
  esac
  shift
done
echo "huetap pin IN in"
echo "huetap pin HOLD out"
echo "huetap type subcircuit"
echo "huetap done"
"""


# ----------------------------------------------------------------------
# Written symbol
# ----------------------------------------------------------------------

def test_written_symbol_has_the_netlist_ports(tmp_path, kit):
    loaded = symbol.load(_written(kit, tmp_path))
    assert loaded.names == symbol.read_ports(_netlist(kit)) == SAMPLER_PORTS
    assert [pin.direction for pin in loaded.pins] == [symbol.DIRECTIONS[port] for port in SAMPLER_PORTS]
    assert (loaded.type, loaded.cell) == ("subcircuit", "sampler")
    assert symbol.check(tmp_path / "sampler.sym", _netlist(kit)) == []


def test_committed_symbol_is_current(kit):
    committed = REPOSITORY / "views" / kit.name / "sampler.sym"
    assert committed.read_text() == symbol.text(kit)


def test_command_writes_the_committed_symbol(tmp_path, kit):
    out = tmp_path / "views" / "sampler.sym"
    command = [sys.executable, "-m", "huetap.views.symbol", "--kit", kit.name, "--out", str(out)]
    run = subprocess.run(command, cwd=REPOSITORY, capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    assert out.read_bytes() == (REPOSITORY / "views" / kit.name / "sampler.sym").read_bytes()


def test_xschem_saves_the_symbol_unchanged(tmp_path, kit):
    path = _written(kit, tmp_path)
    (tmp_path / "home" / ".xschem").mkdir(parents=True)
    script = f"xschem load {path}; xschem saveas {tmp_path / 'saved.sym'} symbol"
    command = [symbol.XSCHEM, "-i", "-q", "-x", "-r", "--tcl", "set undo_type memory",
               "--command", script]
    environment = dict(os.environ, HOME=str(tmp_path / "home"))
    subprocess.run(command, cwd=tmp_path, env=environment, stdin=subprocess.DEVNULL,
                   capture_output=True, timeout=symbol.TIMEOUT_S, check=True)
    assert (tmp_path / "saved.sym").read_text() == path.read_text()


def test_symbol_says_it_is_generated(kit):
    assert "written by huetap.views.symbol" in symbol.text(kit).splitlines()[2]


# ----------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------

def test_equal_lists_compare_clean():
    assert symbol.compare(SAMPLER_PORTS, SAMPLER_PORTS) == []


def test_swapped_pins_fail_in_both_orders():
    assert symbol.compare(SWAPPED, SAMPLER_PORTS) == [
        "pins run IN HOLD IBIAS TRACK VDD VSS SUB, the ports IN HOLD TRACK IBIAS VDD VSS SUB"]
    assert symbol.compare(SAMPLER_PORTS, SWAPPED) == [
        "pins run IN HOLD TRACK IBIAS VDD VSS SUB, the ports IN HOLD IBIAS TRACK VDD VSS SUB"]


def test_missing_and_extra_pins_fail():
    assert symbol.compare(SAMPLER_PORTS[:-1], SAMPLER_PORTS) == ["port SUB has no pin"]
    assert symbol.compare(SAMPLER_PORTS, SAMPLER_PORTS[:-1]) == ["pin SUB is not a port"]


def _swap_track_and_ibias(text):
    lines = text.splitlines()
    track = lines.index(_pin_line(text, "TRACK"))
    ibias = lines.index(_pin_line(text, "IBIAS"))
    lines[track], lines[ibias] = lines[ibias], lines[track]
    return "\n".join(lines) + "\n"


def _drop_sub(text):
    return text.replace(_pin_line(text, "SUB") + "\n", "")


def _add_test_pin(text):
    return text.replace("T {@name}", "B 5 97.5 17.5 102.5 22.5 {name=TEST dir=out}\nT {@name}")


EDITS = [
    (_swap_track_and_ibias,
     "pins run IN HOLD IBIAS TRACK VDD VSS SUB, the ports IN HOLD TRACK IBIAS VDD VSS SUB"),
    (_drop_sub,
     "port SUB has no pin"),
    (_add_test_pin,
     "pin TEST is not a port"),
    (lambda text: text.replace("name=HOLD dir=out", "name=HOLD dir=in"),
     "pin HOLD is in, not out"),
    (lambda text: text.replace("@pinlist sampler", "@pinlist follower"),
     "an instance calls follower, not sampler"),
    (lambda text: text.replace("type=subcircuit", "type=primitive"),
     "type is primitive, not subcircuit"),
]


@pytest.mark.parametrize("edit, fault", EDITS)
def test_edited_symbol_fails_the_check(tmp_path, kit, edit, fault):
    path = _edited(kit, tmp_path, edit)
    assert symbol.check(path, _netlist(kit)) == [fault]


def test_swapped_symbol_fails_against_a_netlist_swapped_back(tmp_path, kit):
    path = _edited(kit, tmp_path, _swap_track_and_ibias)
    netlist = tmp_path / "swapped.spice"
    netlist.write_text(f".subckt sampler {' '.join(SWAPPED)}\n.ends sampler\n")
    assert symbol.check(path, netlist) == []
    assert symbol.check(_written(kit, tmp_path), netlist) == [
        "pins run IN HOLD TRACK IBIAS VDD VSS SUB, the ports IN HOLD IBIAS TRACK VDD VSS SUB"]


# ----------------------------------------------------------------------
# Netlist ports
# ----------------------------------------------------------------------

def test_ports_on_a_continuation_line_are_read():
    assert symbol.read_ports(CASES / "ports_continued.spice") == SAMPLER_PORTS


@pytest.mark.parametrize("name, message", [
    ("no_sampler.spice",   "holds no sampler subcircuit"),
    ("two_samplers.spice", "holds 2 sampler subcircuits"),
    ("absent.spice",       "no netlist at"),
])
def test_bad_netlist_fails(tmp_path, kit, name, message):
    with pytest.raises(symbol.SymbolError, match=message):
        symbol.check(_written(kit, tmp_path), CASES / name)


# ----------------------------------------------------------------------
# Loader
# ----------------------------------------------------------------------

def test_garbled_symbol_fails_to_load():
    with pytest.raises(symbol.SymbolError, match="does not load as a symbol"):
        symbol.load(CASES / "garbled.sym")


def test_empty_symbol_fails_to_load(tmp_path):
    path = tmp_path / "empty.sym"
    path.write_text("")
    with pytest.raises(symbol.SymbolError, match="does not load as a symbol"):
        symbol.load(path)


def test_netlist_given_as_symbol_fails_to_load(kit):
    with pytest.raises(symbol.SymbolError, match="does not load as a symbol"):
        symbol.load(_netlist(kit))


def test_absent_symbol_fails_to_load(tmp_path):
    with pytest.raises(symbol.SymbolError, match="no symbol file at"):
        symbol.load(tmp_path / "absent.sym")


def test_symbol_without_pins_fails_to_load(tmp_path, kit):
    path = _edited(kit, tmp_path, lambda text: "\n".join(
        line for line in text.splitlines() if not line.startswith("B 5 ")) + "\n")
    with pytest.raises(symbol.SymbolError, match="has no pins"):
        symbol.load(path)


def test_pin_named_twice_fails_to_load(tmp_path, kit):
    path = _edited(kit, tmp_path, lambda text: text.replace("name=TRACK dir=in", "name=IN dir=in"))
    with pytest.raises(symbol.SymbolError, match="pin IN appears more than once"):
        symbol.load(path)


@pytest.mark.parametrize("body, message", [
    ("exit 3\n",                                          "xschem exited with 3"),
    ("exit 0\n",                                          "did not finish the probe script"),
    ("exec sleep 5\n",                                    "did not finish within 1 s"),
    (ANSWERING,                                           "xschem wrote no netlist"),
    (ANSWERING + 'echo "xprobe IN" > "$folder/$name"\n',  "can't be parsed"),
    (ANSWERING + 'echo "xprobe IN TRACK sampler" > "$folder/$name"\n', "can't be parsed"),
    (ANSWERING + 'echo "* empty" > "$folder/$name"\n',    "0 lines of instance xprobe"),
])
def test_failing_xschem_fails_the_load(tmp_path, monkeypatch, body, message):
    monkeypatch.setattr(symbol, "XSCHEM", str(_fake_xschem(tmp_path, body)))
    monkeypatch.setattr(symbol, "TIMEOUT_S", 1)
    with pytest.raises(symbol.SymbolError, match=message):
        symbol.load(_written(kits.load("sky130"), tmp_path))


def test_missing_xschem_fails_the_load(tmp_path, monkeypatch):
    monkeypatch.setattr(symbol, "XSCHEM", str(tmp_path / "absent" / "xschem"))
    with pytest.raises(symbol.SymbolError, match="xschem is not installed at"):
        symbol.load(_written(kits.load("sky130"), tmp_path))


def test_answering_stand_in_loads(tmp_path, monkeypatch):
    body = ANSWERING + 'echo "xprobe HOLD IN sampler" > "$folder/$name"\n'
    monkeypatch.setattr(symbol, "XSCHEM", str(_fake_xschem(tmp_path, body)))
    loaded = symbol.load(_written(kits.load("sky130"), tmp_path))
    assert loaded.pins == [symbol.Pin("HOLD", "out"), symbol.Pin("IN", "in")]


# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------

def test_command_fails_on_unknown_kit(tmp_path, capsys):
    assert symbol.main(["--kit", "nokit", "--out", str(tmp_path / "sampler.sym")]) == 1
    assert "unknown kit 'nokit'" in capsys.readouterr().err
    assert not (tmp_path / "sampler.sym").exists()


def test_module_exit_codes(tmp_path, kit):
    swapped = _edited(kit, tmp_path, _swap_track_and_ibias)

    def run(*arguments):
        command = [sys.executable, "-m", "huetap.views.symbol", *arguments]
        return subprocess.run(command, cwd=REPOSITORY, capture_output=True, text=True)

    unknown = run("--kit", "nokit", "--out", str(tmp_path / "nokit.sym"))
    passed  = run("--check", str(REPOSITORY / "views" / kit.name / "sampler.sym"),
                  "--netlist", str(_netlist(kit)))
    failed  = run("--check", str(swapped), "--netlist", str(_netlist(kit)))
    assert unknown.returncode == 1
    assert "symbol: FAIL: unknown kit 'nokit'" in unknown.stderr
    assert passed.returncode == 0, passed.stderr
    assert "pins match the sampler subcircuit" in passed.stdout
    assert failed.returncode == 1
    assert "symbol: FAIL:" in failed.stderr and "pins run IN HOLD IBIAS TRACK" in failed.stderr
