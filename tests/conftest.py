import os
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

os.environ.setdefault("PDK_ROOT", "/opt/pdk")


@pytest.fixture
def cases():
    return CASES


@pytest.fixture(autouse=True)
def at_root(monkeypatch):
    monkeypatch.chdir(ROOT)
