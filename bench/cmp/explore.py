"""Schematic-level sizing run: every comparator, the five margin corners, a
list of clock periods; prints pass/fail per run.
    .venv/bin/python bench/cmp/explore.py '{"pp":0.84,...}' [T_ps,...] [kinds]"""
from __future__ import annotations

import json
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path[:0] = [str(HERE.parents[1]), str(HERE)]

from ixant import sim  # noqa: E402
import cmptb  # noqa: E402
import patterns  # noqa: E402
import cmpschem as schem  # noqa: E402

CORNERS = {**sim.CORNERS, "ss_n40C_1v60": ("ss", -40.0, 1.60), "ff_100C_1v95": ("ff", 100.0, 1.95)}


def deck(kind, sz, corner, T, stage="dyn", quick=True):
    sec, temp, vdd = CORNERS[corner]
    sub = schem.subckt("dut", kind, sz, stage=stage)
    vecs = patterns.quick(kind) if quick else patterns.patterns(kind)
    body, checks = cmptb.functional("dut", schem.ports(kind), schem.KINDS[kind]["inputs"], schem.fn(kind),
                                    vdd, T, vecs, rz=kind == "eq4nf", extra=sub)
    return sim.Deck(f"{kind}_{corner}_{int(T * 1e12)}", body, sec, temp), checks, vdd


def main():
    sz = dict(schem.BASE, **(json.loads(sys.argv[1]) if len(sys.argv) > 1 else {}))
    Ts = [float(x) * 1e-12 for x in sys.argv[2].split(",")] if len(sys.argv) > 2 else [1000e-12]
    kinds = sys.argv[3].split(",") if len(sys.argv) > 3 else list(schem.KINDS)
    jobs = [deck(k, sz, c, T) for k in kinds for c in CORNERS for T in Ts]
    res = sim.run_many([j[0] for j in jobs], HERE.parents[1] / "build/bench/cmp/explore", jobs=8, progress=False)
    for (d, checks, vdd), m in zip(jobs, res):
        bad = cmptb.judge(m, checks, vdd)
        print(f"{d.name:30s} {'OK ' if not bad else 'FAIL'} {len(bad)}/{len(checks)} {bad[:3]}")


if __name__ == "__main__":
    main()
