"""Planted faults and garbled inputs of the block flow (issue 14), each a patch under
tests/cases/ applied to a copy, each caught by the gate it belongs to:

- the routed DEF of the row-cell block (tests/cases/faults/block_*.patch), streamed out
  again: a short between two signal nets, a cell master swapped, a cell left unplaced
  (netgen LVS must fail on each); a met1 shape one grid step under the met1 spacing rule
  (Magic and KLayout must each report it) and its twin exactly at the rule (both pass);
- the design's SDC (tests/cases/garbled/sdc_*.patch): a clock that is not defined, a line
  cut short (the flow must stop);
- the SDC at sign-off (tests/cases/faults/sta_*.patch): each limit just past in one corner
  while the others pass, and its twin just inside (passes): setup at ss, hold at ff, max
  transition at ss, max capacitance at ff; one output of fifteen unconstrained;
- the readers: a sign-off log with a section removed, a stream-out of a cell the library
  GDS does not hold, a missing tool (each must fail)."""
from __future__ import annotations

import re
import shutil
from concurrent.futures import ThreadPoolExecutor

import pytest

from block_run import rowcells
from conftest import BUILD, CASES, patched_copy, path_without
from ixant.check.tools import ToolError
from ixant.flow import run, signoff, spec, streamout

OUT = BUILD / "block_faults"
DEF_FAULTS = ["block_short_y_fan0_y_fan1", "block_master_swapped", "block_cell_unplaced",
              "block_met1_spacing", "block_met1_spacing_at_rule"]


@pytest.fixture(scope="module")
def r():
    return rowcells()


def _def_fault(r, name):
    wd = OUT / name
    if wd.exists():
        shutil.rmtree(wd)
    top = r.design.top
    damaged = patched_copy(r.routed.def_file, CASES / "faults" / f"{name}.patch", wd / f"{top}.def")
    gds = wd / "stream" / f"{top}.gds"
    streamout.stream(damaged, run.CELL_LEF, run.LIB_GDS, top, gds)
    return run.drc(gds, top, wd / "drc"), run.lvs(gds, r.routed.pwr_verilog, top, wd / "lvs")


@pytest.fixture(scope="module")
def def_faults(r):
    with ThreadPoolExecutor(3) as ex:
        return dict(zip(DEF_FAULTS, ex.map(lambda n: _def_fault(r, n), DEF_FAULTS)))


@pytest.mark.parametrize("name", ["block_short_y_fan0_y_fan1", "block_master_swapped", "block_cell_unplaced"])
def test_lvs_fails_on_a_damaged_layout(def_faults, name):
    _, lvs = def_faults[name]
    assert not lvs.match and lvs.reason


def test_short_is_named_by_lvs(def_faults):
    drc, lvs = def_faults["block_short_y_fan0_y_fan1"]
    assert drc == {"magic": {}, "klayout": {}}        # a short that is clean in DRC: LVS alone sees it
    assert re.search(r"Net: y_fan0", lvs.report) and "Final result: Top level cell failed pin matching." in lvs.report


def test_met1_spacing_one_step_under_the_rule_fails_both_drc_tools(def_faults):
    drc, lvs = def_faults["block_met1_spacing"]
    assert list(drc["magic"]) == ["Metal1 spacing < 0.14um (met1.2)"]
    assert drc["klayout"] == {"m1.2": 1}
    assert lvs.match                                    # same net: a DRC fault alone


def test_met1_spacing_at_the_rule_passes_both_drc_tools(def_faults):
    drc, lvs = def_faults["block_met1_spacing_at_rule"]
    assert drc == {"magic": {}, "klayout": {}} and lvs.match


@pytest.mark.parametrize("patch, match", [
    ("sdc_undefined_clock", r"STA-0138\] clock arg 'nosuchclk' clock not found"),
    ("sdc_cut_line", r"exited 1|incomplete command|missing close-bracket"),
])
def test_the_flow_stops_on_a_garbled_sdc(run_dir, patch, match):
    sdc = patched_copy(run.design("rowcells").sdc, CASES / "garbled" / f"{patch}.patch", run_dir / "x.sdc")
    with pytest.raises((run.FlowError, ToolError), match=match):
        run.route(run.design("rowcells"), run_dir / "route", sdc=sdc)


def _signoff(r, run_dir, patch):
    sdc = patched_copy(r.design.sdc, CASES / "faults" / f"{patch}.patch", run_dir / "x.sdc")
    return run.signoff(r.routed.odb, sdc, run_dir / "signoff").reading


@pytest.mark.parametrize("patch, problem", [
    ("sta_setup_ss_fails", r"ss_100C_1v60 max: a path with slack -0\.\d+ ns \(VIOLATED\)"),
    ("sta_hold_ff_fails", r"ff_n40C_1v95 min: a path with slack -0\.\d+ ns \(VIOLATED\)"),
    ("sta_max_transition_ss_fails", r"ss_100C_1v60: max slew of \S+ 0\.\d+ past its limit 0\.1190 \(VIOLATED\)"),
    ("sta_max_capacitance_ff_fails", r"ff_n40C_1v95: max capacitance of \S+ 0\.\d+ past its limit 0\.0165 \(VIOLATED\)"),
    ("sta_output_unconstrained", r"Warning: There is 1 unconstrained endpoint\."),
])
def test_signoff_fails_on_one_item_just_past_its_limit(r, run_dir, patch, problem):
    """One corner (or one port) past the limit, the others inside it: that item alone fails."""
    reading = _signoff(r, run_dir, patch)
    assert len(reading.problems) == 1 and re.fullmatch(problem, reading.problems[0]), reading.problems


