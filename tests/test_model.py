# ----------------------------------------------------------------------
# test_model.py    Model comparison against the extracted sampler
# ----------------------------------------------------------------------

import pathlib
import subprocess

import pytest

from huetap.checks import model
from huetap.checks.model import ModelError
from huetap.views import veriloga

ROOT   = pathlib.Path(__file__).resolve().parents[1]
CASES  = ROOT / "tests" / "cases" / "model"
VALUES = CASES / "values.json"
CSV    = (CASES / "run" / "spec" / "values.csv").read_text()
LIMITS = (ROOT / "signoff" / "sampler_sky130.limits.toml").read_text()
BENCH  = (ROOT / "benches" / "hold.sp").read_text()


def arguments(tmp_path, osdi, run=CASES / "run", *more):
    return ["--kit", "sky130", "--values", str(VALUES), "--osdi", str(osdi), "--run", str(run),
            "--parameters", str(CASES / "bench.spice"), "--folder", str(tmp_path / "runs"), *more]


def pedestal_run(folder, replace=("", "")):
    """A signoff sim folder holding the case's pedestal log."""
    log = folder / "spec" / "pedestal" / "tt" / "run.log"
    log.parent.mkdir(parents=True)
    log.write_text((CASES / "pedestal_tt.txt").read_text().replace(*replace))
    return folder


