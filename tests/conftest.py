# ----------------------------------------------------------------------
# conftest.py    Shared SKY130 kit and design record fixtures
# ----------------------------------------------------------------------

import pytest

from huetap import kits, sizing


@pytest.fixture(scope="session")
def sky130():
    return kits.load("sky130")


@pytest.fixture(scope="session")
def sky130_record(sky130):
    return sizing.size(sky130, sizing.load_constants(sky130))
