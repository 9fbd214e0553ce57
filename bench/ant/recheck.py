"""Quick re-check of a subset of the ANT margin benches on the extracted cells
(developer tool while re-sizing): race, hold and functional runs at every corner.
    .venv/bin/python bench/ant/recheck.py [-j N] [--bench race,hold,func] [--cells antand2,...] [--set ocell]"""
from __future__ import annotations

import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path[:0] = [str(ROOT), str(Path(__file__).parent)]

import benches as B  # noqa: E402
import margins as M  # noqa: E402
import tb  # noqa: E402
from ixant.cells import SPECS  # noqa: E402
from ixant.writers.gds import write_gds  # noqa: E402


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("-j", type=int, default=4)
    ap.add_argument("--bench", default="race,hold,func")
    ap.add_argument("--cells", default="")
    ap.add_argument("--corners", default=",".join(B.CORNERS))
    ap.add_argument("--set", choices=list(M.SETS), default="ant")
    a = ap.parse_args()
    keys, cdl, _, _ = M.SETS[a.set]
    cells = [c for c in keys if not a.cells or any(k in c for k in a.cells.split(","))]
    corners = a.corners.split(",")
    M.OUT = ROOT / "build" / "bench" / "ant_recheck"
    M.OUT.mkdir(parents=True, exist_ok=True)
    gds = M.OUT / "lib.gds"
    write_gds([s.build() for s in SPECS], gds)
    with ThreadPoolExecutor(4) as ex:
        duts = dict(ex.map(lambda c: (c, B.extracted_dut(c, gds, M.OUT / "pex" / c.replace("/", "_"), cdl)), cells))
    pool = M.Pool(a.j)
    benches = a.bench.split(",")
    jobs = [(n, c) for n in cells for c in corners]
    thr: dict = {}
    for (n, c), m in zip(jobs, pool.run([B.thresholds_deck(duts[n], c) for n, c in jobs], "DC thresholds")):
        thr.setdefault(n, {})[c] = m
    if "race" in benches:
        res = pool.run([B.race_deck(duts[n], c, B.TARGET_T[c], thr[n][c]["vm"])[0] for n, c in jobs], "race")
        for (n, c), m in zip(jobs, res):
            ch = B.race_deck(duts[n], c, B.TARGET_T[c], thr[n][c]["vm"])[1]
            print(f"race {n} {c}: margin {(m['tpd2'] - m['ta1']) * 1e12:+.1f} ps, amin-VM {m['amin2'] - thr[n][c]['vm']:+.3f} V,"
                  f" clk->out rise {m['tr4'] * 1e12:.1f} ps fall {m['tpd2'] * 1e12:.1f} ps,"
                  f" fails {len(tb.judge(m, ch, M.vdd_of(c)))}")
    if "hold" in benches:
        hj = [(n, c, v) for n in cells for c in corners for v in (1, 0)]
        res = pool.run([M.hold_deck(duts[n], c, v) for n, c, v in hj], "hold")
        for (n, c, v), m in zip(hj, res):
            th = m.get("th")
            print(f"hold{v} {n} {c}: {'> 400' if th is None or th != th else f'{(th - 1e-9) * 1e9:.1f}'} ns")
    if "func" in benches:
        res = pool.run([B.functional_deck(duts[n], c, B.TARGET_T[c])[0] for n, c in jobs], "functional")
        for (n, c), m in zip(jobs, res):
            ch = B.functional_deck(duts[n], c, B.TARGET_T[c])[1]
            print(f"func {n} {c}: {len(tb.judge(m, ch, M.vdd_of(c)))} failing samples of {len(ch)}")


if __name__ == "__main__":
    main()
