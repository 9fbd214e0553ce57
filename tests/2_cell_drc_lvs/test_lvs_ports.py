"""LVS alone must fail on a CDL whose `.subckt` line has two ports swapped (the
specification's LVS fault).  The damaged copy comes from
tests/cases/faults/inv_1_ports_swapped.patch (A and Y of inv_1 trade places).

Today netgen pairs pins by name, so the swapped copy matches: this is the listed
miss U37 of UNMET.md, run on every CI run (and U29, the port-order check that would
catch it, is owed).  The control: the same LVS of the undamaged CDL matches."""
from __future__ import annotations

import pytest

from conftest import CASES, ROOT, patched_copy
from ixant.check import magic, netgen

CELL = "ixant12__inv_1"
CDL = ROOT / "cdl" / "inv.cdl"


@pytest.fixture
def extracted(lib_gds, run_dir):
    return magic.extract(lib_gds, CELL, run_dir / "extract")


def test_lvs_matches_the_undamaged_cdl(extracted, run_dir):
    r = netgen.lvs(extracted, CELL, CDL, CELL, run_dir / "good")
    assert r.match, r.reason


@pytest.mark.unmet("U37", match=r"LVS matched a CDL with ports A and Y swapped")
def test_lvs_fails_on_swapped_subckt_ports(extracted, run_dir):
    bad = patched_copy(CDL, CASES / "faults" / "inv_1_ports_swapped.patch", run_dir / "inv.cdl")
    assert f".subckt {CELL} Y VGND VNB VPB VPWR A" in bad.read_text()
    r = netgen.lvs(extracted, CELL, bad, CELL, run_dir / "bad")
    assert not r.match, "LVS matched a CDL with ports A and Y swapped in the .subckt line"