@pytest.mark.parametrize("patch", ["sta_setup_inside", "sta_hold_inside", "sta_max_transition_inside",
                                   "sta_max_capacitance_inside"])
def test_signoff_passes_just_inside_its_limit(r, run_dir, patch):
    assert _signoff(r, run_dir, patch).problems == []


# ---- readers and tools ------------------------------------------------------------

@pytest.mark.parametrize("cut, problem", [
    (r"^Found 0 unannotated drivers\.\n", r"no 'Found N unannotated drivers' line"),
    (r"(?s)(SIGNOFF: timing ss_100C_1v60\n.*?)Path Type: min.*?(?=SIGNOFF: timing ff)", r"ss_100C_1v60: no min path"),
    (r"(?s)(SIGNOFF: timing tt_025C_1v80\n.*?)max capacitance\n.*?(?=SIGNOFF: timing ss)", r"tt_025C_1v80: no max capacitance row"),
])
def test_a_signoff_log_with_a_section_removed_fails(r, cut, problem):
    log = r.signed.log
    assert signoff.read(log).problems == []
    damaged = re.sub(cut, lambda m: m.group(1) if m.groups() else "", log, count=1, flags=re.M)
    assert damaged != log
    problems = signoff.read(damaged).problems
    assert any(re.search(problem, p) for p in problems), problems


def test_a_signoff_log_without_a_corner_fails_the_specification(r):
    """The ff corner's extraction line removed: the log no longer shows ff timed with its
    RC, and the comparison with block/spec.toml names it."""
    damaged = re.sub(r"^SIGNOFF: corner ff_n40C_1v95 .*\n", "", r.signed.log, count=1, flags=re.M)
    assert damaged != r.signed.log
    assert spec.compare_corners(spec.read(), signoff.read(damaged).rc) == \
        ["corner ff_n40C_1v95: timed with rc None, specification min"]


def test_stream_out_of_a_cell_without_layout_fails(r, run_dir):
    """A DEF that places a master the library GDS does not hold (an empty cell) stops the
    stream-out, naming the cell."""
    text = r.routed.def_file.read_text()
    lef = run_dir / "cells.lef"
    lef.write_text(run.CELL_LEF.read_text().replace("MACRO ixant12__inv_2\n", "MACRO ixant12__nokit_2\n")
                   .replace("END ixant12__inv_2\n", "END ixant12__nokit_2\n"))
    d = run_dir / "x.def"
    d.write_text(text.replace(" ixant12__inv_2 + ", " ixant12__nokit_2 + "))
    with pytest.raises(ToolError, match=r"no layout in .* for the placed cell\(s\) ixant12__nokit_2"):
        streamout.stream(d, lef, run.LIB_GDS, r.design.top, run_dir / "out.gds")


@pytest.mark.parametrize("tool", ["openroad", "klayout"])
def test_a_missing_tool_stops_the_flow(run_dir, monkeypatch, tool):
    monkeypatch.setenv("PATH", path_without(tool, run_dir))
    with pytest.raises(ToolError, match=rf"{tool} is not on PATH"):
        run.run("rowcells", run_dir / "run", progress=lambda *a, **k: None)


def _log(*slacks_by_corner):
    """A sign-off log with the given (corner, kind, [slacks]) paths and clean limit rows."""
    lines = ["SIGNOFF: corner tt_025C_1v80 liberty x.lib rules /k/rules.openrcx.sky130A.nom.spef_extractor spef x",
             "Found 0 unannotated drivers.", "Found 0 partially unannotated drivers.", "SIGNOFF: timing tt_025C_1v80"]
    for kind, slacks in slacks_by_corner:
        for v in slacks:
            lines += [f"Path Type: {kind}", f"             {v:.4f}   slack (MET)"]
    lines += ["max slew", "a/A                                     1.5000    0.1000    1.4000 (MET)",
              "max capacitance", "a/X                                     0.2000    0.0100    0.1900 (MET)",
              "SIGNOFF: done"]
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("order", [(0.5, 0.2), (0.2, 0.5)])
def test_worst_slack_is_the_least_in_either_order(order):
    """Two setup and two hold paths of unequal slack, in both orders: the reported worst
    is the least (a max taken for the min would give 0.5)."""
    s = signoff.read(_log(("max", order), ("min", order)))
    assert s.problems == [] and s.slack == {("tt_025C_1v80", "max"): 0.2, ("tt_025C_1v80", "min"): 0.2}


def test_verilog_reader_and_lvs_netlist_refuse_what_they_do_not_know(run_dir):
    from ixant.flow import lvs_netlist, verilog
    good = "module t (A, Y);\n input [1:0] A;\n output Y;\n ixant12__inv_1 u (.A(A[0]), .Y(Y), .VGND(g));\nendmodule\n"
    m = verilog.parse(good)
    assert m.ports == ["A[1]", "A[0]", "Y"] and m.instances[0].pins == {"A": "A[0]", "Y": "Y", "VGND": "g"}
    with pytest.raises(verilog.VerilogError, match=r"statement not understood: 'assign Y = A\[0\]'"):
        verilog.parse(good.replace(" ixant12__inv_1 u", " assign Y = A[0];\n ixant12__inv_1 u"))
    with pytest.raises(verilog.VerilogError, match=r"cell ixant12__nokit_1 is not an ixant12 cell"):
        lvs_netlist.write(verilog.parse(good.replace("ixant12__inv_1", "ixant12__nokit_1")))
    with pytest.raises(verilog.VerilogError, match=r"pins \['Q'\] are not in its CDL"):
        lvs_netlist.write(verilog.parse(good.replace(".Y(Y)", ".Q(Y)")))
