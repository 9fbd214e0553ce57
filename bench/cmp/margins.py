"""Dynamic-margin benches, mismatch Monte Carlo and the performance benchmark
of the comparators, on the Magic-extracted netlists (parasitic C), kit
models, the five corners of issue 4.

    .venv/bin/python bench/cmp/margins.py [-j JOBS] [--mc N] [--quick]

Writes build/bench/cmp/margins.json and reports/cmp_margins.md (report.py).
The five benches of issue 4, adapted to the comparators (pass limits in
LIMITS, reasons beside them):
  1 race    the evaluation against the clock: a far-bit mismatch must bring Y to
            0.9 VDD, an equal evaluation after a mismatch Y to 0.1 VDD, before
            CLK falls (time margin); in equal evaluations NODE_1 must stay above
            the detector's trip level V_det (voltage margin)
  2 slew    CLK 20-80 % slew sweep; requirement: an ixant12__buf_2 driving 8
            comparator CLK pins and 10 fF of wire (measured here)
  3 share   charge sharing on NODE_1: the pairs' middle nodes (X in the mutual
            cell) discharged in the previous evaluation, new equal inputs
            arriving 50 ps before CLK rises; NODE_1 min against V_det
  4 hold    Y = 1 and Y = 0 held with the clock stopped low (tt, ss/ff 100 C)
  5 noise   pulse amplitude x width on a far-bit input during an equal
            evaluation, both polarities
  + mismatch Monte Carlo (kit tt_mm / ss_mm), and the benchmark: fmax, CLK->Y,
    energy per evaluation (random inputs, equal, one-unequal), C_clk, leakage, area.
"""
from __future__ import annotations

import argparse
import json
import random
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path[:0] = [str(ROOT), str(HERE)]

from ixant import sim  # noqa: E402
from ixant.cells import BY_NAME, SPECS  # noqa: E402
from ixant.cells import cmp as cmpcells  # noqa: E402  (device sizes)
from ixant.char import bench as char_bench  # noqa: E402
from ixant.check import magic  # noqa: E402
from ixant.writers.gds import write_gds  # noqa: E402
import cmpdut  # noqa: E402
import cmptb  # noqa: E402
import patterns  # noqa: E402

tb = cmptb.tb
OUT = ROOT / "build" / "bench" / "cmp"
CORNERS = {
    "tt_025C_1v80": ("tt", 25.0, 1.80),
    "ss_100C_1v60": ("ss", 100.0, 1.60),
    "ss_n40C_1v60": ("ss", -40.0, 1.60),
    "ff_n40C_1v95": ("ff", -40.0, 1.95),
    "ff_100C_1v95": ("ff", 100.0, 1.95),
}
HOT = ["ff_100C_1v95", "ss_100C_1v60"]
MAIN = list(CORNERS)
# Extra supply points for the race bench only (none: with the ratioed detector the cells
# evaluate at ss -40 C 1.6 V; the old dynamic detector needed 1.95 V there).
EXTRA: dict = {}
CORNERS.update(EXTRA)
T_OP = cmptb.T_OP     # operating clock per corner (bench/cmp/cmptb.py)
SLEW = 40e-12           # CLK 0-100 % edge unless swept
LIMITS = {
    # 1: Y settled before CLK falls (time margin > 0), NODE_1 above V_det in every
    #    equal evaluation (voltage margin > 0).
    "race_ps": 0.0, "race_v": 0.0,
    # 2b: at the required (buf_2) clock slew the inputs may change from the CLK 50 % falling
    #    point on: a driver clocked by the same edge has a clock-to-output delay > 0.  The
    #    measured hold (smallest passing offset) must be <= this; its negative is the
    #    margin left for clock skew.
    "ihold_ps": 0.0,
    # 3: NODE_1 must stay above V_det by 10 % VDD: supply noise of 5 % VDD plus the
    #    detector's trip spread under mismatch (M and PL, 3 sigma: reports/cmp_margins.md, MC).
    "share_frac": 0.10,
    # 4: a held output must last the low half of the slowest clock we support, 10 MHz;
    # 4b: an equal evaluation must likewise last its high half (CLK stopped high).
    "hold_ns": 50.0,
    # 5: noise budget on an input, as for the ANT cells: 0.1 VDD held level plus 0.2 VDD
    #    coupled from a neighbour switching rail to rail through a coupling/total
    #    ratio of 0.2 (1 fF of 5 fF), for the width of an aggressor's edge (<= 100 ps).
    "noise_amp": 0.30, "noise_w_ps": 100.0,
}
AMPS = [0.2, 0.3, 0.4, 0.5, 0.6, 0.8, 1.0]
WIDTHS = [20e-12, 50e-12, 100e-12, 200e-12, 400e-12]
SLEWS = [10e-12, 30e-12, 60e-12, 100e-12, 150e-12, 200e-12, 300e-12, 500e-12]     # 20-80 %
T_SWEEP = [0.8e-9, 1.0e-9, 1.2e-9, 1.6e-9, 2.0e-9, 2.4e-9, 2.8e-9, 3.2e-9, 3.6e-9, 4.0e-9, 4.4e-9, 5.0e-9, 5.6e-9, 6.4e-9,
           8.0e-9]
SETUP = 400e-12         # input setup to CLK rising (50 %): the precharge must restore NODE_1
                        # and the pairs' middle nodes after the last input change (bench 3).
                        # 300 ps (the earlier stage's rule) leaves eq4/eq4k's NODE_1 at 1.36 V at
                        # ss 100 C, within 0.1 VDD of the ratioed detector's trip (1.23 V): the
                        # setup sweep below is the evidence for the rule
SETUPS = [50e-12, 100e-12, 200e-12, 300e-12, 400e-12, 500e-12]
HOLD_OFFS = [-200e-12, -100e-12, -50e-12, 0.0, 60e-12]   # input change vs CLK 50 % fall (bench 2b)
RESUME = False          # --resume: reuse finished runs whose deck text is unchanged
RUNS = {"total": 0, "reused": 0}   # ngspice decks of this invocation, and how many --resume reused


