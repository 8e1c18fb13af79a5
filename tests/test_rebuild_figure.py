# ----------------------------------------------------------------------
# test_rebuild_figure.py    Plot of the rebuilt subpeak
# ----------------------------------------------------------------------

import pytest

from toolbox import load_tool

tool = load_tool("rebuild_figure")

HEADER = "step,strobe_delay_ps,held_v,reference_v,fitted_v"


def points(rows):
    return "\n".join([HEADER, *rows]) + "\n"


GOOD = points(f"{step},{310 + 100 * step},{0.7 + 0.001 * step},{0.83 + 0.001 * step},{0.7 + 0.001 * step}"
              for step in range(8))


def test_plot_is_repeatable(tmp_path):
    source = tmp_path / "rebuild_points.csv"
    source.write_text(GOOD)
    first, second = tmp_path / "first.svg", tmp_path / "second.svg"
    assert tool.main(["--kit", "sky130", "--corner", "tt", "--points", str(source), "--out", str(first)]) == 0
    assert tool.main(["--kit", "sky130", "--corner", "tt", "--points", str(source), "--out", str(second)]) == 0
    assert first.read_bytes().replace(b"first", b"") == second.read_bytes().replace(b"second", b"")
    assert b"Rebuilt subpeak, SKY130, tt" in first.read_bytes()


def test_columns_are_read(tmp_path):
    source = tmp_path / "rebuild_points.csv"
    source.write_text(GOOD)
    columns = tool.read_points(source)
    assert columns["strobe_delay_ps"][3] == 610.0
    assert columns["held_v"][2] == pytest.approx(0.702)


@pytest.mark.parametrize("text, message", [
    (GOOD.replace(HEADER, "step,strobe_delay_ps,held_v,fitted_v,reference_v"), "header"),
    (GOOD.replace("0.703,", "0.7o3,", 1), "not a number"),
    (points(["0,310,0.7,0.83,0.7"]), "too few"),
    (points(["0,310,0.7,0.83,0.7", "2,510,0.7,0.83,0.7"]), "do not run"),
    (points(["1,310,0.7,0.83,0.7", "0,410,0.7,0.83,0.7"]), "do not run"),
    (points(["0,310,0.7,0.83"]), "not a number"),
])
def test_bad_points_fail(tmp_path, text, message):
    source = tmp_path / "rebuild_points.csv"
    source.write_text(text)
    with pytest.raises(tool.FigureError, match=message):
        tool.read_points(source)


def test_missing_points_fail(tmp_path, capsys):
    assert tool.main(["--kit", "sg13g2", "--corner", "tt", "--points", str(tmp_path / "none.csv"),
                      "--out", str(tmp_path / "out.svg")]) == 1
    assert "does not exist" in capsys.readouterr().err
    assert not (tmp_path / "out.svg").exists()
