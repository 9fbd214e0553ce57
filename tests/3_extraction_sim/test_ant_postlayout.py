"""Post-extraction functional test of the clocked ANT cells (Magic extraction
with parasitic C, kit models) at tt, ss and ff (ixant.sim.CORNERS): precharge /
evaluate with every ordered pair of input vectors at the issue's target clock
(2 GHz at tt and ff, 1.5 GHz at ss), each output with its cell's verified load: held_fanout
extracted antand2 A inputs on the opposite clock plus held_wire (FO2 + 2 fF for the 1x cells,
FO5 + 10 fF for antxor2_2 and antmaj3_2, FO4 + 2 fF for anto_2).  Pass levels (bench/ant/tb.py LEVELS): evaluated
outputs and the receivers' outputs full swing (0.1 / 0.9 VDD); a held output 1
above 0.75 VDD, a held 0 below 0.1 VDD.  The "o" cells (cdl/ocell.cdl): one deck
per cell with every input driven (every ordered pair of the 16 vectors) and both
outputs judged, each with that load.  The dynamic-margin
benches are in bench/ant/ (make margins, make margins-ocell)."""
from __future__ import annotations

import sys
from concurrent.futures import ThreadPoolExecutor

import pytest

from conftest import BUILD, ROOT

sys.path.insert(0, str(ROOT / "bench" / "ant"))
import benches as B  # noqa: E402
import tb  # noqa: E402
from ixant import sim  # noqa: E402
from ixant.cells import SPECS  # noqa: E402

ANT = [s for s in SPECS if s.clock and s.cdl == "ant.cdl"]   # the comparators: test_cmp_postlayout.py
OCELL = [s for s in SPECS if s.clock and s.cdl == "ocell.cdl"]
CDL = ROOT / "cdl" / "ant.cdl"
OCDL = ROOT / "cdl" / "ocell.cdl"
# one bench key per o cell (its first output's; the others are judged in the same deck)
OKEY = {s.name: next(k for k, v in B.OCELLS.items() if v[0] == s.name) for s in OCELL}
PERIOD = {"tt_025C_1v80": 500e-12, "ss_100C_1v60": 666e-12, "ff_n40C_1v95": 500e-12}


@pytest.fixture(scope="module")
def duts(lib_gds):
    wd = BUILD / "ant" / "pex"
    jobs = [(s.name, s.name, CDL) for s in ANT] + [(s.name, OKEY[s.name], OCDL) for s in OCELL]
    with ThreadPoolExecutor(4) as ex:
        return dict(ex.map(lambda j: (j[0], B.extracted_dut(j[1], lib_gds, wd / j[0], j[2], full=True)), jobs))


@pytest.fixture(scope="module")
def results(duts):
    jobs = [(n, c, *B.functional_deck(d, c, PERIOD[c], judge_others=True)) for n in duts for c in sim.CORNERS
            for d in [duts[n]]]
    res = sim.run_many([j[2] for j in jobs], BUILD / "ant" / "sim", jobs=8, progress=False)
    return {(n, c): (m, ch) for (n, c, _, ch), m in zip(jobs, res)}


def test_every_ant_cell_is_covered():
    assert {s.name for s in ANT} == set(B.CELLS)
    for s in ANT:
        assert s.function[s.outputs[0]] == B.CELLS[s.name][0]
    assert {v[0] for v in B.OCELLS.values()} == {s.name for s in OCELL}
    for s in OCELL:        # every output benched, with the spec's function
        assert {v[2]: v[1] for v in B.OCELLS.values() if v[0] == s.name} == s.function


def test_o_cell_decks_drive_every_input_and_judge_every_output(duts):
    for s in OCELL:
        d = duts[s.name]
        assert set(d.inputs) == set(s.inputs) and not d.tied
        _, ch = B.functional_deck(d, "tt_025C_1v80", PERIOD["tt_025C_1v80"], judge_others=True)
        judged = {n.split("_")[0] if n.split("_")[0] in ("go", "po") else d.out.lower() for n, _, k in ch if k == "eval"}
        assert judged == {o.lower() for o in s.outputs}


# UNMET.md U41: antmaj3_2 at its verified load (5 inputs + 10 fF) is not functional at ss 100 C;
# the listed miss is that cell alone (another cell failing there fails the test)
U41_MISS = pytest.mark.unmet("U41", match=r"^AssertionError: \{'ixant12__antmaj3_2': \[[^\]]*\]\}")


@pytest.mark.parametrize("corner", [pytest.param(c, marks=U41_MISS) if c == "ss_100C_1v60" else c
                                    for c in sim.CORNERS])
def test_extracted_ant_cells_function(corner, results):
    vdd = sim.CORNERS[corner][2]
    bad = {}
    for s in ANT + OCELL:
        m, ch = results[(s.name, corner)]
        f = tb.judge(m, ch, vdd)
        if f:
            bad[s.name] = f[:5]
        n_eval = sum(1 for _, _, k in ch if k == "eval")
        print(f"{corner} {s.name}: {n_eval} evaluations, {len(ch)} samples, {len(f)} wrong")
    assert not bad, bad


def test_checker_sees_a_wrong_function(results):
    """Control: the measured tt waveforms judged against the complement of the
    function must fail on every evaluated sample."""
    s = ANT[0]
    m, ch = results[(s.name, "tt_025C_1v80")]
    flipped = [(n, 1 - e, k) for n, e, k in ch]
    bad = tb.judge(m, flipped, sim.CORNERS["tt_025C_1v80"][2])
    assert len([b for b in bad if b[2] == "eval"]) == sum(1 for _, _, k in ch if k == "eval")
