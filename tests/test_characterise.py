# ----------------------------------------------------------------------
# test_characterise.py    Printed figures and slopes of the characterisation
# ----------------------------------------------------------------------

import pytest

from toolbox import load_tool

tool = load_tool("characterise")


def test_printed_figures(tmp_path):
    path = tmp_path / "run.log"
    path.write_text("noise\npedestal_mv = -135.09\nhold_edge = 4e-08\npedestal_low_mv = -133.2\n")
    assert tool.printed(path, ["pedestal_mv", "pedestal_low_mv"]) == {
        "pedestal_mv": -135.09, "pedestal_low_mv": -133.2}


@pytest.mark.parametrize("text, message", [
    ("pedestal_mv = -135.09\n", "no pedestal_low_mv"),
    ("pedestal_mv = -135.09\npedestal_low_mv = -1x\n", "-1x"),
    ("pedestal_mv = -135.09\npedestal_mv = -135.1\npedestal_low_mv = -1\n", "twice"),
])
def test_garbled_figures_fail(tmp_path, text, message):
    path = tmp_path / "run.log"
    path.write_text(text)
    with pytest.raises(tool.CharacteriseError, match=message):
        tool.printed(path, ["pedestal_mv", "pedestal_low_mv"])


def test_missing_log_fails(tmp_path):
    with pytest.raises(tool.CharacteriseError, match="does not exist"):
        tool.printed(tmp_path / "run.log", ["pedestal_mv"])


@pytest.mark.parametrize("points", [[(1.7, -123.3), (1.8, -135.1), (1.9, -147.2)],
                                    [(1.9, -147.2), (1.8, -135.1), (1.7, -123.3)]])
def test_slope_in_either_order(points):
    assert tool.slope(points) == pytest.approx(-119.5, rel=1e-6)


def test_slope_of_one_supply_fails():
    with pytest.raises(tool.CharacteriseError, match="two different"):
        tool.slope([(1.8, -135.1), (1.8, -135.2)])


def test_wrong_sample_count_fails(tmp_path):
    for number in range(1, 40):
        folder = tmp_path / "spec" / "pedestal" / f"tt_sample_{number}"
        folder.mkdir(parents=True)
        (folder / "run.log").write_text("pedestal_mv = -135\n")
    with pytest.raises(tool.CharacteriseError, match="39 pedestal samples"):
        tool.pedestal_samples(tmp_path)


def test_stretch_bounds_come_from_the_limits():
    assert tool.bound("sky130", "ktc_noise") == 100
    assert tool.bound("sg13g2", "pedestal_spread") == 0.1


def test_unknown_row_has_no_bound():
    with pytest.raises(tool.CharacteriseError, match="no row"):
        tool.bound("sky130", "nothing")


def write_droop_samples(folder, values):
    for number, value in enumerate(values, start=1):
        place = folder / "spec" / "droop" / f"ff_cold_high_temp_125_sample_{number}"
        place.mkdir(parents=True)
        (place / "run.log").write_text(f"droop_mv = 0.01\ndroop_largest_mv = {value}\n")


@pytest.mark.parametrize("values", [[0.40] * 29 + [0.46], [0.46] + [0.40] * 29])
def test_droop_samples_in_either_order(tmp_path, values):
    write_droop_samples(tmp_path, values)
    found = tool.droop_samples(tmp_path)
    assert found["samples"] == 30
    assert found["greatest_mv"] == 0.46
    assert found["mean_mv"] == pytest.approx(0.402)
    assert found["three_sigma_mv"] == pytest.approx(0.402 + 3 * found["sigma_mv"])


def test_wrong_droop_sample_count_fails(tmp_path):
    write_droop_samples(tmp_path, [0.4] * 29)
    with pytest.raises(tool.CharacteriseError, match="29 droop samples"):
        tool.droop_samples(tmp_path)


def test_droop_sample_without_its_figure_fails(tmp_path):
    write_droop_samples(tmp_path, [0.4] * 30)
    (tmp_path / "spec" / "droop" / "ff_cold_high_temp_125_sample_7" / "run.log").write_text("droop_mv = 0.4\n")
    with pytest.raises(tool.CharacteriseError, match="no droop_largest_mv"):
        tool.droop_samples(tmp_path)
