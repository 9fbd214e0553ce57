"""The clock-tree leaf (issue 16, bench/clk/leaf.py, reports/clkbuf_leaf.md): the ANT cells'
CLK slew limit read from reports/ant_margins.md, and a rerun of the cheap part of the bench,
one ngspice deck at ss_100C_1v60: the extracted ixant12__clkbuf_4 drives 8 CLK pins + wire
within the limit, and the report's largest pin count N passes while N + 1 (just past) fails;
buf_2 with 8 pins fails the same gate; the rerun equals the report's figures."""
from __future__ import annotations

import re
import sys

import pytest

from conftest import BUILD, ROOT
from ixant import sim

sys.path.insert(0, str(ROOT / "bench" / "clk"))
import leaf  # noqa: E402

CORNER = leaf.REQ_CORNER


def report_table(text: str, corner: str) -> dict[str, int]:
    """The report's "Largest number of CLK pins per leaf" row of a corner: {cell: pins}."""
    head = re.search(r"^\| corner \| limit \| (.*) \|$", text, re.M)
    row = re.search(rf"^\| {corner} \| \d+ ps \| (.*) \|$", text, re.M)
    if not head or not row:
        raise ValueError(f"{leaf.REPORT}: no pin table row for {corner}")
    return {c: int(n) for c, n in zip(head.group(1).split(" | "), row.group(1).split(" | "))}


def report_edges(text: str, corner: str, cell: str) -> dict[int, tuple[float, float]]:
    """The report's "Output slew vs pins" row of a cell at a corner: {k: (rise, fall)} ps."""
    head = re.search(r"^\| corner \| cell \| (k = .*) \|$", text, re.M)
    row = re.search(rf"^\| {corner} \| {cell} \| (.*) \|$", text, re.M)
    ks = [int(h.split("=")[1]) for h in head.group(1).split(" | ")]
    return {k: tuple(float(x) for x in v.split(" / ")) for k, v in zip(ks, row.group(1).split(" | "))}


def test_limit_and_c_clk_come_from_the_margins_report():
    lim = leaf.read_limits()
    assert lim.slew_ps[CORNER] == 150.0
    assert lim.c_clk_f == pytest.approx(6.84e-15)
    assert lim.buf2[CORNER][8] == (356.0, 227.0)
    # a corner where no ANT cell passes its slew bench has no limit, and no pin count
    assert lim.slew_ps["ss_n40C_1v60"] is None and leaf.largest_pins({1: (1.0, 1.0)}, None) is None


def test_limit_reader_fails_without_the_clock_slew_section(tmp_path):
    text = leaf.MARGINS.read_text()
    cut = tmp_path / "ant_margins.md"
    cut.write_text(text.replace("## 2. Clock slew", "## 2. Clock skew"))
    with pytest.raises(ValueError, match="no section"):
        leaf.read_limits(cut)
    # the slew table's ss_100C_1v60 rows gone (the buf_2 row stays): no limit, no answer
    cut.write_text(re.sub(r"^\| ant\w+ \| ss_100C_1v60 \|.*\n", "", text, flags=re.M))
    with pytest.raises(ValueError, match="no slew limit or buf_2 row for \\['ss_100C_1v60'\\]"):
        leaf.read_limits(cut)
    # every ss_100C_1v60 row failing its slew bench: no limit at the requirement's corner either
    cut.write_text(re.sub(r"^(\| ant\w+ \| ss_100C_1v60 \|.*\| )pass( \|)$", r"\1**FAIL**\2", text, flags=re.M))
    with pytest.raises(ValueError, match="no slew limit or buf_2 row for \\['ss_100C_1v60'\\]"):
        leaf.read_limits(cut)


def test_gate_fails_just_past_its_limit():
    row = {k: (100.0 + 10.0 * k, 90.0) for k in range(1, 17)}        # k = 5: 150 ps
    assert leaf.largest_pins(row, 150.0) == 5
    assert leaf.meets(row, 150.0, 5) and not leaf.meets(row, 150.0, 6)
    row[5] = (150.5, 90.0)
    assert leaf.largest_pins(row, 150.0) == 4 and not leaf.meets(row, 150.0, 5)
    row[3] = (90.0, 151.0)                                            # the slower edge is a fall
    assert leaf.largest_pins(row, 150.0) == 2


@pytest.fixture(scope="module")
def rerun(lib_gds):
    text = leaf.REPORT.read_text()
    n = report_table(text, CORNER)[leaf.CELL]
    wd = BUILD / "clk_leaf"
    nets = {c: leaf.extract(lib_gds, c, wd / "pex") for c in (leaf.CELL, "ixant12__buf_2")}
    lim = leaf.read_limits()
    ks = {leaf.CELL: sorted({leaf.REQ_PINS, n, n + 1}), "ixant12__buf_2": [leaf.REQ_PINS]}
    d = leaf.leaf_deck(CORNER, nets, lim.c_clk_f, ks, ref=False, cin=False, name="leaf_check")
    m = sim.run(d, wd / "sim")
    return text, n, lim.slew_ps[CORNER], leaf.read_deck(m, CORNER, ks, ref=False, cin=False)


def test_clkbuf_4_drives_8_pins_and_the_reported_count_not_one_more(rerun):
    text, n, limit, r = rerun
    e = r[leaf.CELL]["edges"]
    assert n >= leaf.REQ_PINS
    assert max(e[leaf.REQ_PINS]) <= limit, e
    assert max(e[n]) <= limit, e
    assert max(e[n + 1]) > limit, e


def test_buf_2_leaf_of_8_pins_fails(rerun):
    text, n, limit, r = rerun
    assert max(r["ixant12__buf_2"]["edges"][leaf.REQ_PINS]) > limit


def test_rerun_equals_the_report(rerun):
    text, n, limit, r = rerun
    rep = report_edges(text, CORNER, leaf.CELL)[leaf.REQ_PINS]
    got = r[leaf.CELL]["edges"][leaf.REQ_PINS]
    assert got == pytest.approx(rep, abs=0.5 + 1e-9), (got, rep)
