import os
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SIZES = ROOT / "design" / "column.sizes.toml"
SPEC = ROOT / "spec" / "column.toml"


@pytest.fixture
def root():
    return ROOT


@pytest.fixture(autouse=True)
def _kit_env(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", os.environ.get("PDK_ROOT", "/opt/pdk"))
    monkeypatch.setenv("PDK", "ihp-sg13g2")
