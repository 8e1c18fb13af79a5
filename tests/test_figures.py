# ----------------------------------------------------------------------
# test_figures.py    Committed figures against a sign-off report
# ----------------------------------------------------------------------

import json

import pytest

from huetap.checks import figures

COMMITTED = {
    "spec.track_bandwidth": {"value": 546.097, "tolerance": "1 %"},
    "spec.hold_droop":      {"value": 0.0679,  "tolerance": "0.005"},
}


def report(**values):
    return {"name": "sampler_sky130", "figures": values}


def moved(results):
    return {name for name, _, _, _, failed in results if failed}


# ----------------------------------------------------------------------
# Tolerances
# ----------------------------------------------------------------------

def test_inside_both_tolerances_passes():
    results = figures.compare(COMMITTED, report(**{"spec.track_bandwidth": 551.5,
                                                   "spec.hold_droop": 0.0728}))
    assert moved(results) == set()


@pytest.mark.parametrize("bandwidth, droop, failed", [
    (551.6, 0.0679, {"spec.track_bandwidth"}),
    (540.6, 0.0679, {"spec.track_bandwidth"}),
    (546.097, 0.0730, {"spec.hold_droop"}),
    (546.097, 0.0628, {"spec.hold_droop"}),
])
def test_just_past_a_tolerance_fails(bandwidth, droop, failed):
    results = figures.compare(COMMITTED, report(**{"spec.track_bandwidth": bandwidth,
                                                   "spec.hold_droop": droop}))
    assert moved(results) == failed


def test_band_of_a_negative_figure():
    assert figures.band(-59.45, "1 %") == pytest.approx(0.5945)
    assert figures.band(-59.45, "0.2") == pytest.approx(0.2)


@pytest.mark.parametrize("tolerance", ["one", "-1 %", "-0.1", "%"])
def test_garbled_tolerance_fails(tolerance):
    with pytest.raises(figures.FiguresError, match="tolerance"):
        figures.band(1.0, tolerance)


# ----------------------------------------------------------------------
# Missing and extra figures
# ----------------------------------------------------------------------

def test_missing_figure_fails():
    results = figures.compare(COMMITTED, report(**{"spec.track_bandwidth": 546.097}))
    assert moved(results) == {"spec.hold_droop"}


def test_uncommitted_figure_fails():
    results = figures.compare(COMMITTED, report(**{"spec.track_bandwidth": 546.097,
                                                   "spec.hold_droop": 0.0679,
                                                   "spec.ktc_noise": 147.2}))
    assert moved(results) == {"spec.ktc_noise"}


# ----------------------------------------------------------------------
# Garbled inputs
# ----------------------------------------------------------------------

@pytest.mark.parametrize("given, message", [
    ({"name": "sampler_sky130"}, "no figures section"),
    ({"name": "sampler_sky130", "figures": []}, "no figures section"),
    (report(**{"spec.track_bandwidth": "546", "spec.hold_droop": 0.0679}), "not a finite number"),
    (report(**{"spec.track_bandwidth": float("nan"), "spec.hold_droop": 0.0679}), "not a finite number"),
])
def test_garbled_report_fails(given, message):
    with pytest.raises(figures.FiguresError, match=message):
        figures.compare(COMMITTED, given)


def test_committed_figure_without_tolerance_fails():
    with pytest.raises(figures.FiguresError, match="no value and tolerance"):
        figures.compare({"spec.hold_droop": {"value": 0.0679}}, report(**{"spec.hold_droop": 0.0679}))


def test_files(tmp_path):
    values = tmp_path / "values.json"
    values.write_text(json.dumps({"kit": "sky130", "figures": COMMITTED}))
    path = tmp_path / "report.json"
    path.write_text(json.dumps(report(**{"spec.track_bandwidth": 546.097, "spec.hold_droop": 0.0679})))
    assert figures.main(["--values", str(values), "--report", str(path)]) == 0

    path.write_text(json.dumps(report(**{"spec.track_bandwidth": 600.0, "spec.hold_droop": 0.0679})))
    assert figures.main(["--values", str(values), "--report", str(path)]) == 1

    path.write_text("{ not json")
    assert figures.main(["--values", str(values), "--report", str(path)]) == 1

    path.write_text(json.dumps({"name": "sampler_sg13g2", "figures": {}}))
    assert figures.main(["--values", str(values), "--report", str(path)]) == 1

    assert figures.main(["--values", str(values), "--report", str(tmp_path / "none.json")]) == 1
