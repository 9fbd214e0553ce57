"""Schematic sizing sweep: thresholds + race bench + full functional run for
each candidate size set, every corner at its target clock.
    .venv/bin/python bench/ant/size_sweep.py '{"n3":..}' [kinds] [corners] [hvt: 1,3]"""
from __future__ import annotations

import json
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path[:0] = [str(ROOT), str(Path(__file__).parent)]

from ixant import sim  # noqa: E402
import benches as B  # noqa: E402
import schem  # noqa: E402
import tb  # noqa: E402


def schem_dut(kind, sz, hvt1=False, hvt3=False) -> B.Dut:
    ins, nb, fn = schem.NBLOCK[kind]
    defs = schem.subckt(f"dut_{kind}", kind, sz, hvt1, hvt3) + "\n" + schem.subckt("ld", "and2", sz, hvt1, hvt3)
    g = lambda d, hv=False: (schem.PH if hv else (schem.PF if d[0] == "p" else schem.NF), sz[d], sz.get("l" + d, 0.15))
    stage = {"P1": g("p1", hvt1), "P2": g("p2"), "P3": g("p3", hvt3), "N2": g("n2"), "N3": g("n3"), "N4": g("n4")}
    one, zero = schem.worst_vectors(kind)
    return B.Dut(f"dut_{kind}", ins + ["CLK", "VGND", "VNB", "VPB", "VPWR", "Y"], ins, fn, defs, "Y", stage,
                 "ld", ["A", "B", "CLK", "VGND", "VNB", "VPB", "VPWR", "Y"], "A", {"B": "vdd"}, one=one, zero=zero)


def main():
    sz = dict(schem.BASE, **(json.loads(sys.argv[1]) if len(sys.argv) > 1 else {}))
    kinds = sys.argv[2].split(",") if len(sys.argv) > 2 and sys.argv[2] else list(schem.NBLOCK)
    corners = sys.argv[3].split(",") if len(sys.argv) > 3 and sys.argv[3] else list(B.CORNERS)
    hv = sys.argv[4] if len(sys.argv) > 4 else ""
    wd = ROOT / "build" / "bench" / "sweep"
    duts = {k: schem_dut(k, sz, "1" in hv, "3" in hv) for k in kinds}
    thr = dict(zip(corners, sim.run_many([B.thresholds_deck(duts[kinds[0]], c) for c in corners], wd, 8, False)))
    jobs = []
    for k in kinds:
        for c in corners:
            T = B.TARGET_T[c]
            d, ch = B.race_deck(duts[k], c, T, thr[c]["vm"])
            jobs.append((k, c, d, ch))
            sec, temp, vdd = B.CORNERS[c]
            dut = duts[k]
            body, ch2 = tb.functional(dut.cell, dut.ports, dut.inputs, dut.fn, vdd, T, load=dut.load(), extra=dut.defs,
                                      receivers=dut.receivers())
            jobs.append((k, c, sim.Deck(f"func_{k}_{c}", body, sec, temp), ch2))
    res = sim.run_many([j[2] for j in jobs], wd, 8, False)
    print("sizes", sz, "hvt", hv)
    for c in corners:
        t = thr[c]
        print(f"{c}: vm={t['vm']:.3f} vsw_b={t['vsw_b']:.3f} vfight={t['vfight']:.3f} fight margin={t['vfight'] - t['vsw_b']:+.3f}")
    for (k, c, d, ch), m in zip(jobs, res):
        vdd = B.CORNERS[c][2]
        bad = tb.judge(m, ch, vdd)
        if d.name.startswith("race"):
            f = lambda n: m.get(n, float("nan")) * 1e12
            print(f"  {k} {c} race: ta1={f('ta1'):.0f} tpd2={f('tpd2'):.0f} margin={f('tpd2') - f('ta1'):+.0f}ps "
                  f"dip1={m.get('dip1', 0):.3f} amin2-vm={m.get('amin2', 0) - thr[c]['vm']:+.3f} bmax2={m.get('bmax2', 0):.3f} "
                  f"tpre2={f('tpre2'):.0f} tboff2={f('tboff2'):.0f} ta4={f('ta4'):.0f} tr4={f('tr4'):.0f} {'FAIL' if bad else 'ok'}")
        else:
            print(f"  {k} {c} functional ({len(ch)} samples): {'OK' if not bad else f'FAIL {len(bad)} {bad[:3]}'}")


if __name__ == "__main__":
    main()