@pytest.fixture
def osdi(tmp_path):
    source = tmp_path / "sampler.va"
    assert veriloga.main(["--values", str(VALUES), "--out", str(source)]) == 0
    done = subprocess.run(["openvaf", source.name, "-o", "sampler.osdi"], cwd=tmp_path,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return tmp_path / "sampler.osdi"


# ----------------------------------------------------------------------
# Tolerances
# ----------------------------------------------------------------------

EXTRACTED = {
    "track_bandwidth":   780.0,
    "small_signal_gain": -1.0,
    "hold_feedthrough":  -60.0,
    "hold_droop":        0.06,
    "pedestal":          -135.0,
}


def offset(row, share):
    """A model figure share of the row's tolerance above the extracted one."""
    tolerance, unit = model.TOLERANCES[row]
    extracted = EXTRACTED[row]
    if unit == "%":
        return extracted + abs(extracted) * tolerance * share
    return extracted + tolerance * share


@pytest.mark.parametrize("row", list(model.TOLERANCES))
@pytest.mark.parametrize("share", [0.99, -0.99])
def test_figure_just_inside_passes(row, share):
    assert model.judge(row, offset(row, share), EXTRACTED[row])[1]


@pytest.mark.parametrize("row", list(model.TOLERANCES))
@pytest.mark.parametrize("share", [1.01, -1.01])
def test_figure_just_past_fails(row, share):
    assert not model.judge(row, offset(row, share), EXTRACTED[row])[1]


@pytest.mark.parametrize("row", [row for row, (_, unit) in model.TOLERANCES.items() if unit != "%"])
@pytest.mark.parametrize("share", [0.99, 1.01])
def test_absolute_tolerance_is_symmetric(row, share):
    figure = offset(row, share)
    assert model.judge(row, figure, EXTRACTED[row])[1] == model.judge(row, EXTRACTED[row], figure)[1]


def test_relative_tolerance_is_taken_against_the_extracted_figure():
    """Not symmetric by design: 10.5 % above the extracted droop fails, and
    the extracted droop is 9.5 % under that model figure."""
    assert not model.judge("hold_droop", 0.0663, 0.06)[1]
    assert model.judge("hold_droop", 0.06, 0.0663)[1]


@pytest.mark.parametrize("row, figure", [
    ("track_bandwidth",   390.0),
    ("track_bandwidth",   1560.0),
    ("small_signal_gain", -7.02),
    ("hold_feedthrough",  -53.98),
    ("hold_droop",        0.12),
    ("hold_droop",        0.03),
    ("pedestal",          135.0),
    ("pedestal",          -134.0),
])
def test_factor_of_two_or_swapped_sign_fails(row, figure):
    assert not model.judge(row, figure, EXTRACTED[row])[1]


def test_non_finite_figure_fails():
    assert not model.judge("pedestal", float("nan"), -135.0)[1]
    assert not model.judge("hold_droop", 0.06, 0.0)[1]


# ----------------------------------------------------------------------
# Extracted figures
# ----------------------------------------------------------------------

def test_values_csv_of_the_case():
    figures = model.read_values_csv(CSV, 125)
    assert figures[("track_bandwidth", None)] == 800.0
    assert figures[("hold_droop", 160)] == 0.05
    assert len(figures) == 8


@pytest.mark.parametrize("text, message", [
    (CSV.replace(",tt,", ",typical,").replace(",tt temp=125,", ",typical temp=125,"), "holds 0 lines"),
    ("\n".join(line for line in CSV.splitlines() if not line.startswith("small_signal_gain")), "small_signal_gain"),
    (CSV.replace("hold_droop,tt temp=125,0.05,mV,layout\n", "", 1), "holds 2 lines"),
    (CSV.replace("track_bandwidth,tt,800,MHz,layout", "track_bandwidth,tt,800 MHz,layout"), "4 fields"),
    (CSV.replace("track_bandwidth,tt,800,", "track_bandwidth,tt,8OO,"), "no number"),
    (CSV.replace("small_signal_gain,tt,-1,dB,", "small_signal_gain,tt,-1,V,"), "not in dB"),
    (CSV.replace("small_signal_gain,tt,-1,dB,layout", "small_signal_gain,tt,-1,dB,schematic"), "schematic"),
    (CSV.replace("row,where,", "row,corner,"), "header"),
    ("", "header"),
])
def test_bad_values_csv_fails(text, message):
    with pytest.raises(ModelError, match=message):
        model.read_values_csv(text, 125)


def test_droop_at_another_temperature_is_not_read():
    with pytest.raises(ModelError, match="tt temp=85"):
        model.read_values_csv(CSV, 85)


def test_missing_values_csv_fails(tmp_path, osdi, capsys, monkeypatch):
    monkeypatch.chdir(ROOT)
    assert model.main(arguments(tmp_path, osdi, run=tmp_path / "none")) == 2
    assert "values.csv of the sign-off run" in capsys.readouterr().out


def test_pedestal_run_of_the_case(tmp_path):
    figures = model.read_pedestal_run(pedestal_run(tmp_path))
    assert figures == {("pedestal", -160): -102.0, ("pedestal", 0): -100.0, ("pedestal", 160): -98.0}


def test_missing_pedestal_run_fails(tmp_path):
    with pytest.raises(ModelError, match="does not exist"):
        model.read_pedestal_run(tmp_path)


def test_failed_pedestal_run_fails(tmp_path):
    folder = pedestal_run(tmp_path, ("pedestal_mv = -100\n", "pedestal_mv = -100\nError: measure failed\n"))
    with pytest.raises(ModelError, match="pedestal run failed"):
        model.read_pedestal_run(folder)


# ----------------------------------------------------------------------
# Limits and logs
# ----------------------------------------------------------------------

def test_limits_of_both_kits():
    assert model.read_limits(LIMITS) == {"vdd": 1.8, "temp": 27, "droop_temp": 125}
    limits = model.read_limits((ROOT / "signoff" / "sampler_sg13g2.limits.toml").read_text())
    assert limits["droop_temp"] == 125


@pytest.mark.parametrize("text, message", [
    (LIMITS.replace('name      = "tt"', 'name      = "typical"'), "corners named tt"),
    (LIMITS.replace('figure    = "droop.droop_mv"', 'figure    = "droop.mv"'), "rows of figure"),
    (LIMITS.replace("at        = {temp = 125}", ""), "droop_temp"),
    (LIMITS.replace("vdd       = 1.8", 'vdd       = "1.8"'), "vdd"),
    (LIMITS + "\n[[corner\n", "not TOML"),
])
def test_bad_limits_fail(text, message):
    with pytest.raises(ModelError, match=message):
        model.read_limits(text)


def test_printed_figures_are_counted():
    text = "feedthrough_db = -60.1\nfeedthrough_db = -60.2\nfeedthrough_db = -60.3\n"
    assert model.printed(text, "feedthrough_db", 3) == [-60.1, -60.2, -60.3]
    with pytest.raises(ModelError, match="2 times"):
        model.printed(text.replace("feedthrough_db = -60.3\n", ""), "feedthrough_db", 3)
    with pytest.raises(ModelError, match="not a number"):
        model.printed(text.replace("-60.3", ""), "feedthrough_db", 3)
    with pytest.raises(ModelError, match="not a number"):
        model.printed(text.replace("-60.3", "nan"), "feedthrough_db", 3)


def test_log_errors():
    assert model.log_errors("Error: &x: no such variable.\n")
    assert model.log_errors(" meas tran cross when v(a)=5 rise=1 failed!\n")
    assert model.log_errors("doAnalyses: TRAN:  Timestep too small\n")
    assert not model.log_errors("Warning: source stepping failed\n")
    assert model.log_errors("Warning: source stepping failed\n", model=True)
    assert not model.log_errors("droop_mv = 0.0613\nNote: Simulation executed from .control section\n")


# ----------------------------------------------------------------------
# Decks and the table
# ----------------------------------------------------------------------

def test_deck_puts_the_model_in_place_of_the_sampler(tmp_path):
    text = model.deck(BENCH, tmp_path / "sampler.osdi", CASES / "bench.spice", 1.8, 27)
    lines = text.splitlines()
    assert lines[0] == "hold bench"
    assert f"pre_osdi '{tmp_path / 'sampler.osdi'}'" in lines
    assert ".subckt sampler IN HOLD TRACK IBIAS VDD VSS SUB" in lines
    assert ".temp 27" in lines and ".param vdd=1.8" in lines
    assert [line for line in lines if line.strip().lower() == ".end"] == [".end"]


def test_deck_without_end_fails(tmp_path):
    with pytest.raises(ModelError, match=".end"):
        model.deck(BENCH.replace(".end\n", ""), tmp_path / "sampler.osdi", CASES / "bench.spice", 1.8, 27)


def test_missing_model_figure_fails_its_line():
    extracted = {("pedestal", 0): -100.0, ("hold_droop", 0): 0.05}
    lines = model.compare({("pedestal", 0): -100.1}, extracted)
    assert [line["passed"] for line in lines] == [False, True]
    assert any("missing" in line and "FAIL" in line for line in model.table(lines))


def test_model_figure_without_extracted_one_fails():
    with pytest.raises(ModelError, match="no extracted figure"):
        model.compare({("pedestal", 0): -100.0}, {})


# ----------------------------------------------------------------------
# Whole comparison on the case
# ----------------------------------------------------------------------

def test_case_model_passes(tmp_path, osdi, capsys, monkeypatch):
    monkeypatch.chdir(ROOT)
    assert model.main(arguments(tmp_path, osdi)) == 0
    output = capsys.readouterr().out.splitlines()
    assert output[-1] == "model: passed"
    assert sum(line.endswith("pass") for line in output) == 11


def test_pedestal_run_is_taken_in_place_of_the_values_file(tmp_path, osdi, capsys, monkeypatch):
    monkeypatch.chdir(ROOT)
    folder = pedestal_run(tmp_path / "pedestal", ("pedestal_mv = -100", "pedestal_mv = -99.4"))
    assert model.main(arguments(tmp_path, osdi, CASES / "run", "--pedestal", str(folder))) == 1
    output = capsys.readouterr().out.splitlines()
    assert output[-1] == "model: failed (1 figures)"
    assert any(line.startswith("pedestal 0 mV") and line.endswith("FAIL") for line in output)


def test_halved_bandwidth_fails(tmp_path, osdi, capsys, monkeypatch):
    monkeypatch.chdir(ROOT)
    run = tmp_path / "run" / "spec"
    run.mkdir(parents=True)
    (run / "values.csv").write_text(CSV.replace("track_bandwidth,tt,800,", "track_bandwidth,tt,400,"))
    assert model.main(arguments(tmp_path, osdi, tmp_path / "run")) == 1
    assert capsys.readouterr().out.splitlines()[-1] == "model: failed (1 figures)"


def test_failed_deck_fails(tmp_path, capsys, monkeypatch):
    """An OSDI file that is no compiled model voids every deck."""
    monkeypatch.chdir(ROOT)
    broken = tmp_path / "broken.osdi"
    broken.write_text("not a library\n")
    assert model.main(arguments(tmp_path, broken)) == 1
    output = capsys.readouterr().out.splitlines()
    assert output[-1] == "model: failed (11 figures)"
    assert sum(line.startswith("model: FAIL: ") for line in output) == 4


@pytest.mark.parametrize("flag", ["--values", "--osdi", "--parameters"])
def test_missing_input_fails(tmp_path, osdi, capsys, monkeypatch, flag):
    monkeypatch.chdir(ROOT)
    given = arguments(tmp_path, osdi)
    given[given.index(flag) + 1] = str(tmp_path / "none")
    assert model.main(given) == 2
    assert capsys.readouterr().out.startswith("model: cannot run: ")


def test_values_file_of_another_kit_fails(tmp_path, osdi, capsys, monkeypatch):
    monkeypatch.chdir(ROOT)
    given = arguments(tmp_path, osdi)
    given[given.index("--kit") + 1] = "sg13g2"
    assert model.main(given) == 2
    assert "not sg13g2" in capsys.readouterr().out
