"""Schematic-level check of the hand CDL (cdl/ant.cdl) at every corner at its
target clock: DC thresholds, the race bench and every ordered pair of input
vectors (FO2 load of ANT inputs + 2 fF wire).
    .venv/bin/python bench/ant/schematic.py [cells] [corners]"""
from __future__ import annotations

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path[:0] = [str(ROOT), str(Path(__file__).parent)]

from ixant import sim  # noqa: E402
import benches as B  # noqa: E402
import tb  # noqa: E402

CDL = ROOT / "cdl" / "ant.cdl"


def run(duts: dict, corners: list[str], wd: Path, label: str) -> bool:
    thr_decks = [B.thresholds_deck(d, c) for d in duts.values() for c in corners]
    thr_res = sim.run_many(thr_decks, wd, 8, False)

    thr = {}
    k = 0
    for name in duts:
        for c in corners:
            thr[(name, c)] = thr_res[k]
            k += 1
    jobs = []
    for name, dut in duts.items():
        for c in corners:
            T = B.TARGET_T[c]
            sec, temp, vdd = B.CORNERS[c]
            d, ch = B.race_deck(dut, c, T, thr[(name, c)]["vm"])
            jobs.append((name, c, d, ch))
            body, ch2 = tb.functional(dut.cell, dut.ports, dut.inputs, dut.fn, vdd, T, out=dut.out,
                                      load=dut.load(), extra=dut.defs, receivers=dut.receivers())
            jobs.append((name, c, sim.Deck(f"func_{name}_{c}", body, sec, temp), ch2))
    res = sim.run_many([j[2] for j in jobs], wd, 8, False)
    ok = True
    print(f"{label}: corner, VM (a threshold of the P2/N2 stage), precharge fight (DC a with N3 fully on) vs b-clear threshold")
    for name in duts:
        for c in corners:
            t = thr[(name, c)]
            print(f"  {name} {c}: vm={t['vm']:.3f} vsw_b={t['vsw_b']:.3f} vfight={t['vfight']:.3f} "
                  f"fight margin={t['vfight'] - t['vsw_b']:+.3f} V")
    for (name, c, d, ch), m in zip(jobs, res):
        vdd = B.CORNERS[c][2]
        bad = tb.judge(m, ch, vdd)
        ok &= not bad
        if d.name.startswith("race"):
            f = lambda n: m.get(n, float("nan")) * 1e12
            print(f"  {name} {c} T={B.TARGET_T[c] * 1e12:.0f}ps race: ta1={f('ta1'):.0f} tpd2={f('tpd2'):.0f} "
                  f"margin={f('tpd2') - f('ta1'):+.0f}ps dip1={m.get('dip1', 0):.3f}V "
                  f"amin2-vm={m.get('amin2', 0) - thr[(name, c)]['vm']:+.3f}V tpre2={f('tpre2'):.0f} "
                  f"tboff2={f('tboff2'):.0f} clk->out rise={f('tr4'):.0f} fall={f('tpd2'):.0f}ps {'FAIL' if bad else 'ok'}")
        else:
            print(f"  {name} {c} functional ({len(ch)} samples): {'OK' if not bad else f'FAIL {len(bad)} {bad[:3]}'}")
    return ok


def main():
    cells = sys.argv[1].split(",") if len(sys.argv) > 1 and sys.argv[1] else list(B.CELLS)
    corners = sys.argv[2].split(",") if len(sys.argv) > 2 and sys.argv[2] else list(B.CORNERS)
    duts = {c: B.cdl_dut(c, CDL) for c in cells}
    ok = run(duts, corners, ROOT / "build" / "bench" / "schematic", "schematic (cdl/ant.cdl)")
    sys.exit(0 if ok else 1)


if __name__ == "__main__":
    main()
