"""Testbench pieces shared by the schematic and the post-extraction benches.

Clocking (one cycle k, period T):  CLK low  [kT, kT+T/2)  precharge, inputs change
                                    CLK high [kT+T/2, (k+1)T) evaluation
Inputs change `t_in` after CLK falls (as the output of a stage on the opposite
clock would), with a given 0-100 % ramp.  The output is sampled just before CLK
falls (evaluated value) and just before CLK rises again (value held through the
precharge half-cycle)."""
from __future__ import annotations

import itertools


def de_bruijn_pairs(m: int) -> list[int]:
    """Sequence over range(m) in which every ordered pair (i, j) occurs once
    as consecutive elements (de Bruijn B(m, 2), made acyclic)."""
    a = [0] * 2 * 2
    seq: list[int] = []

    def db(t, p):
        if t > 2:
            if 2 % p == 0:
                seq.extend(a[1:p + 1])
        else:
            a[t] = a[t - p]
            db(t + 1, p)
            for j in range(a[t - p] + 1, m):
                a[t] = j
                db(t + 1, t)
    db(1, 1)
    return seq + seq[:1]


def vectors(inputs: list[str], true_inputs: list[str] | None = None) -> list[dict[str, int]]:
    """Every ordered pair of input vectors consecutively.  Complement pins
    (NAME_N) follow their true pin."""
    true_inputs = true_inputs or [p for p in inputs if not p.endswith("_N")]
    n = len(true_inputs)
    seq = de_bruijn_pairs(2 ** n)
    out = []
    for s in seq:
        v = {p: (s >> (n - 1 - i)) & 1 for i, p in enumerate(true_inputs)}
        for p in inputs:
            if p.endswith("_N"):
                v[p] = 1 - v[p[:-2]]
        out.append(v)
    return out


def pwl(values: list[int], vdd: float, T: float, t_in, ramp: float, t0_level: int | None = None) -> str:
    """PWL text: value k changes at kT + t_in (t_in a number or a per-cycle list)."""
    pts = [(0.0, (values[0] if t0_level is None else t0_level) * vdd)]
    prev = pts[0][1]
    for k, v in enumerate(values):
        lvl = v * vdd
        t = k * T + (t_in[k] if isinstance(t_in, (list, tuple)) else t_in)
        if lvl != prev:
            pts += [(t, prev), (t + ramp, lvl)]
            prev = lvl
    return "PWL(" + " ".join(f"{t:.4e} {v:.4f}" for t, v in pts) + ")"


def clock(name: str, node: str, vdd: float, T: float, slew: float, inverted: bool = False) -> str:
    """CLK low for the first half of each cycle (inverted: high), edges centred on
    kT/2; slew is the 0-100 % ramp (20-80 % = 0.6 slew)."""
    v0, v1 = (vdd, 0) if inverted else (0, vdd)
    return (f"{name} {node} 0 PULSE({v0} {v1} {T / 2 - slew / 2:.4e} {slew:.4e} {slew:.4e} "
            f"{T / 2 - slew:.4e} {T:.4e})")


# The evaluated output is sampled 22 ps before CLK falls through 50 %: for the
# default 40 ps (0-100 %) edge that is 2 ps before the falling ramp starts; for a
# slow edge it keeps the same distance to the 50 % point rather than moving the
# sample back to where the ramp starts (which would measure a window shortened by
# half the ramp, not the cell).
EVAL_LEAD = 22e-12

SUPPLY = {"VGND": "0", "VNB": "0", "VPB": "vdd", "VPWR": "vdd"}


def inst(name: str, cell: str, ports: list[str], nets: dict[str, str]) -> str:
    return f"{name} {' '.join(nets.get(p, SUPPLY.get(p, p)) for p in ports)} {cell}"


