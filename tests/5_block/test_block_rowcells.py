"""The block flow on the row-cell block (issue 14): OpenROAD places and routes
block/rowcells on ixant12 rows, KLayout streams it out with the library's layout merged,
and the merged GDS passes Magic drc(full) and KLayout sky130A_mr.drc, netgen LVS against
the powered Verilog with the hand CDL, and OpenSTA at three corners with OpenRCX
parasitics; every row cell is in it; reports/block_rowcells.md equals a fresh one."""
from __future__ import annotations

import re

import gdstk
import pytest

from block_run import rowcells
from conftest import ROOT
from ixant.cells import ROW_SPECS
from ixant.flow import report
from ixant.rows import TAP_DISTANCE_UM


@pytest.fixture(scope="module")
def r():
    return rowcells()


def test_every_step_passes(r):
    assert r.failures() == {}


def test_drc_zero_in_both_tools(r):
    assert r.drc["magic"] == {} and r.drc["klayout"] == {}


def test_lvs_matches(r):
    assert r.lvs.match, r.lvs.reason
    assert "Final result: Circuits match uniquely." in r.lvs.report


def test_every_row_cell_in_the_merged_gds(r):
    lib = gdstk.read_gds(r.gds)
    names = {c.name for c in lib.cells}
    assert {s.name for s in ROW_SPECS} <= names
    assert {s.name for s in ROW_SPECS} == set(r.cells)
    top = next(c for c in lib.top_level())
    assert top.name == r.design.top


def test_taps_power_straps_and_pins(r):
    """tapcell at ixant.rows.TAP_DISTANCE_UM; met1 rails on every row edge joined by
    met4 straps of both nets, which are the block's power pins; ports on met3."""
    text = r.routed.def_file.read_text()
    spec = text.split("SPECIALNETS", 1)[1].split("END SPECIALNETS", 1)[0]
    for net in ("VPWR", "VGND"):
        body = re.search(rf"-\s+{net}\b(.*?);\s*$", spec, re.S | re.M).group(1)
        assert "met1 480 + SHAPE FOLLOWPIN" in body and "met4 1600 + SHAPE STRIPE" in body, net
    pins = text.split("\nPINS", 1)[1].split("END PINS", 1)[0]
    assert re.search(r"- VPWR .*?LAYER met4", pins, re.S) and re.search(r"- VGND .*?LAYER met4", pins, re.S)
    core_x0 = int(re.search(r"^ROW ROW_0 ixant12 (\d+) ", text, re.M).group(1))
    y0 = re.search(r"^ROW ROW_0 ixant12 \d+ (\d+) ", text, re.M).group(1)
    taps = sorted(int(x) for x in re.findall(rf"ixant12__tap_1 [^(]*\( (\d+) {y0} \)", text))
    assert taps and all(b - a <= TAP_DISTANCE_UM * 1000 for a, b in zip([core_x0] + taps, taps))


def test_signoff_at_every_corner(r):
    so = r.signed.reading
    assert so.rc == {"tt_025C_1v80": "nom", "ss_100C_1v60": "max", "ff_n40C_1v95": "min"}
    assert so.problems == []
    for c in so.rc:
        assert so.slack[(c, "max")] > 0 and so.slack[(c, "min")] > 0


def test_report_equals_a_fresh_one(r, run_dir):
    fresh = report.write(r, run_dir / "block_rowcells.md")
    committed = (ROOT / "reports" / "block_rowcells.md").read_text()
    drop = lambda t: [ln for ln in t.splitlines() if not ln.startswith("Made by ")]   # commit and date
    assert drop(committed) == drop(fresh)
