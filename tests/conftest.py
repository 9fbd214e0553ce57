"""Shared fixtures: the library built once per test session under build/test/."""
from __future__ import annotations

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from ixant.cells import SPECS  # noqa: E402
from ixant.writers.gds import write_gds  # noqa: E402

BUILD = ROOT / "build" / "test"


@pytest.fixture(scope="session")
def cells():
    return {s.name: s.build() for s in SPECS}


@pytest.fixture(scope="session")
def lib_gds(cells):
    p = BUILD / "lib" / "ixant12.gds"
    write_gds(list(cells.values()), p)
    return p
