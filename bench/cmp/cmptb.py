"""Comparator testbenches (schematic and extracted), built on the ANT bench's
clock/PWL/judge helpers (bench/ant/tb.py) so both families are clocked and
judged the same way.

Clocking: CLK low in [kT, kT+T/2) (precharge), high in [kT+T/2, (k+1)T)
(evaluation).  eq4 / eq4k / mutual4: inputs change t_in after CLK falls
(tb.functional).  eq4nf (no foot): its usage rule needs every pair equal while
CLK is low, so its inputs are return-to-zero: 0 while CLK is low, taking the
vector's values t_in after CLK rises (as the outputs of same-phase precharged
logic would); the A/B skew is a parameter."""
from __future__ import annotations

import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path[:0] = [str(HERE.parents[1]), str(HERE.parent / "ant")]

import tb  # noqa: E402  (bench/ant/tb.py)

# Output load: FO2 of ANT N-block inputs (2 x ~1.5 fF gate of a 1 um nfet) + 2 fF wire
CLOAD = 5e-15

# Operating clock per corner, for every comparator (the slowest, eq4k, sets it):
#   T/2 >= Y90 x (1 + 4 x 0.09) + (the required CLK edge, 0-100 %) / 2 + 150 ps
# Y90: eq4k's CLK (50 %) -> Y (0.9 VDD) for the far-bit mismatch after an equal
# cycle, 40 ps edges, 5 fF, extracted, ratioed detector: 867 / 1187 / 3457 / 711 /
# 553 ps at tt / ss 100 C / ss -40 C / ff -40 C / ff 100 C (the race bench; eq4k's
# keeper fights the pair's weak pull-down, at ss -40 C most).  4 x 0.09: four
# standard deviations of the mismatch spread of CLK->Y (9 % for eq4k in the
# 200-sample Monte Carlo of the earlier stage; the new run's spread is in
# reports/cmp_margins.md).  The edge: an ixant12__buf_2 driving 8 CLK pins + 10 fF,
# 20-80 % 260 / 333 / 414 / 233 / 209 ps (bench 2).  150 ps: the slow rising edge
# starts the evaluation late.  Rounded up to 0.2 ns.  The 40 ps-edge fmax is
# measured separately.
T_OP = {"tt_025C_1v80": 3.2e-9, "ss_100C_1v60": 4.4e-9, "ss_n40C_1v60": 10.4e-9,
        "ff_n40C_1v95": 2.8e-9, "ff_100C_1v95": 2.4e-9}


def rz_pwl(values: list[int], vdd: float, T: float, t_in: float, ramp: float, t_rz: float | None = None) -> str:
    """0 while CLK is low; the value from kT + T/2 + t_in (after CLK rises) until
    (k+1)T + t_rz (t_rz from CLK falling, default t_in / 2: just after it)."""
    pts = [(0.0, 0.0)]
    for k, v in enumerate(values):
        if v:
            t1 = k * T + T / 2 + t_in
            t2 = (k + 1) * T + (t_in / 2 if t_rz is None else t_rz)
            pts += [(t1, 0.0), (t1 + ramp, vdd), (t2, vdd), (t2 + ramp, 0.0)]
    return "PWL(" + " ".join(f"{t:.4e} {v:.4f}" for t, v in pts) + ")"


def functional(cell: str, ports: list[str], inputs: list[str], fn, vdd: float, T: float, vecs, *,
               rz: bool = False, slew: float = 40e-12, t_in: float = 60e-12, in_ramp: float = 40e-12,
               skew: dict[str, float] | None = None, extra: str = "", cload: float = CLOAD,
               tstep: str = "2p"):
    """Deck body + checks.  Adds meas of per-cycle delay CLK->Y (rise) and CLK->Y (fall)."""
    if not rz:
        body, checks = tb.functional(cell, ports, inputs, fn, vdd, T, slew=slew, t_in=t_in, in_ramp=in_ramp,
                                     load=f"CL y 0 {cload}", extra=extra, vecs=vecs)
    else:
        skew = skew or {}
        lines = [f"VDD vdd 0 {vdd}", tb.clock("VCLK", "clk", vdd, T, slew)]
        for p in inputs:
            lines.append(f"V_{p} in_{p} 0 {rz_pwl([v[p] for v in vecs], vdd, T, t_in + skew.get(p, 0.0), in_ramp)}")
        nets = {p: f"in_{p}" for p in inputs}
        nets.update(CLK="clk", Y="y")
        lines += [tb.inst("XDUT", cell, ports, nets), f"CL y 0 {cload}", extra]
        meas, checks = [], []
        for k, v in enumerate(vecs):
            e = fn(v)
            meas.append(f"meas tran e{k} find v(y) at={(k + 1) * T - slew / 2 - 2e-12:.5e}")
            checks.append((f"e{k}", e, "eval"))
            if k < len(vecs) - 1:
                meas.append(f"meas tran h{k} find v(y) at={(k + 1) * T + T / 2 - slew / 2 - 2e-12:.5e}")
                checks.append((f"h{k}", e, "hold"))
        body = "\n".join(lines) + f"\n.tran {tstep} {len(vecs) * T + T / 2:.4e}\n.control\nrun\n" + "\n".join(meas) + "\n.endc\n"
    # ngspice takes the .tran step as the maximum internal step; 1 ps is far finer
    # than the edges (>= 30 ps) need
    body = body.replace("\n.tran 1p ", f"\n.tran {tstep} ")
    return body, checks


def judge(m, checks, vdd):
    """bench/ant/tb.judge: a failing sample, or one without a value, by name."""
    return tb.judge(m, checks, vdd)
