"""A check that cannot run fails.  Each test damages one input or one output of a
DRC or LVS gate (ixant/check/) and asserts that the gate FAILS with a message:
pytest.raises(ToolError, match=...) or an LVS result with match False and a reason.
Damaged files are copies made here, in the test's run folder; the damaged CDL is
tests/cases/garbled/no_subckt.cdl.  Where a test damages a tool's output it first
checks that the undamaged output of the same run passes."""
from __future__ import annotations

import json
import re

import pytest

from conftest import BUILD, CASES, ROOT
from ixant.check import klayout, magic, netgen
from ixant.check.tools import MAGICRC, ToolError, run

CELL = "ixant12__inv_1"          # in the first half of the library GDS
MISSING = "ixant12__nosuch_1"    # not in the library


@pytest.fixture
def half_gds(lib_gds, run_dir):
    """A copy of the library GDS cut to half its bytes (CELL lies wholly in that half)."""
    data = lib_gds.read_bytes()
    cut = data[: len(data) // 2]
    assert CELL.encode() in cut and len(cut) < len(data)
    p = run_dir / "half.gds"
    p.write_bytes(cut)
    return p


# ---- Magic DRC ------------------------------------------------------------------

def test_magic_drc_truncated_gds(half_gds, run_dir):
    """Gate: magic.drc.  Damage: the library GDS cut to half its bytes; the cell
    checked was read whole, so only Magic's read error shows the damage."""
    with pytest.raises(ToolError, match=r"Magic could not read .*half\.gds.*Unexpected EOF"):
        magic.drc(half_gds, CELL, run_dir / "magic")


def test_magic_drc_missing_cell(lib_gds, run_dir):
    """Gate: magic.drc.  Damage: a cell name that is not in the GDS (Magic makes an
    empty cell for it, whose DRC finds nothing)."""
    with pytest.raises(ToolError, match=rf"Magic found no cell {MISSING} in .*ixant12\.gds"):
        magic.drc(lib_gds, MISSING, run_dir / "magic")


def test_magic_drc_output_without_completion_marker(lib_gds, run_dir):
    """Gate: magic.parse_drc.  Damage: the output of a real DRC run of CELL with its
    completion marker line (IXANT-DRC-DONE) removed."""
    res = magic.drc(lib_gds, CELL, run_dir)
    out = (run_dir / "drc.log").read_text()
    assert magic.parse_drc(out, [CELL], lib_gds.resolve()) == {CELL: res}
    cut = "\n".join(ln for ln in out.splitlines() if ln != f"IXANT-DRC-DONE {CELL}")
    assert cut != out
    with pytest.raises(ToolError, match=rf"Magic DRC did not finish for {CELL} \(no IXANT-DRC-DONE"):
        magic.parse_drc(cut, [CELL], lib_gds.resolve())


def test_magic_drc_malformed_result_line(lib_gds, run_dir):
    """Gate: magic.parse_drc.  Damage: in the output of a real DRC run of CELL (alone,
    so it has nwell.4/LU errors: README), the tab between the rule text and the box
    of one IXANT-DRC line turned into a space, so the line has three fields."""
    res = magic.drc(lib_gds, CELL, run_dir)
    assert res, "a lone logic cell has drc(full) errors (nwell.4, LU.2, LU.3)"
    out = (run_dir / "drc.log").read_text()
    line = next(ln for ln in out.splitlines() if ln.startswith("IXANT-DRC\t"))
    bad = line.rsplit("\t", 1)[0] + " " + line.rsplit("\t", 1)[1]
    with pytest.raises(ToolError, match=r"malformed IXANT-DRC line"):
        magic.parse_drc(out.replace(line, bad, 1), [CELL], lib_gds.resolve())


# ---- KLayout DRC ----------------------------------------------------------------

def test_klayout_drc_truncated_gds(half_gds, run_dir):
    """Gate: klayout.drc.  Damage: the library GDS cut to half its bytes."""
    with pytest.raises(ToolError, match=r"(?s)klayout exited 1 .*Unexpected end-of-file"):
        klayout.drc(half_gds, CELL, run_dir / "klayout")


def test_klayout_drc_missing_cell(lib_gds, run_dir):
    """Gate: klayout.drc.  Damage: a cell name that is not in the GDS."""
    with pytest.raises(ToolError, match=rf"(?s)klayout exited 1 .*Cell name {MISSING} not found"):
        klayout.drc(lib_gds, MISSING, run_dir / "klayout")


@pytest.fixture(scope="module")
def klayout_log(lib_gds):
    """stdout of one real KLayout DRC run of CELL (folder named after this module)."""
    wd = BUILD / "test_check_garbled" / "klayout"
    assert klayout.drc(lib_gds, CELL, wd) == {}
    return (wd / f"{CELL}.klayout.log").read_text()


@pytest.mark.parametrize("group", ["feol", "beol", "offgrid"])
def test_klayout_log_without_section(klayout_log, group):
    """Gate: klayout.check_log.  Damage: the log of a real run of CELL with every line
    of one section's heading (FEOL / BEOL / OFFGRID-ANGLES section) removed."""
    klayout.check_log(klayout_log, CELL)
    text = klayout.SECTIONS[group]
    cut = "\n".join(ln for ln in klayout_log.splitlines() if ln.strip() != text)
    assert cut != klayout_log
    with pytest.raises(ToolError, match=rf"the {group} section did not run \(no '{text}'"):
        klayout.check_log(cut, CELL)


def test_klayout_log_without_end(klayout_log):
    """Gate: klayout.check_log.  Damage: the log of a real run of CELL cut before its
    last line (`release <version>`), as if the deck had stopped early."""
    lines = klayout_log.rstrip().splitlines()
    assert re.fullmatch(r"release \S+", lines[-1])
    with pytest.raises(ToolError, match=r"did not run to the end of the deck"):
        klayout.check_log("\n".join(lines[:-1]), CELL)


# ---- netgen LVS -----------------------------------------------------------------

def _real_lvs(lib_gds, wd, cdl=ROOT / "cdl" / "inv.cdl"):
    net = magic.extract(lib_gds, CELL, wd)
    return netgen.lvs(net, CELL, cdl, CELL, wd)


def test_lvs_cdl_without_subcircuit(lib_gds, run_dir):
    """Gate: netgen.lvs.  Damage: a CDL that has no .subckt of the cell
    (tests/cases/garbled/no_subckt.cdl); netgen exits 0 and writes no report."""
    with pytest.raises(ToolError, match=rf"(?s)netgen wrote no report .*Cannot find cell {CELL}"):
        _real_lvs(lib_gds, run_dir, CASES / "garbled" / "no_subckt.cdl")


def test_lvs_report_cut_in_half(lib_gds, run_dir):
    """Gate: netgen.verdict.  Damage: the real report of CELL (which matches) cut at
    half its lines, fed with the real JSON."""
    assert _real_lvs(lib_gds, run_dir).match
    rpt = run_dir / f"{CELL}.lvs.out"
    data = json.loads(rpt.with_suffix(".json").read_text())
    lines = rpt.read_text().splitlines(keepends=True)
    assert netgen.verdict("".join(lines), data, CELL, CELL).match
    with pytest.raises(ToolError, match=r"has 0 'Final result:' lines"):
        netgen.verdict("".join(lines[: len(lines) // 2]), data, CELL, CELL)


def test_lvs_json_missing(lib_gds, run_dir):
    """Gate: netgen.read_result.  Damage: the JSON of a real run of CELL deleted."""
    assert _real_lvs(lib_gds, run_dir).match
    rpt = run_dir / f"{CELL}.lvs.out"
    rpt.with_suffix(".json").unlink()
    with pytest.raises(ToolError, match=rf"netgen wrote no JSON {CELL}\.lvs\.json"):
        netgen.read_result(rpt, CELL, CELL)


def test_lvs_swapped_net_is_a_mismatch(lib_gds, run_dir):
    """Gate: netgen.lvs.  Damage: a copy of cdl/buf.cdl with the gate of buf_1's
    output NMOS on A instead of n1: a true mismatch, read as match False."""
    cdl = run_dir / "buf_swapped.cdl"
    text = (ROOT / "cdl" / "buf.cdl").read_text()
    cdl.write_text(text.replace("XMN2 X n1 VGND", "XMN2 X A VGND", 1))
    assert cdl.read_text() != text
    net = magic.extract(lib_gds, "ixant12__buf_1", run_dir)
    r = netgen.lvs(net, "ixant12__buf_1", cdl, "ixant12__buf_1", run_dir)
    assert not r.match
    assert "Final result: Top level cell failed pin matching." in r.reason, r.reason


# ---- tools.run ------------------------------------------------------------------

def test_run_missing_executable(run_dir):
    """Gate: tools.run.  Damage: an executable that does not exist."""
    with pytest.raises(ToolError, match=r"ixant-no-such-tool: executable not found"):
        run(["ixant-no-such-tool", "-b"], run_dir)


def test_run_time_out(run_dir):
    """Gate: tools.run.  Damage: a time-out of 2 s on a Magic script that waits 60 s."""
    (run_dir / "wait.tcl").write_text("after 60000\nquit -noprompt\n")
    with pytest.raises(ToolError, match=r"magic timed out after 2 s"):
        run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), "wait.tcl"], run_dir, timeout=2)