# --------------------------------------------------------------------------- running
def pool_run(decks: list, label: str, jobs: int, seeds: list | None = None) -> list[dict]:
    t0 = time.time()
    wd = OUT / "runs"

    def one(k):
        d = decks[k]
        if RESUME:                  # same deck text already run to completion: reuse its log
            w = wd / d.name
            sp, lg = w / f"{d.name}.spice", w / f"{d.name}.log"
            if sp.exists() and lg.exists() and d.body in sp.read_text() and f" {d.section}\n" in sp.read_text() \
                    and (not seeds or f"seed={seeds[k]}\n" in sp.read_text()):
                out = lg.read_text()
                if not sim.log_errors(out) and " = " in out:
                    RUNS["reused"] += 1
                    return sim.parse_measures(out)
        return sim.run(d, wd / d.name, timeout=7200, seed=seeds[k] if seeds else 1)
    RUNS["total"] += len(decks)
    with ThreadPoolExecutor(jobs) as ex:
        res = list(ex.map(one, range(len(decks))))
    print(f"  {label}: {len(decks)} ngspice runs in {time.time() - t0:.0f} s", flush=True)
    return res


def vdd_of(c: str) -> float:
    return CORNERS[c][2]


def add_meas(deck: sim.Deck, meas: list[str]) -> sim.Deck:
    deck.body = deck.body.replace("\nrun\n", "\nrun\n" + "\n".join(meas) + "\n", 1)
    return deck


# --------------------------------------------------------------------------- vectors
def V(kind: str, what) -> dict:
    """EQ0 (pairs 0/0, PMOS on), EQ1 (pairs 1/1, NMOS on), NE (far bit A3 = 1),
    NE2 (far bit B3 = 1); mutual: EQ0 all 0, EQ1 all 1, NE one 0 (D3), NE2 one 1 (D3)."""
    if kind.startswith("mutual"):
        s = {"EQ0": 0, "EQ1": 15, "NE": 7, "NE2": 8}[what]
        return {f"D{i}": (s >> i) & 1 for i in range(4)}
    a, b = {"EQ0": (0, 0), "EQ1": (15, 15), "NE": (8, 0), "NE2": (0, 8)}[what]
    return patterns.eq_vec(a, b)


def seq(kind: str, names: list[str]) -> list[dict]:
    return [V(kind, n) for n in names]


# --------------------------------------------------------------------------- decks
def vdet_deck(corner: str) -> sim.Deck:
    """The detector's trip level: the cells' load PL (pfet_01v8, gate CLKB = 0 as
    in evaluation) against M (nfet_01v8, gate NODE_1) on node b, and the first
    restoring inverter (bn); V_det is the NODE_1 voltage at which bn crosses
    VDD/2 (DC, devices at the layout's sizes, cmp.py).  Above it the cell reads
    'equal', below it b rises, bb turns N3 on and NODE_1 regenerates to ground."""
    sec, temp, vdd = CORNERS[corner]
    c = cmpcells
    body = "\n".join([f"VDD vdd 0 {vdd}", f"VG g 0 {vdd}",
                      f"XPL b 0 vdd vdd sky130_fd_pr__pfet_01v8 w={c.W_PLD} l={c.L_PLD}",
                      f"XM b g 0 0 sky130_fd_pr__nfet_01v8 w={c.W_M} l={c.L_M}",
                      f"XR1P bn b vdd vdd sky130_fd_pr__pfet_01v8 w={c.W_RP} l=0.15",
                      f"XR1N bn b 0 0 sky130_fd_pr__nfet_01v8 w={c.W_RN} l=0.15",
                      f".dc VG {vdd} 0 -1m", ".control", "run",
                      f"meas dc vdet find v(g) when v(bn)={vdd / 2}", ".endc"])
    return sim.Deck(f"vdet_{corner}", body, sec, temp)


RACE = ["EQ0", "NE", "NE", "EQ1", "EQ1", "NE", "EQ0"]


def race_deck(duts, corner):
    T = T_OP[corner]
    vecs = {k: seq(k, RACE) for k in duts}
    # energy of cycle 2 (a mismatch after a mismatch) and 4 (equal after equal): steady state
    deck, checks, vdd = cmpdut.functional_deck(list(duts.values()), corner, T, vecs, name=f"race_{corner}",
                                               sections=CORNERS, energy_cycles={k: [2, 4] for k in duts})
    h = vdd / 2
    up = lambda c: c * T + T / 2             # CLK rise of cycle c
    m = []
    for k in duts:
        y, n, b = f"y_{k}", f"x{k}.node_1", f"x{k}.bb"
        tr = lambda c: f"trig v(clk) val={h} rise=1 td={up(c) - T / 4:.5e}"
        m += [f"meas tran tr1_{k} {tr(1)} targ v({y}) val={0.9 * vdd} rise=1 td={up(1) - T / 4:.5e}",
              f"meas tran tr50_{k} {tr(1)} targ v({y}) val={h} rise=1 td={up(1) - T / 4:.5e}",
              f"meas tran dip2_{k} min v({y}) from={up(2):.5e} to={3 * T - SLEW:.5e}",
              f"meas tran tr2_{k} {tr(2)} targ v({y}) val={0.9 * vdd} rise=1 td={up(2) + 5e-12:.5e}",
              f"meas tran tf3_{k} {tr(3)} targ v({y}) val={0.1 * vdd} fall=1 td={up(3) - T / 4:.5e}",
              f"meas tran tf50_{k} {tr(3)} targ v({y}) val={h} fall=1 td={up(3) - T / 4:.5e}",
              f"meas tran nmin3_{k} min v({n}) from={up(3):.5e} to={4 * T:.5e}",
              f"meas tran nmin4_{k} min v({n}) from={up(4):.5e} to={5 * T:.5e}",
              f"meas tran bmax3_{k} max v({b}) from={up(3):.5e} to={4 * T:.5e}",
              f"meas tran bmax4_{k} max v({b}) from={up(4):.5e} to={5 * T:.5e}",
              # precharge after the mismatch of cycle 2: CLK falls at 3T
              f"meas tran npre_{k} trig v(clk) val={h} fall=1 td={3 * T - T / 4:.5e} "
              f"targ v({n}) val={0.9 * vdd} rise=1 td={3 * T - T / 4:.5e}"]
    return add_meas(deck, m), checks


