"""Post-extraction functional test of the clocked ANT cells (Magic extraction
with parasitic C, kit models) at tt, ss and ff (ixant.sim.CORNERS): precharge /
evaluate with every ordered pair of input vectors at the issue's target clock
(2 GHz at tt and ff, 1.5 GHz at ss), FO2 load of extracted antand2 inputs on the
opposite clock plus 2 fF wire.  Pass levels (bench/ant/tb.py LEVELS): evaluated
outputs and the receivers' outputs full swing (0.1 / 0.9 VDD); a held output 1
above 0.75 VDD, a held 0 below 0.1 VDD.  The dynamic-margin benches are in
bench/ant/ (make margins)."""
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
CDL = ROOT / "cdl" / "ant.cdl"
PERIOD = {"tt_025C_1v80": 500e-12, "ss_100C_1v60": 666e-12, "ff_n40C_1v95": 500e-12}


@pytest.fixture(scope="module")
def duts(lib_gds):
    wd = BUILD / "ant" / "pex"
    with ThreadPoolExecutor(4) as ex:
        return dict(ex.map(lambda s: (s.name, B.extracted_dut(s.name, lib_gds, wd, CDL)), ANT))


@pytest.fixture(scope="module")
def results(duts):
    jobs = [(n, c, *B.functional_deck(d, c, PERIOD[c])) for n in duts for c in sim.CORNERS
            for d in [duts[n]]]
    res = sim.run_many([j[2] for j in jobs], BUILD / "ant" / "sim", jobs=8, progress=False)
    return {(n, c): (m, ch) for (n, c, _, ch), m in zip(jobs, res)}


def test_every_ant_cell_is_covered():
    assert {s.name for s in ANT} == set(B.CELLS)
    for s in ANT:
        assert s.function[s.outputs[0]] == B.CELLS[s.name][0]


@pytest.mark.parametrize("corner", list(sim.CORNERS))
def test_extracted_ant_cells_function(corner, results):
    vdd = sim.CORNERS[corner][2]
    bad = {}
    for s in ANT:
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
