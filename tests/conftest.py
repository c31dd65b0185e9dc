# Shared test set-up

import os
import re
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


@pytest.fixture
def spec_with(tmp_path, root):
    """The committed spec with its bit count replaced, read through the spec reader."""
    from incgm import spec as spec_module

    def load(bits):
        path = tmp_path / f"bits_{bits}.toml"
        text = (root / "specs/pga1db.toml").read_text()
        path.write_text(re.sub(r"(?m)^bits = \d+", f"bits = {bits}", text))
        return spec_module.load(path)
    return load