def functional(cell: str, ports: list[str], inputs: list[str], fn, vdd: float, T: float, *,
               out: str = "Y", slew: float = 40e-12, t_in: float = 60e-12, in_ramp: float = 40e-12,
               load: str = "", extra: str = "", vecs=None, tag: str = "",
               receivers: list[str] = (), more: list = ()) -> tuple[str, list]:
    """Deck body running every ordered pair of input vectors through `cell`.
    Returns (body, checks); checks = [(meas name, expected 0/1, kind)].
    more: further outputs judged the same way, [(net, fn, receiver nets)]
    (a two-output cell; measurement names carry the net)."""
    vecs = vecs or vectors(inputs)
    n = len(vecs)
    lines = [f"VDD vdd 0 {vdd}", clock("VCLK", "clk", vdd, T, slew), clock("VCLKB", "clkb", vdd, T, slew, True)]
    for p in inputs:
        lines.append(f"V_{p} in_{p} 0 {pwl([v[p] for v in vecs], vdd, T, t_in, in_ramp)}")
    nets = {p: f"in_{p}" for p in inputs}
    nets.update(CLK="clk", **{out: "y"})
    lines.append(inst("XDUT", cell, ports, nets))
    lines.append(load)
    lines.append(extra)
    meas, checks = [], []
    for k, v in enumerate(vecs):
        e = fn(v)
        # evaluated value: EVAL_LEAD before CLK falls through 50 % (the latch's closing
        # reference, as in the Liberty setup/hold), whatever the edge rate
        t_eval = (k + 1) * T - EVAL_LEAD
        t_hold = (k + 1) * T + T / 2 - slew / 2 - 2e-12  # just before CLK rises again
        meas.append(f"meas tran e{k} find v(y) at={t_eval:.5e}")
        checks.append((f"e{k}", e, "eval"))
        if k < n - 1:
            meas.append(f"meas tran h{k} find v(y) at={t_hold:.5e}")
            checks.append((f"h{k}", e, "hold"))
            for i, r in enumerate(receivers):       # receivers evaluate on the opposite phase
                meas.append(f"meas tran r{i}_{k} find v({r}) at={t_hold:.5e}")
                checks.append((f"r{i}_{k}", e, "recv"))
        for net, f, recv in more:
            e2 = f(v)
            m = net.lower()             # ngspice reports measure names in lower case
            meas.append(f"meas tran {m}_e{k} find v({net}) at={t_eval:.5e}")
            checks.append((f"{m}_e{k}", e2, "eval"))
            if k < n - 1:
                meas.append(f"meas tran {m}_h{k} find v({net}) at={t_hold:.5e}")
                checks.append((f"{m}_h{k}", e2, "hold"))
                for i, r in enumerate(recv):
                    meas.append(f"meas tran {m}_r{i}_{k} find v({r}) at={t_hold:.5e}")
                    checks.append((f"{m}_r{i}_{k}", e2, "recv"))
    tstop = n * T + T / 2
    body = "\n".join(lines) + f"\n.tran 1p {tstop:.4e} 0 4p\n.control\nrun\n" + "\n".join(meas) + "\n.endc\n"
    return body, checks


# Pass levels.  An evaluated output (and a receiver's evaluated output) must be
# full swing: 1 above 0.9 VDD, 0 below 0.1 VDD.  A held output floats while CLK
# is low and is pulled by clock feed-through (N4 gate-drain) and by the gate
# coupling of the receivers' N-blocks as they evaluate; it only drives NMOS
# gates of receivers, whose evaluated outputs are checked directly ("recv").
# Its level limits: 1 above 0.75 VDD (a receiver N-block at Vgs = 0.75 VDD still
# discharges its node a, shown by "recv"), 0 below 0.1 VDD (below the nfet
# threshold by > 0.3 V at every corner, so receivers' node a does not leak away).
LEVELS = {"eval": (0.1, 0.9), "recv": (0.1, 0.9), "hold": (0.1, 0.75)}


def judge(m: dict, checks: list, vdd: float) -> list:
    """Failures against LEVELS: (name, expected bit, kind, value) per failing sample.  A
    sample without a value (missing from ngspice's output, or NaN) is a failure, with
    value None or nan (tests/3_extraction_sim/test_sim_garbled.py checks this)."""
    bad = []
    for name, e, kind in checks:
        v = m.get(name)
        lo, hi = LEVELS[kind]
        if v is None or v != v or (v < hi * vdd if e else v > lo * vdd):
            bad.append((name, e, kind, v))
    return bad
