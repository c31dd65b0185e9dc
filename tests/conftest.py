# Shared test set-up

import os
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))


@pytest.fixture(scope="session")
def root():
    return ROOT


@pytest.fixture(scope="session")
def kit():
    from incgm.kit import Kit
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("PDK_ROOT is not set; the tests need the kit")
    return Kit()


@pytest.fixture(scope="session")
def spec():
    from incgm import spec as spec_module
    return spec_module.load(ROOT / "specs/pga1db.toml")


@pytest.fixture(scope="session")
def tables():
    """The tables `make tables` built; the tests that size or compare need all of them."""
    from incgm import gmid
    folder = ROOT / "build/gmid"
    if not (folder / "tables.json").is_file():
        pytest.fail("build/gmid has no tables: run `make tables` first")
    return gmid.Tables(folder)
