"""The specification's planted design fault in the CLA8 netlist: GH and GL (the tree-CLA
paper's g^_in and g_in, eq. (1)) swapped on an o cell, once on every o cell of the tree,
each a patch in tests/cases/faults/ applied to a copy of block/cla8cmp/ixant12_cla8cmp.v
and run in Icarus (zero delay) with the four vectors of the specification, then with the
four and the two p_i = 1 vectors (issue 13).  The outcome of every cell is written to the
run folder and must equal the committed reports/cla8_faults.md."""
from __future__ import annotations

import pytest

from conftest import BUILD, CASES, ROOT, patched_copy
from ixant.blocks import icarus as I
from ixant.blocks import tree_cla as T

N, TOP = 8, "ixant12_cla8cmp"
NETLIST = ROOT / "block" / "cla8cmp" / f"{TOP}.v"
PATCHES = sorted((CASES / "faults").glob("cla8_swap_gh_gl_*.patch"))
REPORT = ROOT / "reports" / "cla8_faults.md"
HOLD, AT_2_5 = 3, 5


def o_cells():
    return [i for i in T.build(N).insts if i.family in (T.OFULL, T.OG)]


def test_a_patch_for_every_o_cell():
    assert {p.stem.removeprefix("cla8_swap_gh_gl_") for p in PATCHES} == {i.name for i in o_cells()}
    for p in PATCHES:
        assert p.read_text().startswith("Deliberate test bug:"), p.name


@pytest.fixture(scope="module")
def outcomes():
    """instance -> (caught by the four vectors, caught by the four + the p vectors)."""
    out = {}
    for p in PATCHES:
        inst = p.stem.removeprefix("cla8_swap_gh_gl_")
        w = BUILD / "cla8_faults" / inst
        net = patched_copy(NETLIST, p, w / f"{TOP}.v")
        sim = I.compile_bench(net, TOP, N, w)
        caught = []
        for vectors in (I.FOUR, I.FOUR + I.P_VECTORS):
            sums, _ = I.simulate(sim, HOLD, AT_2_5, I.write_vectors(w / f"v{len(vectors)}.txt", vectors, N))
            caught.append(bool(I.wrong_sums(sums, N)))
        out[inst] = tuple(caught)
    return out


def table(outcomes) -> str:
    cells = {i.name: i for i in o_cells()}
    yes = {True: "caught", False: "not caught"}
    lines = ["# GH/GL swap on each o cell of the CLA8: which vectors catch it", "",
             "Written by tests/5_block/test_cla8_faults.py on every `make test`, which fails when this file",
             "differs from what it found: the patch tests/cases/faults/cla8_swap_gh_gl_<instance>.patch (GH and GL,",
             "the tree-CLA paper's g^_in and g_in of eq. (1), swapped on one o cell) applied to a copy of",
             "block/cla8cmp/ixant12_cla8cmp.v; Icarus on lib/ixant12.v, zero delay, operands held 3 cycles, sums",
             "sampled 2.5 cycles after the pg stage first evaluates them (block/cla8cmp/README.md).", "",
             "| instance | level | bit | cell | the four vectors | the four + the two p_i = 1 vectors |",
             "|---|---|---|---|---|---|"]
    for name, (four, more) in sorted(outcomes.items(), key=lambda kv: (kv[0][1], int(kv[0].split("_")[1]))):
        lines.append(f"| {name} | {name[1]} | {name.split('_')[1]} | {cells[name].cell} | {yes[four]} | {yes[more]} |")
    k4 = sum(f for f, _ in outcomes.values())
    kp = sum(m for _, m in outcomes.values())
    lines += ["", f"The four vectors catch {k4} of {len(outcomes)}; with the two p_i = 1 vectors, {kp} of "
              f"{len(outcomes)}.", "The four have every p_i = 0, so a swapped cell shows only where its GH and GL "
              "carry different values", "with P = 0: at level 1 (g_i against g_{i-1}, alternating in 1010_1010 and "
              "0101_0101); from level 2 on,", "GH and GL are generates two or four bits apart, equal in these patterns.",
              ""]
    return "\n".join(lines)


def test_every_swap_is_caught_with_the_p_vectors(outcomes):
    missed = [i for i, (_, more) in outcomes.items() if not more]
    assert not missed, f"GH/GL swap not caught by the four + p vectors in {missed}"


def test_the_four_vectors_catch_every_level_1_swap(outcomes):
    """The cells the four vectors reach (every p_i = 0: level 1 only) must be caught by them."""
    level1 = [i for i in outcomes if i.startswith("o1_")]
    assert len(level1) == N - 1
    assert all(outcomes[i][0] for i in level1), {i: outcomes[i] for i in level1}


def test_report_states_the_outcomes(outcomes, run_dir):
    fresh = run_dir / "cla8_faults.md"
    fresh.write_text(table(outcomes))
    assert REPORT.read_text() == fresh.read_text(), f"reports/cla8_faults.md differs from this run's {fresh}"
