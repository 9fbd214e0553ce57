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
            the detector threshold V_det (voltage margin)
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
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path[:0] = [str(ROOT), str(HERE)]

from ixant import sim  # noqa: E402
from ixant.cells import BY_NAME, SPECS  # noqa: E402
from ixant.check import magic  # noqa: E402
from ixant.check.tools import SPICE_LIB, SPINIT  # noqa: E402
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
# operating clock per corner: the post-extraction test's (tests/test_cmp_postlayout.py),
# ~1.2x the slowest cell's CLK->Y; ss -40 C is run at the ss 100 C clock (the
# cells do not evaluate there at 1.6 V, README_cmp.md section 2)
T_OP = {"tt_025C_1v80": 3.0e-9, "ss_100C_1v60": 4.4e-9, "ss_n40C_1v60": 4.4e-9,
        "ff_n40C_1v95": 2.0e-9, "ff_100C_1v95": 2.0e-9}
SLEW = 40e-12           # CLK 0-100 % edge unless swept
LIMITS = {
    # 1: Y settled before CLK falls (time margin > 0), NODE_1 above V_det in every
    #    equal evaluation (voltage margin > 0).
    "race_ps": 0.0, "race_v": 0.0,
    # 3: NODE_1 must stay above V_det by 10 % VDD: supply noise of 5 % VDD plus the
    #    detector threshold spread of the mismatch run (P3 alone, ~30 mV at 3 sigma).
    "share_frac": 0.10,
    # 4: a held output must last the low half of the slowest clock we support, 10 MHz.
    "hold_ns": 50.0,
    # 5: noise budget on an input, as for the ANT cells: 0.1 VDD held level plus 0.2 VDD
    #    coupled from a neighbour switching rail to rail through a coupling/total
    #    ratio of 0.2 (1 fF of 5 fF), for the width of an aggressor's edge (<= 100 ps).
    "noise_amp": 0.30, "noise_w_ps": 100.0,
}
AMPS = [0.2, 0.3, 0.4, 0.5, 0.6, 0.8, 1.0]
WIDTHS = [20e-12, 50e-12, 100e-12, 200e-12, 400e-12]
SLEWS = [10e-12, 30e-12, 60e-12, 100e-12, 150e-12, 200e-12, 300e-12, 500e-12]     # 20-80 %
T_SWEEP = [1.0e-9, 1.2e-9, 1.4e-9, 1.6e-9, 1.8e-9, 2.0e-9, 2.4e-9, 2.8e-9, 3.2e-9, 3.6e-9, 4.0e-9, 4.4e-9,
           5.0e-9, 6.0e-9]
SETUP = 300e-12         # input setup to CLK rising (50 %), README_cmp.md: charge sharing needs it
SETUPS = [50e-12, 100e-12, 200e-12, 300e-12]
I_DET = 1e-6            # V_det: NODE_1 at which P3 sources 1 uA into b (b = 0 V)


# --------------------------------------------------------------------------- running
def run_seeded(deck: sim.Deck, workdir: Path, seed: int) -> dict:
    """sim.run with our own seed (each mismatch sample draws its own devices)."""
    workdir.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(SPINIT, workdir / ".spiceinit")
    text = f"* {deck.name}\n.lib {SPICE_LIB} {deck.section}\n.temp {deck.temp}\n.option seed={seed}\n{deck.body}\n.end\n"
    p = workdir / f"{deck.name}.spice"
    p.write_text(text)
    r = subprocess.run(["ngspice", "-b", p.name], cwd=workdir, capture_output=True, text=True, timeout=7200)
    out = r.stdout + r.stderr
    (workdir / f"{deck.name}.log").write_text(out)
    if r.returncode != 0 or "fatal" in out.lower():
        raise RuntimeError(f"ngspice failed on {p}")
    return sim.parse_measures(out)


