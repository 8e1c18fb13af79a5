# ----------------------------------------------------------------------
# test_rows.py    Follower rows against the sizing allocation
# ----------------------------------------------------------------------

import pathlib
import tomllib

import pytest

from huetap import kits, sizing

ROOT = pathlib.Path(__file__).resolve().parent.parent


def _rows(kit_name):
    text = (ROOT / "signoff" / f"sampler_{kit_name}.toml").read_text()
    return {row["name"]: row for row in tomllib.loads(text)["spec"]}


@pytest.mark.parametrize("kit_name", ["sky130", "sg13g2"])
def test_follower_rows_follow_the_allocation(kit_name):
    kit = kits.load(kit_name)
    record = sizing.size(kit, sizing.load_constants(kit))
    allocation = record["follower"]["allocation"]
    rows = _rows(kit_name)

    # The row may round the allocation up by less than 10 MHz, never down.
    bandwidth = rows["follower_bandwidth"]["min"]
    assert allocation["bandwidth_mhz_row"] <= bandwidth < allocation["bandwidth_mhz_row"] + 10
    assert rows["follower_gain"]["min"] == allocation["gain_db_row"]