SHARE = {"eq": ["EQ1", "EQ0", "EQ1", "EQ0", "EQ1", "EQ0"], "mutual": ["EQ1", "EQ0", "EQ1", "EQ0", "EQ1", "EQ0"]}
MIXED = [(15, 15), (5, 5), (10, 10), (15, 15), (3, 3), (12, 12)]


def share_deck(duts, corner, setup=SETUP):
    """Equal evaluations that alternate the pairs' state (NMOS on / PMOS on), the
    new inputs settling `setup` before CLK rises (eq4nf: its RZ inputs after CLK
    rises, both of a pair together), plus mixed equal states; NODE_1 min and bb
    (N3's gate) max in every evaluation, and NODE_1 at the moment CLK crosses 50 % on its
    rise (npre): what the precharge left.  Going from NMOS-on (1/1) to PMOS-on
    (0/0) joins the eight middle nodes, discharged to F in the previous
    evaluation, to NODE_1 through the now-on pair PMOS (and the falling inputs
    couple the floating F below ground, so the NMOS conduct for a while); P0 must
    recharge all of it before CLK rises.  If the inputs settle too late, NODE_1
    starts the evaluation below V_det already: a setup violation, which the
    setup sweep locates.  NODE_1 min - npre is the charge lost during the
    evaluation itself (true charge sharing / coupling)."""
    T = T_OP[corner]
    vecs = {}
    for k in duts:
        if k.startswith("mutual"):
            vecs[k] = seq(k, SHARE["mutual"] * 2)
        else:
            vecs[k] = seq(k, SHARE["eq"]) + [patterns.eq_vec(a, b) for a, b in MIXED]
    deck, checks, vdd = cmpdut.functional_deck(list(duts.values()), corner, T, vecs,
                                               name=f"share{setup * 1e12:.0f}_{corner}", sections=CORNERS,
                                               t_in=T / 2 - setup - 40e-12)
    m = []
    for k in duts:
        for c in range(len(vecs[k])):
            m += [f"meas tran nmin{c}_{k} min v(x{k}.node_1) from={c * T + T / 2:.5e} to={(c + 1) * T:.5e}",
                  f"meas tran npre{c}_{k} find v(x{k}.node_1) at={c * T + T / 2:.5e}",
                  f"meas tran bmax{c}_{k} max v(x{k}.bb) from={c * T + T / 2:.5e} to={(c + 1) * T:.5e}"]
    return add_meas(deck, m), checks, {k: len(v) for k, v in vecs.items()}


def slew_deck(duts, corner, s2080, t_off: float | None = None):
    """Quick vector set at the operating clock with CLK edges of 20-80 % slew s2080
    (both edges).  t_off None (2a, clock slew): the inputs change 60 ps after the
    CLK falling edge has ended (edge/2 + 60 ps after its 50 % point), so only the
    clock edges are under test: the overlap of precharge and evaluation on a slow
    edge, the output stage closing (N4 off) against P0 reopening, the later start
    and shorter high time of the evaluation.  t_off given (2b, hold / race-through):
    the inputs change t_off after CLK 50 % falling (eq4nf: return to zero then),
    to find the input hold time the slow falling edge needs.  eq4nf's RZ inputs rise
    60 ps after the CLK rising edge has ended."""
    T = T_OP[corner]
    edge = s2080 / 0.6
    vecs = {k: patterns.quick(k) for k in duts}
    t_nf = edge / 2 + 60e-12
    if t_off is None:
        t_in, t_rz, tag = edge / 2 + 60e-12, edge / 2 + 30e-12, ""
    else:
        t_in, t_rz, tag = t_off, t_off, f"_h{t_off * 1e12:.0f}"
    return cmpdut.functional_deck(list(duts.values()), corner, T, vecs,
                                  name=f"slew{s2080 * 1e12:.0f}{tag}_{corner}".replace("-", "m"),
                                  sections=CORNERS, slew=edge, t_in=t_in, t_in_nf=t_nf, t_rz=t_rz)


def period_deck(duts, corner, T):
    vecs = {k: patterns.quick(k) for k in duts}
    return cmpdut.functional_deck(list(duts.values()), corner, T, vecs, name=f"T{T * 1e12:.0f}_{corner}",
                                  sections=CORNERS)


def hold_deck(duts, corner, value: int, t_stop=400e-9):
    """One evaluation of NE (value 1) or EQ0 (value 0), then CLK stays low; the
    inputs change to the other state at once.  Time for Y to cross 0.9 / 0.1 VDD."""
    sec, temp, vdd = CORNERS[corner]
    T = T_OP[corner]
    e = 20e-12
    lines = [f"VDD vdd 0 {vdd}",
             f"VCLK clk 0 PWL(0 0 {T / 2 - e:.4e} 0 {T / 2 + e:.4e} {vdd} {T - e:.4e} {vdd} {T + e:.4e} 0)"]
    m = []
    for k, d in duts.items():
        v1 = V(k, "NE" if value else "EQ0")
        v2 = V(k, "EQ0" if value else "NE")
        if k == "eq4nf":            # usage rule: equal while CLK is low
            v2 = V(k, "EQ0")
        lines += [d.defs, f"VDD_{k} vdd_{k} 0 {vdd}"]
        for p in d.inputs:
            a, b = v1[p] * vdd, v2[p] * vdd
            if k == "eq4nf":
                lines.append(f"V_{k}_{p} {k}_{p} 0 PWL(0 0 {T / 2 + 60e-12:.4e} 0 {T / 2 + 100e-12:.4e} {a} "
                             f"{T + 30e-12:.4e} {a} {T + 70e-12:.4e} {b})")
            else:
                lines.append(f"V_{k}_{p} {k}_{p} 0 PWL(0 {a} {T + 60e-12:.4e} {a} {T + 100e-12:.4e} {b})")
        nets = {p: f"{k}_{p}" for p in d.inputs}
        nets.update(CLK="clk", Y=f"y_{k}", VPWR=f"vdd_{k}", VPB=f"vdd_{k}", VGND="0", VNB="0")
        lines += [tb.inst(f"X{k}", d.cell, d.ports, nets), f"CL_{k} y_{k} 0 {cmptb.CLOAD}"]
        lvl = 0.9 if value else 0.1
        m += [f"meas tran th_{k} when v(y_{k})={lvl * vdd} {'fall' if value else 'rise'}=1 td={T + 50e-12:.4e}",
              f"meas tran y0_{k} find v(y_{k}) at={T - 5e-12:.4e}",
              f"meas tran yend_{k} find v(y_{k}) at={t_stop - 1e-12:.4e}"]
    body = "\n".join(lines) + f"\n.tran 10p {t_stop:.4e} 0 200p\n.control\nrun\n" + "\n".join(m) + "\n.endc\n"
    return sim.Deck(f"hold{value}_{corner}", body, sec, temp)