def pool_run(decks: list, label: str, jobs: int, seeds: list | None = None) -> list[dict]:
    t0 = time.time()
    wd = OUT / "runs"

    def one(k):
        d = decks[k]
        return run_seeded(d, wd / d.name, seeds[k]) if seeds else sim.run(d, wd / d.name, timeout=7200)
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
    """P3 of the cells (pfet_01v8 W 1.0, source VDD, drain b at 0 V): the gate
    (NODE_1) voltage at which it sources I_DET; below it the detector flips b
    within about one evaluation (b ~3 fF to 0.5 V in 1.5 ns)."""
    sec, temp, vdd = CORNERS[corner]
    body = "\n".join([f"VDD vdd 0 {vdd}", "VG g 0 0", "VB b 0 0",
                      "XP3 b g vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15",
                      f".dc VG {vdd} 0 -1m", ".control", "run",
                      f"meas dc vdet find v(g) when i(VB)={I_DET}", ".endc"])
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
        y, n, b = f"y_{k}", f"x{k}.node_1", f"x{k}.b"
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
    rises, both of a pair together), plus mixed equal states; NODE_1 min and b
    max in every evaluation.  While a pair's inputs switch between its two equal
    states both of its devices conduct for a moment and NODE_1 charges the
    pair's middle node and the floating foot node F (discharged in the previous
    evaluation); P0 must restore NODE_1 before CLK rises."""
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
                  f"meas tran bmax{c}_{k} max v(x{k}.b) from={c * T + T / 2:.5e} to={(c + 1) * T:.5e}"]
    return add_meas(deck, m), checks, {k: len(v) for k, v in vecs.items()}


def slew_deck(duts, corner, s2080):
    T = T_OP[corner]
    vecs = {k: patterns.quick(k) for k in duts}
    return cmpdut.functional_deck(list(duts.values()), corner, T, vecs, name=f"slew{s2080 * 1e12:.0f}_{corner}",
                                  sections=CORNERS, slew=s2080 / 0.6)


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
    """Static current of each DUT (own supply) in four states, 30 ns each (the
    clock-feedthrough and junction transients take ~10 ns to die out), averaged
    over the last 2 ns: CLK=1 equal (NODE_1 high), CLK=1 one-unequal (NODE_1
    low), CLK=0 equal, CLK=0 one-unequal (not for eq4nf: its usage rule)."""
    sec, temp, vdd = CORNERS[corner]
    seg, e = 30e-9, 20e-12
    clk = [(0, 0), (0.2e-9, 0), (0.2e-9 + e, vdd), (2 * seg - e, vdd), (2 * seg, 0)]
    lines = [f"VDD vdd 0 {vdd}", "VCLK clk 0 PWL(" + " ".join(f"{t:.4e} {v}" for t, v in clk) + ")"]
    # inputs: equal [0, seg), unequal [seg, 2seg) (CLK high); equal [2seg, 3seg), unequal [3seg, 4seg) (CLK low)
    m = []
    for k, d in duts.items():
        eq, ne = V(k, "EQ0"), V(k, "NE")
        if k == "eq4nf":
            ne2 = eq                    # CLK low: pairs equal
        else:
            ne2 = ne
        lines += [d.defs, f"VDD_{k} vdd_{k} 0 {vdd}"]
        for p in d.inputs:
            pts = [(0, eq[p]), (seg, eq[p]), (seg + e, ne[p]), (2 * seg, ne[p]), (2 * seg + e, eq[p]),
                   (3 * seg, eq[p]), (3 * seg + e, ne2[p])]
            lines.append(f"V_{k}_{p} {k}_{p} 0 PWL(" + " ".join(f"{t:.4e} {x * vdd}" for t, x in pts) + ")")
        nets = {p: f"{k}_{p}" for p in d.inputs}
        nets.update(CLK="clk", Y=f"y_{k}", VPWR=f"vdd_{k}", VPB=f"vdd_{k}", VGND="0", VNB="0")
        lines += [tb.inst(f"X{k}", d.cell, d.ports, nets), f"CL_{k} y_{k} 0 {cmptb.CLOAD}"]
        for j, st in enumerate(("e_eq", "e_ne", "p_eq", "p_ne")):
            m.append(f"meas tran {st}_{k} avg i(VDD_{k}) from={(j + 1) * seg - 2e-9 - e:.4e} to={(j + 1) * seg - 2 * e:.4e}")
    body = "\n".join(lines) + f"\n.tran 10p {4 * seg:.4e} 0 200p\n.control\nrun\n" + "\n".join(m) + "\n.endc\n"
    return sim.Deck(f"leak_{corner}", body, sec, temp)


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


def fails_by_kind(m, checks, vdd) -> dict:
    return {k: len(cmptb.judge(m, ch, vdd)) for k, ch in checks.items()}


# --------------------------------------------------------------------------- main
def main():
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("-j", type=int, default=8)
    ap.add_argument("--mc", type=int, default=200, help="mismatch samples per corner (0: skip)")
    ap.add_argument("--quick", action="store_true", help="tt and ss 100 C, no sweeps, no MC")
    a = ap.parse_args()
    J = a.j
    corners = ["tt_025C_1v80", "ss_100C_1v60"] if a.quick else list(CORNERS)
    OUT.mkdir(parents=True, exist_ok=True)
    t_start = time.time()
    gds = OUT / "lib.gds"
    write_gds([s.build() for s in SPECS], gds)
    duts = cmpdut.extracted(gds, OUT / "pex")
    kinds = list(duts)
    R: dict = {"corners": corners, "kinds": kinds, "cells": {k: cmpdut.CELL[k] for k in kinds},
               "limits": LIMITS, "T_op": T_OP}

    R["vdet"] = {c: m["vdet"] for c, m in zip(corners, pool_run([vdet_deck(c) for c in corners], "V_det", J))}

    # 1 race (+ CLK->Y, dip, precharge)
    decks = [race_deck(duts, c) for c in corners]
    res = pool_run([d for d, _ in decks], "race", J)
    R["race"] = {c: {"m": m, "fail": fails_by_kind(m, ch, vdd_of(c))} for c, (d, ch), m in zip(corners, decks, res)}

    # 3 charge sharing
    decks = [share_deck(duts, c) for c in corners]
    res = pool_run([d[0] for d in decks], "charge sharing", J)
    share = {}
    for c, (d, ch, ncyc), m in zip(corners, decks, res):
        share[c] = {}
        for k in kinds:
            share[c][k] = {"nmin": min(m[f"nmin{i}_{k}"] for i in range(ncyc[k])),
                           "bmax": max(m[f"bmax{i}_{k}"] for i in range(ncyc[k])),
                           "fail": len(cmptb.judge(m, ch[k], vdd_of(c)))}
    R["share"] = share
    sj = [(c, su) for c in corners for su in SETUPS if su != SETUP]
    sd = [share_deck(duts, c, su) for c, su in sj]
    res = pool_run([d[0] for d in sd], "setup sweep", J)
    for (c, su), (d, ch, ncyc), m in zip(sj, sd, res):
        for k in kinds:
            share[c][k].setdefault("sweep", {})[f"{su * 1e12:.0f}"] = {
                "nmin": min(m[f"nmin{i}_{k}"] for i in range(ncyc[k])), "fail": len(cmptb.judge(m, ch[k], vdd_of(c)))}
    for c in corners:
        for k in kinds:
            share[c][k].setdefault("sweep", {})[f"{SETUP * 1e12:.0f}"] = {"nmin": share[c][k]["nmin"],
                                                                          "fail": share[c][k]["fail"]}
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
    res = pool_run([leak_deck(duts, c) for c in corners], "leakage", J)
    for c, m in zip(corners, res):
        for k in kinds:
            energy[c][k]["leak_na"] = {st: -m[f"{st}_{k}"] * 1e9 for st in ("e_eq", "e_ne", "p_eq", "p_ne")}
    R["energy"] = energy

    # 2 clock slew: requirement from buf_2 driving 8 CLK pins + 10 fF
    cclk = max(energy["tt_025C_1v80"][k]["c_clk_ff"] for k in kinds) * 1e-15
    res = pool_run([clock_net_deck(c, gds, cclk) for c in corners], "clock net (buf_2)", J)
    R["clknet"] = {c: {"rise_ps": m["sr"] * 1e12, "fall_ps": m["sf"] * 1e12, "c_clk_ff": cclk * 1e15}
                   for c, m in zip(corners, res)}
    if not a.quick:
        sj = [(c, s) for c in corners for s in SLEWS if s / 0.6 < T_OP[c] / 2 - 100e-12]
        sd = [slew_deck(duts, c, s) for c, s in sj]
        res = pool_run([d for d, _, _ in sd], "clock slew sweep", J)
        slew = {}
        for (c, s), (d, ch, vdd), m in zip(sj, sd, res):
            for k, f in fails_by_kind(m, ch, vdd).items():
                slew.setdefault(k, {}).setdefault(c, {})[f"{s * 1e12:.0f}"] = f
        R["slew"] = slew

        fj = [(c, T) for c in ["tt_025C_1v80", "ss_100C_1v60", "ff_n40C_1v95", "ff_100C_1v95"] for T in T_SWEEP]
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
                vecs = {k: patterns.quick(k) for k in duts}
                d, ch, vdd = cmpdut.functional_deck(list(duts.values()), c, T_OP[c], vecs, name=f"mc{s}_{c}",
                                                    sections=CORNERS)
                d.section = sec
                mj.append((c, ch, vdd))
                decks.append(d)
                seeds.append(1000 + s)
        res = pool_run(decks, "mismatch Monte Carlo", J, seeds)
        mc = {}
        for (c, ch, vdd), m in zip(mj, res):
            for k, f in fails_by_kind(m, ch, vdd).items():
                r = mc.setdefault(k, {}).setdefault(c, {"samples": 0, "failing_samples": 0, "wrong": 0})
                r["samples"] += 1
                r["failing_samples"] += bool(f)
                r["wrong"] += f
        R["mc"] = mc

    R["area_um2"] = {k: BY_NAME[cmpdut.CELL[k]].build().width / 200 * 4.08 for k in kinds}
    R["sites"] = {k: BY_NAME[cmpdut.CELL[k]].build().width // 92 for k in kinds}
    R["wall_s"] = time.time() - t_start
    (OUT / "margins.json").write_text(json.dumps(R, indent=1, default=str))
    import cmpreport
    cmpreport.write(R, ROOT / "reports" / "cmp_margins.md")
    print(f"wrote {OUT / 'margins.json'} and reports/cmp_margins.md in {R['wall_s'] / 60:.0f} min")
    from ixant.char import marginsum   # datasheet summary (issue 6): reports/cmp_margins.json
    marginsum.write_cmp(R, ROOT / "reports" / "cmp_margins.md", ROOT / "reports" / "cmp_margins.json")


if __name__ == "__main__":
    main()
