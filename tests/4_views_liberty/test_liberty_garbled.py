"""Every Liberty gate of test_char.py (liberty_gates.py) must reject a damaged library.

Two damages, each a patch of tests/cases/garbled/ applied (conftest.patched_copy: GNU
patch, no fuzz) to a copy of the committed lib/ixant12__tt_025C_1v80.lib:
  lib_brace_removed.patch      the closing brace of ixant12__inv_1's pg_pin ("VPWR") group
                               deleted: a syntax error, the file ends with a group open
  lib_table_row_removed.patch  one of the 7 rows of ixant12__inv_1's cell_fall table
                               deleted: a 6 x 7 table against 7-point axes
Each test runs one gate (OpenSTA, Yosys, liberty-parser, the project's reader
read_cell + 7x7) on one damaged copy and asserts it reports the damage.  Before these
gates existed, Yosys and liberty-parser accepted the short table and read_cell read
ixant12__inv_1 past its missing brace without complaint; their gates now add the
table-shape check and the brace checks (liberty_gates.py, ixant.char.kitref)."""
from __future__ import annotations

from pathlib import Path

import pytest

from conftest import BUILD, CASES, ROOT, patched_copy
from liberty_gates import completeness_problems, liberty_parser_problems, sta_problems, yosys_problems

TT = ROOT / "lib" / "ixant12__tt_025C_1v80.lib"
CORNER = "tt_025C_1v80"
WORK = BUILD / "liberty_garbled"


@pytest.fixture(scope="module")
def brace_removed() -> Path:
    return patched_copy(TT, CASES / "garbled" / "lib_brace_removed.patch", WORK / "brace_removed.lib")


@pytest.fixture(scope="module")
def row_removed() -> Path:
    return patched_copy(TT, CASES / "garbled" / "lib_table_row_removed.patch", WORK / "row_removed.lib")


def _has(problems: list[str], *needles: str) -> bool:
    return any(all(n in p for n in needles) for p in problems)


# ---------------------------------------------------------------- a brace removed

def test_opensta_rejects_a_missing_brace(brace_removed):
    """Gate: OpenSTA read_liberty + report_lib_cell (sta_problems).  Damage: a closing
    brace removed.  OpenSTA reports a syntax error and exits non-zero."""
    bad = sta_problems(brace_removed, WORK / "sta_brace")
    assert _has(bad, "syntax error") and _has(bad, "EXIT"), bad


def test_yosys_rejects_a_missing_brace(brace_removed):
    """Gate: Yosys read_liberty -lib (yosys_problems).  Damage: a closing brace removed.
    Yosys reports a syntax error and exits non-zero."""
    bad = yosys_problems(brace_removed)
    assert _has(bad, "Syntax error in liberty file") and _has(bad, "EXIT"), bad


def test_liberty_parser_rejects_a_missing_brace(brace_removed):
    """Gate: liberty-parser (liberty_parser_problems).  Damage: a closing brace removed.
    The parser raises; the gate reports it."""
    bad = liberty_parser_problems(brace_removed, CORNER)
    assert _has(bad, "liberty-parser cannot parse"), bad


def test_read_cell_gate_rejects_a_missing_brace(brace_removed):
    """Gate: the project's reader, ixant.char.kitref (completeness_problems).  Damage: a
    closing brace removed.  brace_problems finds a group open at the end, and
    cell_block refuses ixant12__inv_1, whose braces now run on into the next cell
    (read_cell read it without complaint before cell_block checked this)."""
    bad = completeness_problems(brace_removed)
    assert _has(bad, "still open at the end of the file"), bad
    assert _has(bad, "ixant12__inv_1", "another cell group starts inside its braces"), bad


# ---------------------------------------------------------------- a table row removed

def test_opensta_rejects_a_short_table(row_removed):
    """Gate: OpenSTA read_liberty + report_lib_cell (sta_problems).  Damage: a row of a
    7x7 values() table removed.  OpenSTA warns that the table has 6 rows for 7 axis points."""
    bad = sta_problems(row_removed, WORK / "sta_row")
    assert _has(bad, "cell_fall has 6 rows but axis has 7"), bad


def test_yosys_gate_rejects_a_short_table(row_removed):
    """Gate: Yosys read_liberty -lib (yosys_problems).  Damage: a row of a 7x7 values()
    table removed.  Yosys itself accepts it (it does not read tables); the gate's
    table-shape check names the table."""
    bad = yosys_problems(row_removed)
    assert _has(bad, "ixant12__inv_1", "cell_fall", "6 row(s)", "want 7 x 7"), bad


def test_liberty_parser_gate_rejects_a_short_table(row_removed):
    """Gate: liberty-parser (liberty_parser_problems).  Damage: a row of a 7x7 values()
    table removed.  liberty-parser parses it; the gate's table-shape check names the table."""
    bad = liberty_parser_problems(row_removed, CORNER)
    assert _has(bad, "ixant12__inv_1", "cell_fall", "6 row(s)", "want 7 x 7"), bad


def test_read_cell_gate_rejects_a_short_table(row_removed):
    """Gate: the project's reader, read_cell + the 7x7 completeness check
    (completeness_problems).  Damage: a row of a 7x7 values() table removed."""
    bad = completeness_problems(row_removed)
    assert _has(bad, "ixant12__inv_1 A->Y combinational cell_fall", "want 7x7"), bad
