# ----------------------------------------------------------------------
# test_noise.py    Noise split and held spread of the noise bench
# ----------------------------------------------------------------------

import math
import pathlib

import numpy
import pytest

from huetap.measure import noise
from huetap.measure.waveform import MeasureError

CASES = pathlib.Path(__file__).resolve().parent / "cases" / "noise"
PARTS = (CASES / "parts_two_devices.txt").read_text()
CELLS = (CASES / "cells_two_devices.spice").read_text()

TOTAL_V = 4.8989794856e-05


def split(text=PARTS, cells=CELLS):
    total, parts = noise.read_parts(text)
    return noise.split(total, parts, noise.gates(cells))


def with_total(volts):
    return PARTS.replace("onoise_total = 4.8989794856e-05", f"onoise_total = {volts:.10e}")


# ----------------------------------------------------------------------
# Device shares
# ----------------------------------------------------------------------

def test_shares_of_the_case():
    shares = split()
    assert shares["follower"] == pytest.approx(math.sqrt(2) * 30e-6, rel=1e-9)
    assert shares["switch"]   == pytest.approx(math.sqrt(5) * 10e-6, rel=1e-9)
    assert shares["bench"]    == pytest.approx(10e-6, rel=1e-9)


def test_device_totals_are_left_out_for_their_sources():
    _, parts = noise.read_parts(PARTS)
    names = [name for name, _ in noise.leaves(parts)]
    assert "onoise_total_n.xdut.x4.nsg13_lv_pmos" not in names
    assert names.count("onoise_total_n.xdut.x4.nsg13_lv_pmos_flicker") == 2


def test_gates_of_the_extracted_sampler():
    assert noise.gates(CELLS) == {"x2": None, "x4": "in", "x7": "xswitch_trackb"}


def test_schematic_blocks_take_their_roles():
    gate_of = {"xfollower": None, "xswitch": None, "xcb": None}
    assert noise.role("xfollower", gate_of) == "follower"
    assert noise.role("xswitch", gate_of) == "switch"
    assert noise.role("xcb", gate_of) == "switch"
    assert noise.role(None, gate_of) == "bench"


def test_unknown_instance_fails():
    with pytest.raises(MeasureError, match="x9"):
        split(PARTS.replace("xdut.x7.", "xdut.x9."))


def test_sum_just_inside_tolerance_passes():
    split(with_total(TOTAL_V * (1 - 0.9e-3)))
    split(with_total(TOTAL_V * (1 + 0.9e-3)))


@pytest.mark.parametrize("scale", [1 - 1.1e-3, 1 + 1.1e-3])
def test_sum_just_past_tolerance_fails(scale):
    with pytest.raises(MeasureError, match="sum"):
        split(with_total(TOTAL_V * scale))


@pytest.mark.parametrize("text, message", [
    (PARTS.replace("onoise_total = ", "onoise_totl = "), "not read"),
    (PARTS.replace("= 2.0000000000e-05", "= 2.0e-05x"), "not a number"),
    (PARTS.replace("= 2.0000000000e-05", "= -2.0e-05"), "holds"),
    (PARTS.replace("= 2.0000000000e-05", "= nan"), "holds"),
    ("\n".join(line for line in PARTS.splitlines() if not line.startswith("onoise_total =")),
     "no onoise_total"),
    ("onoise_total = 1e-4\n", "no device"),
    ("", "no onoise_total"),
])
def test_garbled_parts_fail(text, message):
    with pytest.raises(MeasureError, match=message):
        noise.read_parts(text)


def test_part_without_instance_under_the_bench_fails():
    with pytest.raises(MeasureError, match="names no instance"):
        noise.instance_of("onoise_total.xdut.x4")


# ----------------------------------------------------------------------
# Held values
# ----------------------------------------------------------------------

def clocked(edges, period=10e-9, step=50e-12, vdd=1.2):
    """TRACK high for the first half of each period, HOLD at its period's index."""
    time = numpy.arange(40e-9, 40e-9 + edges * period + 4e-9, step)
    phase = numpy.mod(time - 2e-9, period)
    track = numpy.where(phase < period / 2, vdd, 0.0)
    hold = numpy.floor((time - 2e-9 - period / 2) / period) * 1e-6
    return time, track, numpy.full_like(time, vdd), hold


def test_held_values_count_and_timing():
    time, track, supply, hold = clocked(101)
    held = noise.held_values(time, track, supply, hold)
    assert len(held) == noise.HELD_COUNT
    assert numpy.allclose(numpy.diff(held), 1e-6)


@pytest.mark.parametrize("edges", [100, 102])
def test_one_held_value_too_few_or_many_fails(edges):
    time, track, supply, hold = clocked(edges)
    with pytest.raises(MeasureError, match="settled hold edges"):
        noise.held_values(time, track, supply, hold)


def test_spread_of_known_values():
    assert noise.spread([1.0, 2.0, 3.0, 4.0]) == pytest.approx(math.sqrt(5.0 / 3.0))


def test_spread_of_one_value_fails():
    with pytest.raises(MeasureError, match="too few"):
        noise.spread([1.0])


def test_missing_files_fail(tmp_path, capsys):
    assert noise.main(["--folder", str(tmp_path)]) == 1
    assert "does not exist" in capsys.readouterr().err
    (tmp_path / noise.PARTS_FILE).write_text(PARTS)
    (tmp_path / noise.CELLS_FILE).write_text(CELLS)
    assert noise.main(["--folder", str(tmp_path)]) == 1
    assert "noise_held.txt does not exist" in capsys.readouterr().err
