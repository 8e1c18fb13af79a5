# ----------------------------------------------------------------------
# conftest.py    Shared kit and design record fixtures
# ----------------------------------------------------------------------

import pytest

from huetap import kits, sizing


@pytest.fixture(scope="session")
def sky130():
    return kits.load("sky130")


@pytest.fixture(scope="session")
def sky130_record(sky130):
    return sizing.size(sky130, sizing.load_constants(sky130))


@pytest.fixture(scope="session")
def sg13g2():
    return kits.load("sg13g2")


@pytest.fixture(scope="session")
def sg13g2_constants(sg13g2):
    return sizing.load_constants(sg13g2)


@pytest.fixture(scope="session")
def sg13g2_record(sg13g2, sg13g2_constants):
    return sizing.size(sg13g2, sg13g2_constants)
