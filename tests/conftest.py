# ----------------------------------------------------------------------
# conftest.py  Shared test set-up
# ----------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "src"))


@pytest.fixture
def root():
    return ROOT


@pytest.fixture
def mission():
    from sidrift import config
    return config.load(ROOT / "config" / "mission.toml")
