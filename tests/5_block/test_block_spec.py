"""The block specification (block/spec.toml) against what the flow applied (issue 14):
the constraints OpenSTA applied after reading block/rowcells/ixant12_rowcells.sdc (its
write_sdc) and the corner/RC pairs the sign-off log names equal the specification; a copy
of the specification with one derate or one corner's RC changed (patches in
tests/cases/faults/spec_*.patch) must make the comparison fail; a garbled applied SDC or
specification is an error, never a pass."""
from __future__ import annotations

import re

import pytest

from block_run import rowcells
from conftest import CASES, patched_copy
from ixant.flow import run, spec


@pytest.fixture(scope="module")
def r():
    return rowcells()


def _ports(r):
    m = run.verilog.read(r.routed.out / f"{r.design.top}.v")
    return ([p for p in m.ports if m.directions[p] == "input"], [p for p in m.ports if m.directions[p] == "output"])


def test_applied_constraints_and_corners_equal_the_specification(r):
    assert r.spec == []
    s = spec.read()
    ins, outs = _ports(r)
    assert ins == ["a", "b", "c", "d"] and len(outs) == 15
    assert spec.compare(s["designs"]["rowcells"], r.signed.applied, ins, outs) == []
    assert spec.compare_corners(s, r.signed.reading.rc) == []


@pytest.mark.parametrize("patch, expect", [
    ("spec_derate_late_just_past", r"derate late: 1.05, specification 1.0501"),
    ("spec_ss_rc_nom", r"corner ss_100C_1v60: timed with rc max, specification nom"),
])
def test_a_changed_specification_fails_the_comparison(r, run_dir, patch, expect):
    damaged = spec.read(patched_copy(spec.SPEC, CASES / "faults" / f"{patch}.patch", run_dir / "spec.toml"))
    ins, outs = _ports(r)
    diff = (spec.compare(damaged["designs"]["rowcells"], r.signed.applied, ins, outs)
            + spec.compare_corners(damaged, r.signed.reading.rc))
    assert len(diff) == 1 and re.fullmatch(expect, diff[0]), diff


def test_one_port_without_its_delay_is_a_difference(r):
    """One output of fifteen without an output delay: that port alone is named."""
    applied = spec.read_applied((r.out / "signoff" / "applied.sdc").read_text())
    del applied.output_delay["y_fan2"]
    ins, outs = _ports(r)
    diff = spec.compare(spec.read()["designs"]["rowcells"], applied, ins, outs)
    assert diff == ["output_delay (min) of y_fan2: none applied, specification 0.2",
                    "output_delay (max) of y_fan2: none applied, specification 0.2"]


def test_an_unknown_applied_sdc_line_is_an_error(r):
    text = (r.out / "signoff" / "applied.sdc").read_text() + "set_clock_uncertainty 0.1 [get_clocks {vclk}]\n"
    with pytest.raises(spec.SpecError, match=r"not a form this reader knows: 'set_clock_uncertainty"):
        spec.read_applied(text)


def test_a_specification_without_a_key_is_an_error(run_dir):
    text = spec.SPEC.read_text().replace("derate_late = 1.05", "")
    (run_dir / "spec.toml").write_text(text)
    with pytest.raises(spec.SpecError, match=r"\[designs.rowcells\] has no \['derate_late'\]"):
        spec.read(run_dir / "spec.toml")
