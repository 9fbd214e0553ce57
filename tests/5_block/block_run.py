"""One run of the block flow on the row-cell block per pytest run, shared by the
tests/5_block/test_block_*.py modules (ixant/flow/run.py; run folder build/test/block_rowcells)."""
from __future__ import annotations

import functools

from conftest import BUILD
from ixant.flow import run

OUT = BUILD / "block_rowcells"


@functools.cache
def rowcells() -> run.Result:
    return run.run("rowcells", OUT)
