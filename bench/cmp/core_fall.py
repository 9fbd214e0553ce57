"""How low NODE_1 goes through the PMOS of a pair, and how long it takes:
the paper's core alone (P0, pairs, N0; no output stage), NODE_1 loaded with
the output stage's input capacitance (modelled by the stage's gates, here a
fixed CL), one unequal bit, CLK high for 20 ns.  Prints per corner and PMOS
width: the level at 0.5/2/20 ns after CLK rise and the times to fall to
50 % VDD and to |Vtp|+100 mV.
    .venv/bin/python bench/cmp/core_fall.py [pp widths, comma] [np]"""
from __future__ import annotations

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path[:0] = [str(ROOT), str(Path(__file__).parent)]

from ixant import sim  # noqa: E402
import cmpschem as schem  # noqa: E402

CORNERS = {**sim.CORNERS, "ss_n40C_1v60": ("ss", -40.0, 1.60), "ff_100C_1v95": ("ff", 100.0, 1.95)}
CL = 3e-15


def deck(corner, pp, np_, case):
    sec, temp, vdd = CORNERS[corner]
    sz = dict(schem.BASE, pp=pp, np=np_)
    sub = schem.subckt("core", "eq4", sz, stage="")
    v = {f"{p}{i}": 0 for i in range(4) for p in "AB"}
    if case == "AB":       # A3=1 B3=0 : path PMOS(B3) + NMOS(A3)
        v["A3"] = 1
    else:
        v["B3"] = 1
    t_r = 1e-9
    lines = [f"VDD vdd 0 {vdd}", f"VCLK clk 0 PWL(0 0 {t_r} 0 {t_r + 30e-12} {vdd})", sub]
    for p, x in v.items():
        lines.append(f"V{p} {p} 0 {x * vdd}")
    lines.append(f"X1 {' '.join(schem.ports('eq4')[:-6])} clk 0 0 vdd vdd n1 core")
    lines.append(f"CL n1 0 {CL}")
    t0 = t_r + 15e-12
    meas = [f"meas tran v05 find v(n1) at={t0 + 0.5e-9}", f"meas tran v2 find v(n1) at={t0 + 2e-9}",
            f"meas tran v20 find v(n1) at={t0 + 19.9e-9}",
            f"meas tran t50 trig v(clk) val={vdd / 2} rise=1 targ v(n1) val={vdd / 2} fall=1",
            f"meas tran t09 trig v(clk) val={vdd / 2} rise=1 targ v(n1) val=0.9 fall=1",
            f"meas tran t07 trig v(clk) val={vdd / 2} rise=1 targ v(n1) val=0.7 fall=1"]
    body = "\n".join(lines) + f"\n.tran 1p {t0 + 20e-9}\n.control\nrun\n" + "\n".join(meas) + "\n.endc\n"
    return sim.Deck(f"core_{corner}_{pp}_{np_}_{case}", body, sec, temp)


def main():
    pps = [float(x) for x in (sys.argv[1] if len(sys.argv) > 1 else "0.42,1.0").split(",")]
    np_ = float(sys.argv[2]) if len(sys.argv) > 2 else 0.84
    jobs = [(c, pp, case) for c in CORNERS for pp in pps for case in ("AB", "BA")]
    res = sim.run_many([deck(c, pp, np_, case) for c, pp, case in jobs], ROOT / "build/bench/cmp/core", jobs=8,
                       progress=False)
    print(f"{'corner':14s} {'pp':>5s} case  V(0.5ns) V(2ns) V(20ns)  t50%  t0.9V t0.7V (ps)")
    for (c, pp, case), m in zip(jobs, res):
        f = lambda k: f"{m.get(k, float('nan')) * 1e12:6.0f}"
        print(f"{c:14s} {pp:5.2f} {case}   {m['v05']:.3f}   {m['v2']:.3f}  {m['v20']:.3f}  {f('t50')} {f('t09')} {f('t07')}")


if __name__ == "__main__":
    main()
