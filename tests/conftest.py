# ==============================================================================
# conftest.py  Shared fixtures of the Gulrow tests
# ==============================================================================

import copy
import os
import pathlib

import pytest

from gulrow.blocks import sense_amp

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
KIT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"


@pytest.fixture(scope="session")
def params():
    return sense_amp.load()


@pytest.fixture
def fresh(params):
    """A copy of the parameter set that a test may change."""
    return copy.deepcopy(params)