def retain_deck(duts, corner, which: str, t_stop=400e-9):
    """4b: evaluation retention.  CLK rises once and stays high, inputs equal
    (EQ0: pairs 0/0, PMOS on; EQ1: pairs 1/1, NMOS on; mutual all 0 / all 1;
    eq4nf's inputs rise with CLK, its usage).  Nothing restores NODE_1 in
    evaluation but the keeper (eq4k): the pairs' off devices and N3 let NODE_1
    droop until it crosses the detector's trip level V_det, b rises and N3
    regenerates a false 'unequal'.  Time from CLK rise until Y passes 0.5 VDD (400 ns simulated)."""
    sec, temp, vdd = CORNERS[corner]
    e, t1 = 20e-12, 1e-9
    lines = [f"VDD vdd 0 {vdd}", f"VCLK clk 0 PWL(0 0 {t1 - e:.4e} 0 {t1 + e:.4e} {vdd})"]
    m = []
    for k, d in duts.items():
        v = V(k, which)
        lines += [d.defs, f"VDD_{k} vdd_{k} 0 {vdd}"]
        for p in d.inputs:
            if k == "eq4nf" and v[p]:
                lines.append(f"V_{k}_{p} {k}_{p} 0 PWL(0 0 {t1 + 60e-12:.4e} 0 {t1 + 100e-12:.4e} {vdd})")
            else:
                lines.append(f"V_{k}_{p} {k}_{p} 0 {v[p] * vdd}")
        nets = {p: f"{k}_{p}" for p in d.inputs}
        nets.update(CLK="clk", Y=f"y_{k}", VPWR=f"vdd_{k}", VPB=f"vdd_{k}", VGND="0", VNB="0")
        lines += [tb.inst(f"X{k}", d.cell, d.ports, nets), f"CL_{k} y_{k} 0 {cmptb.CLOAD}"]
        m += [f"meas tran ty_{k} when v(y_{k})={0.5 * vdd} rise=1 td={t1 + 0.5e-9:.4e}",
              f"meas tran n10_{k} find v(x{k}.node_1) at={t1 + 10e-9:.4e}",
              f"meas tran nend_{k} find v(x{k}.node_1) at={t_stop - 1e-12:.4e}",
              f"meas tran bend_{k} find v(x{k}.b) at={t_stop - 1e-12:.4e}",
              f"meas tran yend_{k} find v(y_{k}) at={t_stop - 1e-12:.4e}"]
    body = "\n".join(lines) + f"\n.tran 10p {t_stop:.4e} 0 100p\n.control\nrun\n" + "\n".join(m) + "\n.endc\n"
    return sim.Deck(f"retain_{which}_{corner}", body, sec, temp)


def noise_deck(d, corner, pol: int):
    """Copies of one cell evaluating an equal vector twice; in the second
    evaluation a far-bit input gets a pulse of amplitude a*VDD, flat width w,
    10 ps edges, starting 150 ps after CLK rises (after eq4nf's RZ inputs).
    pol 0: EQ0, the pulse goes up on A3 (mutual D3); pol 1: EQ1, down on B3 (D3)."""
    k = d.kind
    sec, temp, vdd = CORNERS[corner]
    T = T_OP[corner]
    v = V(k, "EQ1" if pol else "EQ0")
    pin = "D3" if k.startswith("mutual") else ("B3" if pol else "A3")
    lines = [f"VDD vdd 0 {vdd}", tb.clock("VCLK", "clk", vdd, T, SLEW), d.defs]
    for p in d.inputs:
        if p != pin:
            src = cmptb.rz_pwl([v[p]] * 2, vdd, T, 60e-12, 40e-12) if k == "eq4nf" else f"{v[p] * vdd}"
            lines.append(f"V_{p} in_{p} 0 {src}")
    base = v[pin] * vdd
    t0 = T + T / 2 + 150e-12
    meas, grid = [], []
    n = 0
    for a in AMPS:
        for w in WIDTHS:
            lvl = base + (-1 if pol else 1) * a * vdd
            if k == "eq4nf":
                pre = f"0 0 {T / 2 + 60e-12:.4e} 0 {T / 2 + 100e-12:.4e} {base} {T + 30e-12:.4e} {base} " \
                      f"{T + 70e-12:.4e} 0 {T + T / 2 + 60e-12:.4e} 0 {T + T / 2 + 100e-12:.4e} {base}"
            else:
                pre = f"0 {base}"
            lines.append(f"VP{n} pin{n} 0 PWL({pre} {t0:.4e} {base} {t0 + 10e-12:.4e} {lvl:.4f} "
                         f"{t0 + 10e-12 + w:.4e} {lvl:.4f} {t0 + 20e-12 + w:.4e} {base})")
            nets = {p: f"in_{p}" for p in d.inputs}
            nets[pin] = f"pin{n}"
            nets.update(CLK="clk", Y=f"y{n}")
            lines += [tb.inst(f"XN{n}", d.cell, d.ports, nets), f"CW{n} y{n} 0 {cmptb.CLOAD}"]
            meas += [f"meas tran e{n} find v(y{n}) at={2 * T - 22e-12:.4e}",
                     f"meas tran h{n} find v(y{n}) at={2 * T + T / 2 - 22e-12:.4e}"]
            grid.append((a, w))
            n += 1
    body = "\n".join(lines) + f"\n.tran 5p {3 * T:.4e}\n.control\nrun\n" + "\n".join(meas) + "\n.endc\n"
    return sim.Deck(f"noise{pol}_{k}_{corner}", body, sec, temp), grid


