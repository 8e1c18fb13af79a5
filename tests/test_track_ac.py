# ----------------------------------------------------------------------
# test_track_ac.py    Track AC with CB forced, by hand and transient
# ----------------------------------------------------------------------


import pytest

from huetap import sizing
from huetap.checks import track_ac
from toolbox import load_tool


@pytest.fixture(scope="module")
def figures(sky130, sky130_record, tmp_path_factory):
    return track_ac.run(sky130, sky130_record, tmp_path_factory.mktemp("track_ac"), "tt")


def test_boost_fraction_by_hand(figures):
    print(f"boost fraction: hand {figures['boost_fraction_hand']:.3f}, "
          f"simulated {figures['boost_fraction']:.3f}")
    sizing.compare("boost fraction", figures["boost_fraction_hand"], figures["boost_fraction"])


def test_track_bandwidth_by_hand(figures):
    print(f"track bandwidth at tt: hand {figures['bandwidth_mhz_hand']:.0f} MHz, "
          f"AC with CB forced {figures['bandwidth_mhz']:.0f} MHz")
    sizing.compare("track bandwidth", figures["bandwidth_mhz_hand"], figures["bandwidth_mhz"])


def test_forced_voltage_is_the_tracked_one(figures, sky130):
    assert 0.8 * sky130.supply["vdd_nominal"] < figures["boost_v"] < sky130.supply["vdd_nominal"]


def test_sampler_text_without_its_end_fails():
    with pytest.raises(track_ac.TrackError, match="does not end"):
        track_ac._forced(".subckt sampler A B\nX1 A B cell\n", 1.5)


def test_unknown_corner_fails():
    with pytest.raises(track_ac.TrackError, match="unknown corner"):
        track_ac.corner_condition("nokit_corner")


def test_record_without_a_switch_fails(sky130, sky130_record, tmp_path):
    follower_only = {key: value for key, value in sky130_record.items() if key != "switch"}
    with pytest.raises(track_ac.TrackError, match="no switch"):
        track_ac.run(sky130, follower_only, tmp_path)


# ----------------------------------------------------------------------
# Transient against AC
# ----------------------------------------------------------------------

def test_multitone_transient_matches_forced_ac(sky130, figures, tmp_path):
    tool = load_tool("bandwidth_bisection")
    root = tool.ROOT
    netlists = [root / "netlists" / sky130.name / f"{cell}.spice" for cell in tool.CELLS]
    head = tool.header(sky130, netlists, root / "build" / sky130.name / "bench.spice")
    transient = tool.multitone_bandwidth(sky130, head, tool.TRACK_BENCH.read_text(), tmp_path) / 1e6
    print(f"track bandwidth at tt: multitone transient {transient:.1f} MHz, "
          f"AC with CB forced {figures['bandwidth_mhz']:.1f} MHz")
    assert transient == pytest.approx(figures["bandwidth_mhz"], rel=0.05)
