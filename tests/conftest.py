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


def listed_miss(key, error):
    """A case that fails today: its key must stand on signoff/pending, and the test is then an expected failure."""
    from sidrift import pending
    listed = {":".join(parts) for _, parts, _ in pending.rows(ROOT / "signoff" / "pending")}
    if key not in listed:
        pytest.fail(f"{error}; the case fails and {key} is not on signoff/pending")
    pytest.xfail(f"listed miss {key}: {error}")


def not_listed(key):
    """A case that passes: a row left under its key must be removed."""
    from sidrift import pending
    listed = {":".join(parts) for _, parts, _ in pending.rows(ROOT / "signoff" / "pending")}
    assert key not in listed, f"the case passes now; remove {key} from signoff/pending"