def energy_deck(duts, corner, ncyc=40, seed=1):
    """Seeded random inputs (uniform: for eq4 an equal vector has probability
    1/256), every DUT on its own supply and its own CLK source (same waveform):
    E per cycle = VDD * integral I(VDD_k) / cycles; C_clk from the CLK source's
    charge over a rising edge.  eq4nf: its inputs return to zero (usage rule)."""
    T = T_OP[corner]
    rnd = random.Random(seed)
    vecs = {}
    for k in duts:
        ins = duts[k].inputs
        vecs[k] = [{p: rnd.randrange(2) for p in ins} for _ in range(ncyc)]
    deck, checks, vdd = cmpdut.functional_deck(list(duts.values()), corner, T, vecs, name=f"energy_{corner}",
                                               sections=CORNERS)
    lines = deck.body.split("\n")
    out = []
    for l in lines:
        for k in duts:
            if l.startswith(f"X{k} "):
                l = l.replace(" clk ", f" clk_{k} ")
                out.append(f"VCLK_{k} clk_{k} clk 0")
        out.append(l)
    deck.body = "\n".join(out)
    t0, t1 = 2 * T, ncyc * T
    m = []
    for k in duts:
        m += [f"meas tran qdut_{k} integ i(VDD_{k}) from={t0:.5e} to={t1:.5e}",
              f"meas tran qclk_{k} integ i(VCLK_{k}) from={3 * T + T / 2 - 40e-12:.5e} to={3 * T + T / 2 + 80e-12:.5e}"]
    return add_meas(deck, m), checks, (t1 - t0) / T


def leak_deck(duts, corner):
    """Static current of each DUT in four states, one copy (own VPWR source) per
    state: CLK=1 equal (NODE_1 high), CLK=1 one-unequal (NODE_1 low), CLK=0 after
    an equal / a one-unequal evaluation.  Inputs equal until 1 ns (after CLK rose
    at 0.2 ns), then the state's vector (eq4nf: equal again once CLK is low, its
    usage rule).  With the clock high every node is driven or held by leakage
    balance, a DC state, but a window ns after the edge still sees the clock-
    feedthrough charge of the dynamic nodes drain back into VPWR, so e_* are read
    at LEAK_DC (gear, steps growing to LEAK_DC/50), Y checked there; with the clock
    low (from 4 ns) Y floats (bench 4), so p_* are averaged over LEAK_HOLD_WIN."""
    sec, temp, vdd = CORNERS[corner]
    e = 20e-12
    # gmin/abstol as in the characterizer's leakage (ixant/char/bench.py static_deck):
    # with the defaults the 1 ms gear run can land on a wrong DC point
    lines = [f".option gmin=1e-15 abstol={LEAK_ABSTOL}", f"VDD vdd 0 {vdd}"]
    hm, dm = [], []
    for k, d in duts.items():
        eq, ne = V(k, "EQ0"), V(k, "NE")
        lines.append(d.defs)
        for st, vec, hold in (("e_eq", eq, False), ("e_ne", ne, False), ("p_eq", eq, True), ("p_ne", ne, True)):
            ck = f"0 0 0.2e-9 0 {0.2e-9 + e:.4e} {vdd}" + (f" 4e-9 {vdd} {4e-9 + e:.4e} 0" if hold else "")
            tag = f"{st}_{k}"
            lines += [f"VDD_{tag} vdd_{tag} 0 {vdd}", f"VCLK_{tag} clk_{tag} 0 PWL({ck})"]
            for p in d.inputs:
                pts = [(0, eq[p]), (1e-9, eq[p]), (1e-9 + e, vec[p])]
                if hold and k == "eq4nf":
                    pts += [(4.1e-9, vec[p]), (4.1e-9 + e, eq[p])]
                lines.append(f"V_{tag}_{p} {tag}_{p} 0 PWL(" + " ".join(f"{t:.4e} {x * vdd}" for t, x in pts) + ")")
            nets = {p: f"{tag}_{p}" for p in d.inputs}
            nets.update(CLK=f"clk_{tag}", Y=f"y_{tag}", VPWR=f"vdd_{tag}", VPB=f"vdd_{tag}", VGND="0", VNB="0")
            lines += [tb.inst(f"X{tag}", d.cell, d.ports, nets), f"CL_{tag} y_{tag} 0 {cmptb.CLOAD}"]
            if hold:
                hm.append(f"meas tran {tag} avg i(VDD_{tag}) from={LEAK_HOLD_WIN[0]:.4e} to={LEAK_HOLD_WIN[1]:.4e}")
            else:
                # also the window average: the state of an equal evaluation does not hold at DC
                # (NODE_1 floats and leaks away) except with the keeper (see leakage())
                hm.append(f"meas tran w{tag} avg i(VDD_{tag}) from={LEAK_WIN[0]:.4e} to={LEAK_WIN[1]:.4e}")
                dm += [f"meas tran {tag} find i(VDD_{tag}) at={LEAK_DC:.4e}",
                       f"meas tran y{tag} find v(y_{tag}) at={LEAK_DC:.4e}"]
    body = ("\n".join(lines) + f"\n.control\ntran 100p {LEAK_HOLD_WIN[1] + 1e-9:.4e}\n" + "\n".join(hm) +
            f"\noption method=gear\ntran 1e-9 {LEAK_DC:.4e} 0 {LEAK_DC / 50:.4e}\n" + "\n".join(dm) + "\n.endc\n")
    return sim.Deck(f"leak_{corner}", body, sec, temp)


