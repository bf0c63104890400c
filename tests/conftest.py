"""Shared fixtures of the tests"""

import os
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "src"))
os.environ.setdefault("PDK_ROOT", "/opt/pdk")
os.environ.setdefault("PDK", "sky130A")


@pytest.fixture(scope="session")
def root():
    return ROOT


@pytest.fixture(scope="session")
def devices(root):
    from emmer import table

    return table.load(root / "ldo" / "devices.toml")
