"""Schematic-level timeline of one worst-case evaluation (far bit A3=1, B3=0,
all others equal; mutual: D3=0, the others 1; eq4nf: A3 rises with CLK) per corner: when NODE_1 leaves VDD, when it reaches the
pair's knee, when b (the detector node) recovers from its coupling dip and
rises, when regeneration brings NODE_1 to ground, and Y's 50 % / 90 % times,
all from CLK rising (40 ps 0-100 % edge, Y loaded with cmptb.CLOAD).
    .venv/bin/python bench/cmp/timeline.py [kind] ['{"size": ...}'] [stage]
stage: dyn (ours) or ant (the ANT block's ratioed P3/N2 stage, for comparison)."""
from __future__ import annotations

import json
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path[:0] = [str(HERE.parents[1]), str(HERE)]

from ixant import sim  # noqa: E402
import cmptb  # noqa: E402
import cmpschem as schem  # noqa: E402

JOBS = int(__import__("os").environ.get("JOBS", "2"))    # ngspice processes (the machine is shared)
CORNERS = {**sim.CORNERS, "ss_n40C_1v60": ("ss", -40.0, 1.60), "ff_100C_1v95": ("ff", 100.0, 1.95),
           "ss_n40C_1v80": ("ss", -40.0, 1.80), "ss_n40C_1v95": ("ss", -40.0, 1.95)}


def deck(kind: str, sz: dict, corner: str, stage: str = "dyn") -> sim.Deck:
    sec, temp, vdd = CORNERS[corner]
    t_r = 1e-9
    lines = [f"VDD vdd 0 {vdd}", f"VCLK clk 0 PWL(0 0 {t_r} 0 {t_r + 40e-12} {vdd})",
             schem.subckt("dut", kind, sz, stage=stage)]
    ins = schem.KINDS[kind]["inputs"]
    if kind.startswith("mutual"):          # worst case: one D = 0 (a single PMOS), at the far end
        v = {p: 1 for p in ins}
        v["D3"] = 0
    else:
        v = {p: 0 for p in ins}
        v["A3"] = 1
    for p, x in v.items():
        if x and kind == "eq4nf":            # usage rule: pairs equal while CLK is low
            lines.append(f"V{p} {p} 0 PWL(0 0 {t_r} 0 {t_r + 40e-12} {vdd})")
        else:
            lines.append(f"V{p} {p} 0 {x * vdd}")
    lines += [f"X1 {' '.join(ins)} clk 0 0 vdd vdd y dut", f"CL y 0 {cmptb.CLOAD}"]
    tr = f"trig v(clk) val={vdd / 2} rise=1"
    node = "x1.node_1"
    meas = [f"meas tran t_leave {tr} targ v({node}) val={vdd - 0.3} fall=1",
            f"meas tran t_1v0 {tr} targ v({node}) val=1.0 fall=1",
            f"meas tran t_bzero {tr} targ v(x1.b) val=0 rise=1",
            f"meas tran t_bhalf {tr} targ v(x1.b) val={vdd / 2} rise=1",
            f"meas tran t_node0 {tr} targ v({node}) val={0.1 * vdd} fall=1",
            f"meas tran t_y50 {tr} targ v(y) val={vdd / 2} rise=1",
            f"meas tran t_y90 {tr} targ v(y) val={0.9 * vdd} rise=1",
            f"meas tran bmin min v(x1.b) from={t_r} to={t_r + 1e-9}"]
    body = "\n".join(lines) + f"\n.tran 2p {t_r + 6e-9}\n.control\nrun\n" + "\n".join(meas) + "\n.endc\n"
    return sim.Deck(f"tl_{kind}_{stage}_{corner}", body, sec, temp)


def main():
    kind = sys.argv[1] if len(sys.argv) > 1 else "eq4"
    sz = dict(schem.BASE, **(json.loads(sys.argv[2]) if len(sys.argv) > 2 else {}))
    stage = sys.argv[3] if len(sys.argv) > 3 else "dyn"
    res = sim.run_many([deck(kind, sz, c, stage) for c in CORNERS], HERE.parents[1] / "build/bench/cmp/timeline",
                       jobs=JOBS, progress=False)
    keys = ["t_leave", "t_1v0", "t_bzero", "t_bhalf", "t_node0", "t_y50", "t_y90"]
    print(f"{kind} ({stage}), ps from CLK rise: " + " ".join(keys) + "  b_min(V)")
    for c, m in zip(CORNERS, res):
        f = " ".join(f"{m.get(k, float('nan')) * 1e12:7.0f}" for k in keys)
        print(f"  {c:14s} {f}  {m.get('bmin', float('nan')):.2f}")


if __name__ == "__main__":
    main()
