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