# the characterizer's leakage settings, one place (ixant/char/bench.py static_deck)
LEAK_ABSTOL = char_bench.LEAK_ABSTOL
LEAK_DC = char_bench.SEQ_STOP     # s, the evaluating states read at DC (see leak_deck)
LEAK_HOLD_WIN = (44e-9, 54e-9)   # s, held states: 40-50 ns after the clock fell at 4 ns
LEAK_WIN = (40e-9, 50e-9)        # s, CLK-high states that do not hold at DC: 40-50 ns after the edge


def leakage(duts, corners, energy, J) -> None:
    """leak_deck per corner into energy[corner][kind]["leak_na"].  A CLK-high state is
    read at DC when Y still has its evaluated value there (Y = 1: one unequal; Y = 0:
    equal), else over LEAK_WIN (an equal evaluation's NODE_1 leaks away within
    microseconds without a keeper); leak_src records which."""
    res = pool_run([leak_deck(duts, c) for c in corners], "leakage", J)
    for c, m in zip(corners, res):
        vdd = vdd_of(c)
        for k in duts:
            lk, src = {}, {}
            for st in ("e_eq", "e_ne", "p_eq", "p_ne"):
                if st.startswith("p_"):             # CLK low: always the window after the fall
                    src[st], key = "window", f"{st}_{k}"
                else:
                    dc = (m[f"y{st}_{k}"] > vdd / 2) == (st == "e_ne")
                    src[st], key = ("DC", f"{st}_{k}") if dc else ("window", f"w{st}_{k}")
                lk[st] = -m[key] * 1e9
            energy[c][k]["leak_na"], energy[c][k]["leak_src"] = lk, src


def clock_net_deck(corner, gds, c_clk, nload=8, wire_f=10e-15):
    """ixant12__buf_2 (extracted) driving nload comparator CLK pins (C_clk each)
    and wire_f of wire, input edge 50 ps 20-80 %: its output 20-80 % slews."""
    sec, temp, vdd = CORNERS[corner]
    net = magic.extract(gds, "ixant12__buf_2", OUT / "pex" / "ixant12__buf_2", parasitics=True)
    ports = magic.subckt_ports(net, "ixant12__buf_2")
    r = 50e-12 / 0.6
    lines = [f"VDD vdd 0 {vdd}", f"VIN in 0 PULSE(0 {vdd} 0.2n {r:.4e} {r:.4e} 1n 2n)",
             tb.inst("XB", "ixant12__buf_2", ports, {"A": "in", "X": "ck"}),
             f"CL ck 0 {nload * c_clk + wire_f:.4e}", f".include {net}"]
    m = [f"meas tran sr trig v(ck) val={0.2 * vdd} rise=1 targ v(ck) val={0.8 * vdd} rise=1",
         f"meas tran sf trig v(ck) val={0.8 * vdd} fall=1 targ v(ck) val={0.2 * vdd} fall=1"]
    body = "\n".join(lines) + "\n.tran 1p 2.4n\n.control\nrun\n" + "\n".join(m) + "\n.endc\n"
    return sim.Deck(f"clknet_{corner}", body, sec, temp)


def pattern_deck(duts, corner):
    """Which single-unequal pattern is the slowest: each one after an all-equal
    cycle (eq: pairs 0/0; mutual: all 1 before a single 0, all 0 before a single 1),
    every bit in both polarities, plus two-bit and all-bit mismatches; CLK->Y rise
    at 50 % and the VDD energy of each unequal cycle.  Bit 3 is the far end of
    NODE_1 (ixant/cells/cmp.py: bits 0..3 from the output stage outwards)."""
    T = T_OP[corner]
    vecs, labels = {}, {}
    for k in duts:
        seq, lab = [], []
        if k.startswith("mutual"):
            for i in range(4):
                seq += [15, 15 & ~(1 << i)]
                lab.append(f"D{i}=0 alone")
            for i in range(4):
                seq += [0, 1 << i]
                lab.append(f"D{i}=1 alone")
            seq += [0, 3]
            lab.append("D0=D1=1")
            vecs[k] = [{f"D{j}": (x >> j) & 1 for j in range(4)} for x in seq]
        else:
            pairs = []
            for i in range(4):
                for a, b in ((1 << i, 0), (0, 1 << i)):
                    pairs += [(0, 0), (a, b)]
                    lab.append(f"A{i}=1,B{i}=0" if a else f"A{i}=0,B{i}=1")
            pairs += [(0, 0), (3, 0), (0, 0), (15, 0)]
            lab += ["bits 0,1", "all bits"]
            vecs[k] = [patterns.eq_vec(a, b) for a, b in pairs]
        labels[k] = lab
    ec = {k: list(range(1, len(vecs[k]), 2)) for k in duts}
    deck, checks, vdd = cmpdut.functional_deck(list(duts.values()), corner, T, vecs, name=f"pattern_{corner}",
                                               sections=CORNERS, energy_cycles=ec)
    return deck, checks, labels, ec


def mc_deck(duts, corner, s):
    """One mismatch sample: the quick vector set at the operating clock, plus the
    CLK->Y rise of the far-bit mismatch after an equal cycle (eq: cycle 1, (8,0)
    after (0,0); mutual: cycle 3, a single 0 after all 1) and NODE_1 min in two
    equal evaluations (eq: cycles 0 and 2, pairs 0/0 and 1/1; mutual: 0 and 2)."""
    vecs = {k: patterns.quick(k) for k in duts}
    ec = {k: [3] if k.startswith("mutual") else [1] for k in duts}
    d, ch, vdd = cmpdut.functional_deck(list(duts.values()), corner, T_OP[corner], vecs, name=f"mc{s}_{corner}",
                                        sections=CORNERS, energy_cycles=ec)
    T = T_OP[corner]
    m = [f"meas tran mcn{c}_{k} min v(x{k}.node_1) from={c * T + T / 2:.5e} to={(c + 1) * T:.5e}"
         for k in duts for c in (0, 2)]
    return add_meas(d, m), ch, vdd, ec


