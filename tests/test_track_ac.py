# ----------------------------------------------------------------------
# test_track_ac.py    Track AC with CB forced, by hand and transient
# ----------------------------------------------------------------------

import importlib.util
import pathlib

import pytest

from huetap import kits, sizing
from huetap.checks import track_ac


@pytest.fixture(scope="module")
def kit():
    return kits.load("sky130")


@pytest.fixture(scope="module")
def record(kit):
    return sizing.size(kit, sizing.load_constants(kit))


@pytest.fixture(scope="module")
def figures(kit, record, tmp_path_factory):
    return track_ac.run(kit, record, tmp_path_factory.mktemp("track_ac"), "tt")


def test_boost_fraction_by_hand(figures):
    print(f"boost fraction: hand {figures['boost_fraction_hand']:.3f}, "
          f"simulated {figures['boost_fraction']:.3f}")
    sizing.compare("boost fraction", figures["boost_fraction_hand"], figures["boost_fraction"])


def test_track_bandwidth_by_hand(figures):
    print(f"track bandwidth at tt: hand {figures['bandwidth_mhz_hand']:.0f} MHz, "
          f"AC with CB forced {figures['bandwidth_mhz']:.0f} MHz")
    sizing.compare("track bandwidth", figures["bandwidth_mhz_hand"], figures["bandwidth_mhz"])


def test_forced_voltage_is_the_tracked_one(figures, kit):
    assert 0.8 * kit.supply["vdd_nominal"] < figures["boost_v"] < kit.supply["vdd_nominal"]


def test_sampler_text_without_its_end_fails():
    with pytest.raises(track_ac.TrackError, match="does not end"):
        track_ac._forced(".subckt sampler A B\nX1 A B cell\n", 1.5)


def test_unknown_corner_fails():
    with pytest.raises(track_ac.TrackError, match="unknown corner"):
        track_ac.sizing_corner("nokit_corner")


def test_record_without_a_switch_fails(kit, record, tmp_path):
    follower_only = {key: value for key, value in record.items() if key != "switch"}
    with pytest.raises(track_ac.TrackError, match="no switch"):
        track_ac.run(kit, follower_only, tmp_path)


# ----------------------------------------------------------------------
# Transient against AC
# ----------------------------------------------------------------------

def _bisection_tool():
    path = pathlib.Path(__file__).resolve().parent.parent / "tools" / "bandwidth_bisection.py"
    spec = importlib.util.spec_from_file_location("bandwidth_bisection", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_multitone_transient_matches_forced_ac(kit, figures, tmp_path):
    tool = _bisection_tool()
    root = tool.ROOT
    netlists = [root / "netlists" / kit.name / f"{cell}.spice" for cell in tool.CELLS]
    head = tool.header(kit, netlists, root / "build" / kit.name / "bench.spice")
    transient = tool.multitone_bandwidth(kit, head, tool.TRACK_BENCH.read_text(), tmp_path) / 1e6
    print(f"track bandwidth at tt: multitone transient {transient:.1f} MHz, "
          f"AC with CB forced {figures['bandwidth_mhz']:.1f} MHz")
    assert transient == pytest.approx(figures["bandwidth_mhz"], rel=0.05)
