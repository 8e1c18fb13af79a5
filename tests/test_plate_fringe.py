# ----------------------------------------------------------------------
# test_plate_fringe.py    Top-metal squares over grounded plates
# ----------------------------------------------------------------------

import shutil

import pytest
from toolbox import load_tool

from huetap import kits

tool = load_tool("plate_fringe")


@pytest.fixture(scope="module", params=["sky130", "sg13g2"])
def kit(request):
    return kits.load(request.param)


def test_cases_cover_every_metal_below_the_top_plate(kit):
    top, drawn = tool.cases(kit)
    plates = {metal for _, _, metal in drawn if metal}
    assert top not in plates
    assert plates == {metal for metal, _ in kit.metals[:kit.metal_index(top)]}
    assert len({name for name, _, _ in drawn}) == len(drawn)


def test_a_missing_square_fails(kit):
    _, drawn = tool.cases(kit)
    with pytest.raises(tool.FringeError, match="no capacitance from top_alone_10"):
        tool.substrate_ff(kit, drawn, {})


def test_squares_against_the_substrate(kit, tmp_path):
    assert shutil.which("magic"), "magic is not on PATH; the squares cannot be extracted"
    drawn, found = tool.extract(kit, tmp_path)
    figures = tool.substrate_ff(kit, drawn, found)
    for side in (10, 20):
        alone = figures[f"alone_{side}"][0]
        over = [total for name, (total, _) in figures.items()
                if name.endswith(f"_{side}") and not name.startswith("alone")]
        assert over and all(0 < total < alone for total in over)

    # A plate on any lower metal leaves the same charge per um of edge,
    # twice as much for a square twice the side.
    top, _ = tool.cases(kit)
    below = [metal for metal, _ in kit.metals[:kit.metal_index(top)]]
    per_edge = {figures[f"{metal}_{side}"][1] for metal in below for side in (10, 20)}
    assert max(per_edge) == pytest.approx(min(per_edge), rel=0.01)
