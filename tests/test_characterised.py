# ----------------------------------------------------------------------
# test_characterised.py    Characterised figures against hand figures
# ----------------------------------------------------------------------

import json
import math

import pytest

from huetap import kits, sizing

KITS = ("sky130", "sg13g2")

# The hand pedestal and its supply slope must fall within this fraction
# of the extracted figures, which catches a factor of two either way.
PEDESTAL_TOLERANCE = 0.35

# 100 held values give the spread to about 7 % at one sigma.
NOISE_TOLERANCE = 0.20

# The tracked noise is at least kT/C, and the follower adds less than half.
KTC_RATIO = (1.0, 1.5)


@pytest.fixture(scope="module", params=KITS)
def design(request):
    kit = kits.load(request.param)
    record = sizing.size(kit, sizing.load_constants(kit))
    return kit, record, record["characterised"]


def test_record_names_its_runs(design):
    _, _, characterised = design
    assert characterised is not None
    assert {"signoff", "fault", "supply"} <= set(characterised["runs"])


# ----------------------------------------------------------------------
# Pedestal
# ----------------------------------------------------------------------

def test_hand_pedestal_against_the_extracted_sampler(design):
    _, record, characterised = design
    hand = record["switch"]["pedestal_hand"]
    measured = characterised["pedestal"]["supply_at_tt"]
    assert hand["pedestal_mv"] / measured["nominal_mv"] == pytest.approx(1, abs=PEDESTAL_TOLERANCE)
    assert (hand["per_100mv_vdd_mv"] / measured["per_100mv_vdd_mv"]
            == pytest.approx(1, abs=PEDESTAL_TOLERANCE))


def test_mismatch_mean_sits_on_the_nominal_pedestal(design):
    _, _, characterised = design
    samples = characterised["pedestal"]["mismatch_at_tt"]
    nominal = characterised["pedestal"]["supply_at_tt"]["nominal_mv"]
    assert samples["samples"] == 40
    assert abs(samples["mean_mv"] - nominal) < 3 * samples["sigma_mv"]


# ----------------------------------------------------------------------
# Noise
# ----------------------------------------------------------------------

def test_held_spread_matches_the_tracked_noise(design):
    _, _, characterised = design
    for corner, figures in characterised["noise"].items():
        assert (figures["ktc_noise_uv"] / figures["tracked_noise_uv"]
                == pytest.approx(1, abs=NOISE_TOLERANCE)), corner


def test_tracked_noise_against_kt_over_c(design):
    _, record, characterised = design
    node_ff = record["switch"]["hand"]["tt"]["hold_ff"] - sizing.EXTERNAL_LOAD_FF
    hand_uv = math.sqrt(sizing.BOLTZMANN * 300.15 / (node_ff * 1e-15)) * 1e6
    ratio = characterised["noise"]["tt"]["tracked_noise_uv"] / hand_uv
    assert KTC_RATIO[0] <= ratio <= KTC_RATIO[1]


def test_follower_share_dominates(design):
    _, _, characterised = design
    for corner, figures in characterised["noise"].items():
        assert figures["follower_noise_uv"] > figures["switch_noise_uv"], corner
        parts = math.hypot(figures["follower_noise_uv"], figures["switch_noise_uv"])
        assert parts == pytest.approx(figures["tracked_noise_uv"], rel=0.01), corner


# ----------------------------------------------------------------------
# Files and the cost of a bound
# ----------------------------------------------------------------------

@pytest.mark.parametrize("text, message", [
    ("{", "not read"),
    ('{"runs": {}, "pedestal": {}, "noise": {}}', "distortion_db"),
    ('{"kit": "nokit", "runs": {}, "pedestal": {}, "noise": {}, "distortion_db": {}}', "nokit"),
])
def test_garbled_characterised_file_fails(tmp_path, text, message):
    path = tmp_path / "figures.json"
    path.write_text(text)
    with pytest.raises(sizing.SizingError, match=message):
        sizing.load_characterised(kits.load("sky130"), path)


def test_missing_characterised_file_is_none(tmp_path):
    assert sizing.load_characterised(kits.load("sky130"), tmp_path / "none.json") is None


def test_hold_at_its_bound_costs_nothing(design):
    _, record, _ = design
    found = sizing.hold_for_bound(record, 100.0, 100.0, "ff_hot_high", 0.5)
    assert found["hold_units"] == record["switch"]["hold"]["units"]
    assert found["bandwidth_mhz"] == pytest.approx(found["bandwidth_mhz_now"])
    assert found["follower_ua"] == pytest.approx(record["follower"]["current_ua"])


def test_hold_for_twice_the_noise_is_four_times_the_node(design):
    _, record, _ = design
    switch = record["switch"]
    node = switch["hand"]["tt"]["hold_ff"] - sizing.EXTERNAL_LOAD_FF
    found = sizing.hold_for_bound(record, 200.0, 100.0, "tt", 0.5)
    assert found["hold_ff_needed"] == pytest.approx(switch["hold"]["ff"]["tt"] + 3 * node)
    assert found["bandwidth_mhz"] < found["bandwidth_mhz_now"]
    assert found["supply_ua"] > record["supply"]["estimate_ua"]


def test_hold_for_a_zero_bound_fails(design):
    _, record, _ = design
    with pytest.raises(sizing.SizingError, match="positive"):
        sizing.hold_for_bound(record, 100.0, 0.0, "tt", 0.5)


# ----------------------------------------------------------------------
# Droop over mismatch
# ----------------------------------------------------------------------

# The hand droop and its spread come from the traced leakage paths and
# one finger's mismatch, so they must fall within a factor of two of the
# 30 samples, and the run must keep the row's three sigma.
DROOP_FACTOR = 2.0


def test_droop_samples_hold_the_row(design):
    _, _, characterised = design
    samples = characterised["droop"]["mismatch"]
    assert samples["samples"] == 30
    assert samples["three_sigma_mv"] <= 0.5


@pytest.mark.parametrize("kit_name", ["sg13g2"])
def test_hand_droop_against_the_samples(kit_name):
    kit = kits.load(kit_name)
    record = sizing.size(kit, sizing.load_constants(kit))
    held = record["switch"]["droop"]
    samples = record["characterised"]["droop"]["mismatch"]
    for key in ("mean_mv", "sigma_mv"):
        ratio = held[key] / samples[key]
        assert 1 / DROOP_FACTOR < ratio < DROOP_FACTOR, key