def fails_by_kind(m, checks, vdd) -> dict:
    return {k: len(cmptb.judge(m, ch, vdd)) for k, ch in checks.items()}


def _stats(xs):
    xs = [x for x in xs if x == x]
    if not xs:
        return {"n": 0}
    mu = sum(xs) / len(xs)
    sd = (sum((x - mu) ** 2 for x in xs) / max(1, len(xs) - 1)) ** 0.5
    return {"n": len(xs), "mean": mu, "sd": sd, "min": min(xs), "max": max(xs)}


# --------------------------------------------------------------------------- main
def main():
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("-j", type=int, default=2)
    ap.add_argument("--mc", type=int, default=200, help="mismatch samples per corner (0: skip)")
    ap.add_argument("--quick", action="store_true", help="tt and ss 100 C, no sweeps, no MC")
    ap.add_argument("--resume", action="store_true", help="reuse runs of an interrupted invocation")
    ap.add_argument("--leak-only", action="store_true",
                    help="re-measure only the leakage into the existing margins.json / report")
    a = ap.parse_args()
    global RESUME
    RESUME = a.resume
    J = a.j
    corners = ["tt_025C_1v80", "ss_100C_1v60"] if a.quick else list(MAIN)
    OUT.mkdir(parents=True, exist_ok=True)
    t_start = time.time()
    gds = OUT / "lib.gds"
    write_gds([s.build() for s in SPECS], gds)
    duts = cmpdut.extracted(gds, OUT / "pex", jobs=J)
    kinds = list(duts)
    if a.leak_only:
        R = json.loads((OUT / "margins.json").read_text())
        leakage(duts, R["corners"], R["energy"], J)
        write_results(R)
        return
    R: dict = {"corners": corners, "kinds": kinds, "cells": {k: cmpdut.CELL[k] for k in kinds},
               "limits": LIMITS, "T_op": T_OP, "quick": a.quick}
    vc = corners + ([] if a.quick else list(EXTRA))
    R["vdet"] = {c: m["vdet"] for c, m in zip(vc, pool_run([vdet_deck(c) for c in vc], "V_det", J))}

    # 1 race (+ CLK->Y, dip, precharge); the EXTRA supply points (if any) here only
    rc = corners + ([] if a.quick else list(EXTRA))
    decks = [race_deck(duts, c) for c in rc]
    res = pool_run([d for d, _ in decks], "race", J)
    R["race"] = {c: {"m": m, "fail": fails_by_kind(m, ch, vdd_of(c))} for c, (d, ch), m in zip(rc, decks, res)}
    R["extra"] = [] if a.quick else list(EXTRA)

    # worst-case pattern
    pd = [pattern_deck(duts, c) for c in corners]
    res = pool_run([d[0] for d in pd], "patterns", J)
    pat = {}
    for c, (d, ch, labels, ec), m in zip(corners, pd, res):
        vdd = vdd_of(c)
        for k in kinds:
            pat.setdefault(k, {})[c] = {
                "labels": labels[k], "fail": len(cmptb.judge(m, ch[k], vdd)),
                "tr_ps": [m.get(f"dr_{k}_{x}", NAN) * 1e12 for x in ec[k]],
                "e_fj": [-m.get(f"q_{k}_{x}", NAN) * vdd * 1e15 for x in ec[k]]}
    R["pattern"] = pat

    # 3 charge sharing / setup
    share = {}
    sj = [(c, su) for c in corners for su in SETUPS]
    sd = [share_deck(duts, c, su) for c, su in sj]
    res = pool_run([d[0] for d in sd], "charge sharing / setup sweep", J)
    for (c, su), (d, ch, ncyc), m in zip(sj, sd, res):
        for k in kinds:
            r = {"nmin": min(m[f"nmin{i}_{k}"] for i in range(ncyc[k])),
                 "npre": min(m[f"npre{i}_{k}"] for i in range(ncyc[k])),
                 "drop": max(m[f"npre{i}_{k}"] - m[f"nmin{i}_{k}"] for i in range(ncyc[k])),
                 "bmax": max(m[f"bmax{i}_{k}"] for i in range(ncyc[k])),
                 "fail": len(cmptb.judge(m, ch[k], vdd_of(c)))}
            share.setdefault(c, {}).setdefault(k, {"sweep": {}})["sweep"][f"{su * 1e12:.0f}"] = r
            if su == SETUP:
                share[c][k].update(r)
    R["share"] = share
    R["setup_ps"] = SETUP * 1e12

    # 4 hold
    hc = [c for c in corners if c in HOT or c == "tt_025C_1v80"]
    hj = [(c, v) for c in hc for v in (1, 0)]
    res = pool_run([hold_deck(duts, c, v) for c, v in hj], "hold", J)
    hold = {}
    for (c, v), m in zip(hj, res):
        for k in kinds:
            th = m.get(f"th_{k}")
            hold.setdefault(c, {}).setdefault(k, {})[str(v)] = {
                "t_ns": (th - T_OP[c]) * 1e9 if th is not None and th == th else None,
                "y0": m.get(f"y0_{k}"), "yend": m.get(f"yend_{k}")}
    R["hold"] = hold

    # 4b evaluation retention (CLK stopped high, inputs equal)
    rj = [(c, w) for c in hc for w in ("EQ0", "EQ1")]
    res = pool_run([retain_deck(duts, c, w) for c, w in rj], "retention (CLK high)", J)
    ret = {}
    for (c, w), m in zip(rj, res):
        for k in kinds:
            ty = m.get(f"ty_{k}")
            ret.setdefault(c, {}).setdefault(k, {})[w] = {
                "t_ns": (ty - 1e-9) * 1e9 if ty is not None and ty == ty else None,
                "n10": m.get(f"n10_{k}"), "nend": m.get(f"nend_{k}"), "bend": m.get(f"bend_{k}"),
                "yend": m.get(f"yend_{k}")}
    R["retain"] = ret

    # 5 noise map
    nj = [(k, c, p) for k in kinds for c in corners for p in (0, 1)]
    nd = [noise_deck(duts[k], c, p) for k, c, p in nj]
    res = pool_run([d for d, _ in nd], "noise map", J)
    noise = {}
    for (k, c, p), (d, grid), m in zip(nj, nd, res):
        vdd = vdd_of(c)
        g = {f"{amp}/{w * 1e12:.0f}": (m.get(f"e{i}", 9) < 0.1 * vdd and m.get(f"h{i}", 9) < 0.1 * vdd)
             for i, (amp, w) in enumerate(grid)}
        noise.setdefault(k, {}).setdefault(c, {})[str(p)] = g
    R["noise"] = noise

    # energy, C_clk, leakage
    ed = [energy_deck(duts, c) for c in corners]
    res = pool_run([d for d, _, _ in ed], "energy (random inputs)", J)
    energy = {}
    for c, (d, ch, ncy), m in zip(corners, ed, res):
        vdd = vdd_of(c)
        energy[c] = {k: {"e_cycle_fj": -m[f"qdut_{k}"] * vdd / ncy * 1e15,
                         "c_clk_ff": abs(m[f"qclk_{k}"]) / vdd * 1e15,
                         "fail": len(cmptb.judge(m, ch[k], vdd))} for k in kinds}
    leakage(duts, corners, energy, J)
    R["energy"] = energy

    # 2 clock slew: requirement from buf_2 driving 8 CLK pins + 10 fF
    cclk = max(energy["tt_025C_1v80"][k]["c_clk_ff"] for k in kinds) * 1e-15
    res = pool_run([clock_net_deck(c, gds, cclk) for c in corners], "clock net (buf_2)", J)
    R["clknet"] = {c: {"rise_ps": m["sr"] * 1e12, "fall_ps": m["sf"] * 1e12, "c_clk_ff": cclk * 1e15}
                   for c, m in zip(corners, res)}
    req = {c: max(R["clknet"][c]["rise_ps"], R["clknet"][c]["fall_ps"]) * 1e-12 for c in corners}
    if not a.quick:
        # 2a: slews of the sweep, plus the requirement itself
        sj = sorted({(c, s) for c in corners for s in SLEWS + [req[c]] if s / 0.6 < T_OP[c] / 2 - 100e-12})
        sd = [slew_deck(duts, c, s) for c, s in sj]
        res = pool_run([d for d, _, _ in sd], "clock slew sweep", J)
        slew = {}
        for (c, s), (d, ch, vdd), m in zip(sj, sd, res):
            for k, f in fails_by_kind(m, ch, vdd).items():
                slew.setdefault(k, {}).setdefault(c, {})[f"{s * 1e12:.0f}"] = f
        R["slew"] = slew
        # 2b: input hold at the required slew
        hj = [(c, o) for c in corners for o in HOLD_OFFS]
        hd = [slew_deck(duts, c, req[c], o) for c, o in hj]
        res = pool_run([d for d, _, _ in hd], "input hold at the required slew", J)
        ihold = {}
        for (c, o), (d, ch, vdd), m in zip(hj, hd, res):
            for k, f in fails_by_kind(m, ch, vdd).items():
                ihold.setdefault(k, {}).setdefault(c, {})[f"{o * 1e12:.0f}"] = f
        R["ihold"] = ihold

        fj = [(c, T) for c in corners for T in T_SWEEP]
        fd = [period_deck(duts, c, T) for c, T in fj]
        res = pool_run([d for d, _, _ in fd], "fmax sweep", J)
        fmax = {}
        for (c, T), (d, ch, vdd), m in zip(fj, fd, res):
            for k, f in fails_by_kind(m, ch, vdd).items():
                fmax.setdefault(k, {}).setdefault(c, {})[f"{T * 1e12:.0f}"] = f
        R["fmax"] = fmax

    if a.mc and not a.quick:
        mcc = {"tt_025C_1v80": "tt_mm", "ss_100C_1v60": "ss_mm"}
        mj, decks, seeds = [], [], []
        for c, sec in mcc.items():
            for s in range(a.mc):
                d, ch, vdd, ec = mc_deck(duts, c, s)
                d.section = sec
                mj.append((c, ch, vdd, ec))
                decks.append(d)
                seeds.append(1000 + s)
        res = pool_run(decks, "mismatch Monte Carlo", J, seeds)
        mc = {}
        for (c, ch, vdd, ec), m in zip(mj, res):
            for k, f in fails_by_kind(m, ch, vdd).items():
                r = mc.setdefault(k, {}).setdefault(c, {"samples": 0, "failing_samples": 0, "wrong": 0,
                                                        "tr_ps": [], "nmin": []})
                r["samples"] += 1
                r["failing_samples"] += bool(f)
                r["wrong"] += f
                r["tr_ps"].append(m.get(f"dr_{k}_{ec[k][0]}", NAN) * 1e12)
                r["nmin"].append(min(m.get(f"mcn0_{k}", NAN), m.get(f"mcn2_{k}", NAN)))
        for k in mc:
            for c, r in mc[k].items():
                r["tr_stats"] = _stats(r.pop("tr_ps"))
                r["nmin_stats"] = _stats(r.pop("nmin"))
        R["mc"] = mc

    R["area_um2"] = {k: BY_NAME[cmpdut.CELL[k]].build().width / 200 * 4.08 for k in kinds}
    R["sites"] = {k: BY_NAME[cmpdut.CELL[k]].build().width // 92 for k in kinds}
    R["wall_s"] = time.time() - t_start
    R["runs"] = dict(RUNS)
    write_results(R)


def write_results(R: dict) -> None:
    (OUT / "margins.json").write_text(json.dumps(R, indent=1, default=str))
    import cmpreport
    cmpreport.write(R, ROOT / "reports" / "cmp_margins.md")
    print(f"wrote {OUT / 'margins.json'} and reports/cmp_margins.md in {R['wall_s'] / 60:.0f} min")
    from ixant.char import marginsum   # datasheet summary (issue 6): reports/cmp_margins.json
    marginsum.write_cmp(R, ROOT / "reports" / "cmp_margins.md", ROOT / "reports" / "cmp_margins.json")


NAN = float("nan")

if __name__ == "__main__":
    main()
