"""Dynamic-margin benches and the performance benchmark of the ANT cells, on
the Magic-extracted netlists (parasitic C), kit models, every corner of issue 4.

    .venv/bin/python bench/ant/margins.py [--quick] [--mc N] [-j JOBS] [--set ant|ocell]

Writes build/bench/ant/margins.json and reports/ant_margins.md (--set ocell: the
"o" cells, one bench per output, build/bench/ocell/margins.json and
reports/ocell_margins.md).  Benches (pass
limits in LIMITS, reasons beside them):
  1 race       node a vs the N2/N4 path and N3 (time and voltage margin)
  2 slew       CLK 20-80 % slew sweep; the requirement is the slew of an
               ixant12__buf_2 driving a realistic clock net (measured here)
  3 share      charge sharing: inputs arrive late (internal stack nodes left
               discharged), every ordered pair of vectors; min a over the
               false evaluations against VM
  4 hold       stored 1 / 0 with the clock stopped low at ff and ss 100 C
  5 noise      input pulse amplitude x width map during a false evaluation
  + dip (output dip over an evaluation that keeps a 1), precharge fight at ff
    -40 C, mismatch Monte Carlo (kit tt_mm / ss_mm), and the benchmark (fmax,
    clk->out, energy per evaluation, C_clk, leakage, area).
"""
from __future__ import annotations

import argparse
import dataclasses
import json
import math
import random
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path[:0] = [str(ROOT), str(Path(__file__).parent)]

from ixant import sim  # noqa: E402
from ixant.cells import BY_NAME, SPECS  # noqa: E402
from ixant.char import bench as char_bench  # noqa: E402
from ixant.check import magic  # noqa: E402
from ixant.writers.gds import write_gds  # noqa: E402
import benches as B  # noqa: E402
import tb  # noqa: E402

OUT = ROOT / "build" / "bench" / "ant"
CDL = ROOT / "cdl" / "ant.cdl"
CELLS = list(B.CELLS)
# bench sets: keys (benches.CELLS / OCELLS), CDL, build dir, report
SETS = {"ant": (list(B.CELLS), CDL, "ant", "ant_margins.md"),
        "ocell": (list(B.OCELLS), ROOT / "cdl" / "ocell.cdl", "ocell", "ocell_margins.md")}
ALL = list(B.CORNERS)
HOT = ["ff_100C_1v95", "ss_100C_1v60"]

LIMITS = {
    # 1: a must cross VM before N4+N2 pull the output through VDD/2, and N3 must
    #    not drag a below VM in a false evaluation: both margins > 0 (issue 4).
    "race_ps": 0.0, "race_v": 0.0,
    # 3: a must stay above VM with a margin of 10 % VDD (covers the VM spread of
    #    the mismatch run, +-30 mV at 3 sigma, and supply noise of 5 % VDD).
    "share_frac": 0.10,
    # 4: a held output must last the low half of the slowest clock we support,
    #    10 MHz (50 ns); the report gives the implied minimum frequency.
    "hold_ns": 50.0,
    # 5: noise budget on a held-low input: 0.1 VDD held level (hold limit) plus
    #    0.2 VDD coupled from a neighbour switching rail to rail through a
    #    coupling/total ratio of 0.2 (1 fF to a 5 fF input net), for the width
    #    of a clock edge of the aggressor (up to 100 ps).
    "noise_amp": 0.30, "noise_w_ps": 100.0,
}
AMPS = [0.2, 0.3, 0.4, 0.5, 0.6, 0.8, 1.0]
WIDTHS = [20e-12, 50e-12, 100e-12, 200e-12]
SLEWS = [10e-12, 30e-12, 60e-12, 90e-12, 120e-12, 150e-12, 180e-12]   # 20-80 %
# Clock net of the slew requirement: an ixant12__buf_2 (extracted) driving k CLK
# pins of the set (the largest C_clk of its cells) plus CLK_WIRE_F of wire, k the
# largest fan-out in CLK_FO whose slower buf_2 edge still fits the half period of the
# target clock at every corner (leaf_fanout).  With more pins that edge is no longer a
# clock at 2 GHz, whatever the cell: for the ANT cells (6 fF) 3 pins give 205 ps at
# ss -40 C (a 340 ps ramp for a 333 ps half period), so their leaves hold 2 cells; an
# "o" cell's two blocks load CLK with 12 fF, and 2 of them give 154 ps at tt (a 257 ps
# ramp for 250 ps), so its leaves hold 1 (about the same load as 2 ANT pins).  The CLK
# pin's max_transition in the Liberty tells the CTS so.
CLK_FO = [1, 2, 3, 4, 8]
CLK_WIRE_F = 10e-15
# Held-1 fan-out: k receivers (HELD_LOAD_PIN on the opposite clock) plus FO_WIRE_F on the output,
# every corner at its target clock, every ordered pair of vectors; the held-1 samples judged
# apart.  FO_WIRE_F is the wire of the 2x cells' verified load (5 inputs + 10 fF, issue 16),
# used for every cell so that a 1x and a 2x cell stand side by side.
FO_SWEEP = [2, 3, 4, 5, 6, 8]
FO_WIRE_F = 10e-15
T_SWEEP = [250e-12, 300e-12, 333e-12, 400e-12, 444e-12, 500e-12, 571e-12, 666e-12, 800e-12, 1000e-12]


# --------------------------------------------------------------------------- running
def deck_key(deck: sim.Deck, seed) -> str:
    """Content hash of a deck: its text, corner, seed and every file it includes."""
    import hashlib
    h = hashlib.sha1(f"{deck.section}|{deck.temp}|{seed}|{deck.lib}|{deck.body}".encode())
    for line in deck.body.splitlines():
        if line.lower().startswith(".include"):
            h.update(Path(line.split(None, 1)[1].strip()).read_bytes())
    return h.hexdigest()


class Pool:
    """Runs decks in parallel; a deck whose content hash (text + included netlists)
    was run before is answered from build/bench/ant/cache (so an interrupted run
    resumes where it stopped, and only changed decks run again)."""

    def __init__(self, jobs: int):
        self.jobs = jobs
        self.n = 0

    def run(self, decks: list, label: str, seeds: list | None = None) -> list[dict]:
        t0 = time.time()
        wd = OUT / "runs"
        cache = OUT / "cache"
        cache.mkdir(parents=True, exist_ok=True)
        hits = [0]

        def one(k):
            d = decks[k]
            f = cache / f"{deck_key(d, seeds[k] if seeds else 1)}.json"
            if f.exists():
                hits[0] += 1
                return json.loads(f.read_text())
            r = sim.run(d, wd / d.name, timeout=3600, seed=seeds[k]) if seeds else sim.run(d, wd / d.name)
            f.write_text(json.dumps(r))
            return r
        with ThreadPoolExecutor(self.jobs) as ex:
            res = list(ex.map(one, range(len(decks))))
        print(f"  {label}: {len(decks)} decks ({hits[0]} from the cache) in {time.time() - t0:.0f} s", flush=True)
        return res


def vdd_of(c):
    return B.CORNERS[c][2]


# --------------------------------------------------------------------------- decks
def charge_share_deck(dut, corner, T):
    """Every ordered pair of vectors with the inputs arriving 50 ps before CLK
    rises (internal nodes discharged in the previous evaluation get no time to
    be recharged through the new inputs); min a in every false evaluation."""
    deck, ch = B.functional_deck(dut, corner, T, tag="_share", t_in=T / 2 - 50e-12 - 20e-12)
    vecs = tb.vectors(dut.inputs)
    m = []
    for k, v in enumerate(vecs):
        if not dut.fn(v):
            m.append(f"meas tran amin{k} min v(xdut.{dut.na}) from={k * T + T / 2:.5e} to={(k + 1) * T:.5e}")
    deck.body = deck.body.replace("\nrun\n", "\nrun\n" + "\n".join(m) + "\n")
    return deck, ch


def hold_deck(dut, corner, value: int, t_stop=400e-9):
    """One evaluation of ONE (value 1) or ZERO (value 0), then the clock stays low."""
    sec, temp, vdd = B.CORNERS[corner]
    T = 1e-9
    v = dut.one if value else dut.zero
    lines = [f"VDD vdd 0 {vdd}",
             f"VCLK clk 0 PWL(0 0 {T / 2 - 20e-12:.4e} 0 {T / 2 + 20e-12:.4e} {vdd} {T - 20e-12:.4e} {vdd} {T + 20e-12:.4e} 0)",
             f"VCLKB clkb 0 PWL(0 {vdd} {T / 2 - 20e-12:.4e} {vdd} {T / 2 + 20e-12:.4e} 0 {T - 20e-12:.4e} 0 {T + 20e-12:.4e} {vdd})"]
    for p in dut.inputs:
        lines.append(f"V_{p} in_{p} 0 {v[p] * vdd}")
    nets = {p: f"in_{p}" for p in dut.inputs}
    nets.update(CLK="clk", **{dut.out: "y"})
    lines += [dut.instance(nets), dut.load(), dut.defs]
    if value:
        m = f"meas tran th when v(y)={0.75 * vdd} fall=1 td={T + 50e-12:.4e}"
    else:
        m = f"meas tran th when v(y)={0.1 * vdd} rise=1 td={T + 50e-12:.4e}"
    m2 = f"meas tran yend find v(y) at={t_stop - 1e-12:.4e}"
    body = "\n".join(lines) + f"\n.tran 10p {t_stop:.4e} 0 200p\n.control\nrun\n{m}\n{m2}\n.endc\n"
    return sim.Deck(f"hold{value}_{dut.name}_{corner}", body, sec, temp)


def noise_deck(dut, corner, T, pin: str):
    """Copies of the cell, each evaluating ZERO twice; in the second evaluation
    `pin` (0 in ZERO, and flipping it makes the function true) gets a pulse of
    amplitude a*VDD and flat width w (10 ps edges) starting 30 ps after CLK rises."""
    sec, temp, vdd = B.CORNERS[corner]
    v = dut.zero
    lines = [f"VDD vdd 0 {vdd}", tb.clock("VCLK", "clk", vdd, T, 40e-12), tb.clock("VCLKB", "clkb", vdd, T, 40e-12, True)]
    for p in dut.inputs:
        if p != pin:
            lines.append(f"V_{p} in_{p} 0 {v[p] * vdd}")
    meas = []
    t0 = T + T / 2 + 30e-12
    k = 0
    for a in AMPS:
        for w in WIDTHS:
            lines.append(f"VP{k} pin{k} 0 PWL(0 0 {t0:.4e} 0 {t0 + 10e-12:.4e} {a * vdd:.4f} "
                         f"{t0 + 10e-12 + w:.4e} {a * vdd:.4f} {t0 + 20e-12 + w:.4e} 0)")
            nets = {p: f"in_{p}" for p in dut.inputs}
            nets[pin] = f"pin{k}"
            nets.update(CLK="clk", **{dut.out: f"y{k}"}, **dut.other_nets(f"_{k}"))
            lines.append(tb.inst(f"XN{k}", dut.cell, dut.ports, nets))
            for o in [f"y{k}"] + list(dut.other_nets(f"_{k}").values()):
                lines.append(f"CW{o} {o} 0 {dut.fanout * 1.5e-15 + 1.5e-15 + dut.wire}")   # ~FO input cap + wire
            meas.append(f"meas tran e{k} find v(y{k}) at={2 * T - 22e-12:.4e}")
            meas.append(f"meas tran h{k} find v(y{k}) at={2 * T + T / 2 - 22e-12:.4e}")
            k += 1
    lines.append(dut.defs)
    body = "\n".join(lines) + f"\n.tran 1p {3 * T:.4e} 0 4p\n.control\nrun\n" + "\n".join(meas) + "\n.endc\n"
    return sim.Deck(f"noise_{dut.name}_{corner}", body, sec, temp)


def energy_deck(dut, corner, T, ncyc=40, seed=1):
    """Seeded random input vectors at period T; the DUT's VPWR/VPB on its own
    source: E per cycle = VDD * integral I dt / ncyc; CLK-pin charge on a rising
    edge gives C_clk; static currents in four held states give the leakage."""
    sec, temp, vdd = B.CORNERS[corner]
    rnd = random.Random(seed)
    allv = B.all_vectors(dut.inputs)
    vecs = [rnd.choice(allv) for _ in range(ncyc)]
    body, _ = tb.functional(dut.cell, dut.ports, dut.inputs, dut.fn, vdd, T, out=dut.out,
                            load=dut.load(), extra=dut.defs, vecs=vecs)
    body = body.replace("XDUT", "VDUT vdut 0 " + str(vdd) + "\nXDUT", 1)
    # DUT supply on vdut: replace the DUT instance's VPWR/VPB nets
    inst_line = next(l for l in body.splitlines() if l.startswith("XDUT"))
    toks = inst_line.split()
    new = [toks[0]] + [("vdut" if p in ("VPWR", "VPB") else t) for p, t in zip(dut.ports, toks[1:-1])] + [toks[-1]]
    body = body.replace(inst_line, " ".join(new))
    t0, t1 = 2 * T, (ncyc + 0) * T
    m = [f"meas tran qdut integ i(VDUT) from={t0:.5e} to={t1:.5e}",
         f"meas tran qclk integ i(VCLK) from={3 * T + T / 2 - 40e-12:.5e} to={3 * T + T / 2 + 60e-12:.5e}"]
    body = body.replace("\nrun\n", "\nrun\n" + "\n".join(m) + "\n")
    return sim.Deck(f"energy_{dut.name}_{corner}", body, sec, temp), (t1 - t0) / T


def leak_deck(dut, corner):
    """Static supply current of the DUT in four states, one DUT copy (own VPWR
    source) per state: e1/e0 CLK=1 evaluating 1 / 0, h1/h0 CLK=0 holding 1 / 0.
    With the clock high every node is driven or held by leakage balance, a DC
    state, but the clock edge couples node a ~0.2 V above VDD when the N-block
    is off and that charge drains back into VPWR for microseconds (a window a
    few ns after the edge read *negative* leakage), so e1/e0 are read at
    LEAK_DC (gear, steps growing to LEAK_DC/50), the output checked there.  With
    the clock low the output floats: h1/h0 are averaged over LEAK_HOLD_WIN
    after the clock falls, well inside the measured hold (bench 4)."""
    sec, temp, vdd = B.CORNERS[corner]
    e = 20e-12
    # gmin/abstol as in the characterizer's leakage (ixant/char/bench.py static_deck): with
    # the defaults (1e-12) the 1 ms gear run lands on a wrong DC point (antand2 e0 at
    # ff -40 C: 1.1 uA, output at 3.6 mV; with 1e-15: 8.7 pA, the Liberty's value)
    lines = [f".option gmin=1e-15 abstol={LEAK_ABSTOL}", f"VDD vdd 0 {vdd}", "VCLKB clkb 0 0", dut.defs]
    m = []
    for st, vec, hold in (("e1", dut.one, False), ("e0", dut.zero, False), ("h1", dut.one, True), ("h0", dut.zero, True)):
        ck = f"0 0 0.2e-9 0 {0.2e-9 + e:.4e} {vdd}" + (f" 4e-9 {vdd} {4e-9 + e:.4e} 0" if hold else "")
        lines += [f"VDUT_{st} vdut_{st} 0 {vdd}", f"VCLK_{st} clk_{st} 0 PWL({ck})"]
        nets = {p: ("vdd" if vec[p] else "0") for p in dut.inputs}
        nets.update(CLK=f"clk_{st}", VPWR=f"vdut_{st}", VPB=f"vdut_{st}", **{dut.out: f"y_{st}"},
                    **{o: f"{o}_{st}" for o in dut.others})
        lines += [tb.inst(f"XDUT_{st}", dut.cell, dut.ports, nets), f"CW_{st} y_{st} 0 {dut.wire}"]
        lines += [f"CW{o}_{st} {o}_{st} 0 {dut.wire}" for o in dut.others]
        if hold:
            m.append(f"meas tran i_{st} avg i(VDUT_{st}) from={LEAK_HOLD_WIN[0]:.4e} to={LEAK_HOLD_WIN[1]:.4e}")
        else:
            m.append(f"meas tran i_{st} find i(VDUT_{st}) at={LEAK_DC:.4e}")
            m.append(f"meas tran y_{st} find v(y_{st}) at={LEAK_DC:.4e}")
    hm = [x for x in m if "avg" in x]
    dm = [x for x in m if "avg" not in x]
    body = ("\n".join(lines) + f"\n.control\ntran 100p {LEAK_HOLD_WIN[1] + 1e-9:.4e}\n" + "\n".join(hm) +
            f"\noption method=gear\ntran 1e-9 {LEAK_DC:.4e} 0 {LEAK_DC / 50:.4e}\n" + "\n".join(dm) + "\n.endc\n")
    return sim.Deck(f"leak_{dut.name}_{corner}", body, sec, temp)


# the characterizer's leakage settings, one place (ixant/char/bench.py static_deck)
LEAK_ABSTOL = char_bench.LEAK_ABSTOL
LEAK_DC = char_bench.SEQ_STOP     # s, the evaluating states read at DC (see leak_deck)
LEAK_HOLD_WIN = (44e-9, 54e-9)   # s, held states: 40-50 ns after the clock fell at 4 ns


def leaf_fanout(clknet: dict, fits) -> int:
    """The largest fan-out whose slower buf_2 edge fits the half period at every corner
    (clknet: {corner: {str(k): {rise_ps, fall_ps}}})."""
    ok = [k for k in CLK_FO if all(fits(c, max(row[str(k)].values()) * 1e-12) for c, row in clknet.items())]
    if not ok:
        raise RuntimeError("a buf_2 cannot drive even one CLK pin with an edge that fits the half period")
    return max(ok)


def clock_net_deck(corner, gds, c_clk, nload, wire_f=CLK_WIRE_F):
    """ixant12__buf_2 (extracted) driving nload ANT CLK pins (C_clk each) and
    wire_f of wire, its input a 50 ps 20-80 % edge: output 20-80 % slews."""
    sec, temp, vdd = B.CORNERS[corner]
    net = magic.extract(gds, "ixant12__buf_2", OUT / "pex" / "ixant12__buf_2", parasitics=True)
    ports = magic.subckt_ports(net, "ixant12__buf_2")
    r = 50e-12 / 0.6
    lines = [f"VDD vdd 0 {vdd}", f"VIN in 0 PULSE(0 {vdd} 0.2n {r:.4e} {r:.4e} 1n 2n)",
             tb.inst("XB", "ixant12__buf_2", ports, {"A": "in", "X": "ck"}),
             f"CL ck 0 {nload * c_clk + wire_f:.4e}", f".include {net}"]
    m = [f"meas tran sr trig v(ck) val={0.2 * vdd} rise=1 targ v(ck) val={0.8 * vdd} rise=1",
         f"meas tran sf trig v(ck) val={0.8 * vdd} fall=1 targ v(ck) val={0.2 * vdd} fall=1"]
    body = "\n".join(lines) + "\n.tran 1p 2.4n\n.control\nrun\n" + "\n".join(m) + "\n.endc\n"
    return sim.Deck(f"clknet_{corner}_fo{nload}_w{wire_f * 1e15:.0f}", body, sec, temp)


MC_COPIES = 25      # mismatch samples per ngspice run (each DUT instance draws its own mismatch)


def noise_pin(dut):
    """An input that is 0 in ZERO and makes the function true when it flips."""
    for p in dut.inputs:
        if dut.zero[p] == 0:
            v = dict(dut.zero)
            v[p] = 1
            if dut.fn(v):
                return p
    raise ValueError(dut.cell)


MC_SEQ = "ONE ONE ZERO ZERO ONE ZERO"     # the race bench's directed sequence


def mc_packed_deck(dut, corner, T, vm, copies: int, tag: str = ""):
    """`copies` instances of the cell in one deck, each with its own FO load on
    every output, sharing the clock and input sources: with the kit's *_mm
    sections every instance draws its own mismatch, so each copy is one sample.
    The benched output carries its FO load of extracted receivers, the other
    outputs a capacitor of that load.
    Vectors: the race bench's directed sequence (slowest ONE, worst charge-sharing
    ZERO, every ordered pair of the two); per copy the evaluated / held / received
    values (tb.LEVELS) and the race timings ta1 (a crosses VM, ONE after ONE) and
    tpd2 (output falls through VDD/2 on N4+N2, ZERO after ONE)."""
    sec, temp, vdd = B.CORNERS[corner]
    vecs = [dut.one, dut.one, dut.zero, dut.zero, dut.one, dut.zero]
    lines = [f"VDD vdd 0 {vdd}", tb.clock("VCLK", "clk", vdd, T, 40e-12), tb.clock("VCLKB", "clkb", vdd, T, 40e-12, True)]
    for p in dut.inputs:
        lines.append(f"V_{p} in_{p} 0 {tb.pwl([v[p] for v in vecs], vdd, T, 60e-12, 40e-12)}")
    meas, checks = [], []
    h = vdd / 2
    t = lambda k: k * T + T / 2
    for c in range(copies):
        nets = {p: f"in_{p}" for p in dut.inputs}
        nets.update(CLK="clk", **{dut.out: f"y{c}"}, **dut.other_nets(f"_{c}"))
        lines.append(tb.inst(f"XD{c}", dut.cell, dut.ports, nets))
        lines += dut._fo(f"y{c}", f"c{c}")
        for o in dut.others:        # the other block's output: its FO load as a capacitor (~1.5 fF per input)
            lines.append(f"CO{o}_{c} {o}_{c} 0 {dut.fanout * 1.5e-15 + dut.wire}")
        recv = [f"lc{c}o{i}_{dut.load_out}" for i in range(dut.fanout)] if dut.load_cell else []
        for k, v in enumerate(vecs):
            e = dut.fn(v)
            meas.append(f"meas tran c{c}e{k} find v(y{c}) at={(k + 1) * T - tb.EVAL_LEAD:.5e}")
            checks.append((c, f"c{c}e{k}", e, "eval"))
            if k < len(vecs) - 1:
                th = (k + 1) * T + T / 2 - 20e-12 - 2e-12
                meas.append(f"meas tran c{c}h{k} find v(y{c}) at={th:.5e}")
                checks.append((c, f"c{c}h{k}", e, "hold"))
                for i, r in enumerate(recv):
                    meas.append(f"meas tran c{c}r{i}_{k} find v({r}) at={th:.5e}")
                    checks.append((c, f"c{c}r{i}_{k}", e, "recv"))
        meas += [f"meas tran c{c}ta1 trig v(clk) val={h} rise=1 td={t(1) - T / 4} targ v(xd{c}.{dut.na}) val={vm} "
                 f"fall=1 td={t(1) - T / 4}",
                 f"meas tran c{c}tpd2 trig v(clk) val={h} rise=1 td={t(2) - T / 4} targ v(y{c}) val={h} fall=1 "
                 f"td={t(2) - T / 4}"]
    lines.append(dut.defs)
    tstop = len(vecs) * T + T / 2
    body = "\n".join(lines) + f"\n.tran 1p {tstop:.4e} 0 4p\n.control\nrun\n" + "\n".join(meas) + "\n.endc\n"
    return sim.Deck(f"mc_{dut.name}_{corner}{tag}", body, sec, temp), checks


def run_mc(pool, duts: dict, samples: int, thr: dict | None = None, copies: int = 10) -> dict:
    """Mismatch Monte Carlo at the target clock, kit sections tt_mm (25 C 1.8 V) and
    ss_mm (100 C 1.6 V): `copies` samples per run (mc_packed_deck, seeds 2000..),
    each DUT instance with its own mismatch draw, the directed race sequence (the
    worst vectors: a 1 kept over an evaluation, a 0 after a 1 with the precharge
    fight before it, a 1 after a 0), with the race margin tpd2 - ta1 of every
    sample (VM from `thr`).  (The single-DUT full functional run per sample is kept
    for a cell whose bench cannot be packed.)"""
    mcc = {"tt_025C_1v80": ("tt_mm", 25.0, 1.80), "ss_100C_1v60": ("ss_mm", 100.0, 1.60)}
    mj, decks, seeds = [], [], []
    for n in duts:
        packed = True        # every cell: the packed directed sequence (a full functional run per
                             # sample cost 200 runs per cell and corner)
        for c, (sec, temp, vdd) in mcc.items():
            if packed:
                vm = thr[n][c]["vm"]
                for k in range(-(-samples // copies)):
                    nc = min(copies, samples - k * copies)
                    d, ch = mc_packed_deck(duts[n], c, B.TARGET_T[c], vm, nc, tag=f"_mc{k}")
                    d.section = sec
                    mj.append((n, c, ch, nc))
                    decks.append(d)
                    seeds.append(2000 + k)
            else:
                for k in range(samples):
                    d, ch = B.functional_deck(duts[n], c, B.TARGET_T[c], tag=f"_mc{k}")
                    d.section = sec
                    mj.append((n, c, ch, 0))
                    decks.append(d)
                    seeds.append(1000 + k)
    res = pool.run(decks, "mismatch Monte Carlo", seeds)
    mc = {}
    for (n, c, ch, nc), m in zip(mj, res):
        r = mc.setdefault(n, {}).setdefault(c, {"samples": 0, "failing_samples": 0})
        if not nc:
            r["samples"] += 1
            r["failing_samples"] += bool(tb.judge(m, ch, vdd_of(c)))
            continue
        r["kind"] = "directed race sequence, " + str(copies) + " samples per run"
        for i in range(nc):
            mine = [(name, e, kind) for cc, name, e, kind in ch if cc == i]
            r["samples"] += 1
            r["failing_samples"] += bool(tb.judge(m, mine, vdd_of(c)))
            ta, tp = m.get(f"c{i}ta1"), m.get(f"c{i}tpd2")
            if ta is not None and tp is not None and ta == ta and tp == tp:
                r.setdefault("race_ps", []).append(round((tp - ta) * 1e12, 2))
    for n in mc:
        for c, r in mc[n].items():
            xs = r.pop("race_ps", None)
            if xs:
                mu = sum(xs) / len(xs)
                sd = (sum((x - mu) ** 2 for x in xs) / max(1, len(xs) - 1)) ** 0.5
                r["race"] = {"n": len(xs), "mean_ps": round(mu, 2), "sigma_ps": round(sd, 2), "min_ps": min(xs),
                             "negative": sum(1 for x in xs if x <= 0)}
    return mc


def leakage(pool, duts, ej, energy) -> None:
    """leak_deck for every (cell, corner) in ej into energy[cell][corner]["leak_na"];
    an evaluating state whose output is not at its logic value at DC is an error."""
    res = pool.run([leak_deck(duts[n], c) for n, c in ej], "leakage")
    for (n, c), m in zip(ej, res):
        vdd = vdd_of(c)
        for st, want in (("y_e1", 1), ("y_e0", 0)):
            if (m[st] > vdd / 2) != bool(want):
                raise RuntimeError(f"leak_{n}_{c}: {st} = {m[st]:.3f} V at DC, not {want}")
        energy[n][c]["leak_na"] = {k[2:]: -m[k] * 1e9 for k in ("i_e1", "i_h1", "i_e0", "i_h0")}


# --------------------------------------------------------------------------- main
def main():
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("-j", type=int, default=8)
    ap.add_argument("--mc", type=int, default=200, help="mismatch samples per cell and corner (0: skip)")
    ap.add_argument("--quick", action="store_true", help="tt and ss 100 C only, no sweeps, no MC")
    ap.add_argument("--set", choices=list(SETS), default="ant", help="bench set (cells and report)")
    ap.add_argument("--only", default="", help="comma-separated substrings: bench only matching keys")
    ap.add_argument("--mc-only", action="store_true",
                    help="run only the Monte Carlo and add it to the set's existing margins.json / report")
    ap.add_argument("--leak-only", action="store_true",
                    help="re-measure only the leakage into the set's existing margins.json / report")
    a = ap.parse_args()
    global OUT, CDL, CELLS
    CELLS, CDL, sub, report_name = SETS[a.set]
    if a.only:
        CELLS = [k for k in CELLS if any(o in k for o in a.only.split(","))]
    OUT = ROOT / "build" / "bench" / sub
    pool = Pool(a.j)
    corners = ["tt_025C_1v80", "ss_100C_1v60"] if a.quick else ALL
    OUT.mkdir(parents=True, exist_ok=True)
    t_start = time.time()
    gds = OUT / "lib.gds"
    write_gds([s.build() for s in SPECS], gds)
    with ThreadPoolExecutor(4) as ex:
        duts = dict(ex.map(lambda c: (c, B.extracted_dut(c, gds, OUT / "pex" / c.replace("/", "_"), CDL)), CELLS))
    if a.leak_only:
        R = json.loads((OUT / "margins.json").read_text())
        leakage(pool, duts, [(n, c) for n in R["cells"] if n in duts for c in R["corners"]], R["energy"])
        (OUT / "margins.json").write_text(json.dumps(R, indent=1, default=str))
        import report
        report.write(R, ROOT / "reports" / report_name)
        print(f"replaced the leakage in {OUT / 'margins.json'} and reports/{report_name}")
        return
    if a.mc_only:
        R = json.loads((OUT / "margins.json").read_text())
        R["mc"] = run_mc(pool, {n: duts[n] for n in R["cells"] if n in duts}, a.mc, R["thr"])
        R["wall_s"] += time.time() - t_start
        (OUT / "margins.json").write_text(json.dumps(R, indent=1, default=str))
        import report
        report.write(R, ROOT / "reports" / report_name)
        print(f"added the Monte Carlo to {OUT / 'margins.json'} and reports/{report_name}")
        return
    R: dict = {"corners": corners, "cells": CELLS, "limits": LIMITS, "target_T": B.TARGET_T, "set": a.set,
               "fanout": {n: duts[n].fanout for n in CELLS}, "wire_ff": {n: duts[n].wire * 1e15 for n in CELLS}}

    # thresholds (DC, from each cell's output-stage devices: maj3's N2/N4 differ)
    jobs = [(n, c) for n in CELLS for c in corners]
    res = pool.run([B.thresholds_deck(duts[n], c) for n, c in jobs], "DC thresholds")
    thr: dict = {}
    for (n, c), m in zip(jobs, res):
        thr.setdefault(n, {})[c] = m
    R["thr"] = thr

    # 1 race (+ dip, precharge fight, clk->out)
    res = pool.run([B.race_deck(duts[n], c, B.TARGET_T[c], thr[n][c]["vm"])[0] for n, c in jobs], "race")
    race = {}
    for (n, c), m in zip(jobs, res):
        d, ch = B.race_deck(duts[n], c, B.TARGET_T[c], thr[n][c]["vm"])
        race.setdefault(n, {})[c] = dict(m, fail=len(tb.judge(m, ch, vdd_of(c))))
    R["race"] = race

    # 3 charge sharing
    decks = [charge_share_deck(duts[n], c, B.TARGET_T[c]) for n, c in jobs]
    res = pool.run([d for d, _ in decks], "charge sharing")
    share = {}
    for (n, c), (d, ch), m in zip(jobs, decks, res):
        amins = [v for k, v in m.items() if k.startswith("amin")]
        share.setdefault(n, {})[c] = {"amin": min(amins), "vm": thr[n][c]["vm"], "fail": len(tb.judge(m, ch, vdd_of(c)))}
    R["share"] = share

    # 4 hold at the hot corners (+ tt for reference)
    hc = [c for c in ALL if c in HOT or c == "tt_025C_1v80"] if not a.quick else ["tt_025C_1v80", "ss_100C_1v60"]
    hj = [(n, c, v) for n in CELLS for c in hc for v in (1, 0)]
    res = pool.run([hold_deck(duts[n], c, v) for n, c, v in hj], "hold")
    hold = {}
    for (n, c, v), m in zip(hj, res):
        th = m.get("th")
        hold.setdefault(n, {}).setdefault(c, {})[str(v)] = (th - 1e-9) if th == th and th is not None else None
    R["hold"] = hold

    # 5 noise map
    res = pool.run([noise_deck(duts[n], c, B.TARGET_T[c], noise_pin(duts[n])) for n, c in jobs], "noise map")
    noise = {}
    for (n, c), m in zip(jobs, res):
        vdd = vdd_of(c)
        grid = {}
        k = 0
        for amp in AMPS:
            for w in WIDTHS:
                ok = m.get(f"e{k}", 9) < 0.1 * vdd and m.get(f"h{k}", 9) < 0.1 * vdd
                grid[f"{amp}/{w * 1e12:.0f}"] = ok
                k += 1
        noise.setdefault(n, {})[c] = {"pin": noise_pin(duts[n]), "grid": grid}
    R["noise"] = noise

    # energy, C_clk, leakage (tt 1.8 V; also the other corners for reference)
    ej = [(n, c) for n in CELLS for c in corners]
    edecks = [energy_deck(duts[n], c, B.TARGET_T[c]) for n, c in ej]
    res = pool.run([d for d, _ in edecks], "energy")
    energy = {}
    for (n, c), (d, ncy), m in zip(ej, edecks, res):
        vdd = vdd_of(c)
        energy.setdefault(n, {})[c] = {"e_cycle_fj": -m["qdut"] * vdd / ncy * 1e15,
                                       "c_clk_ff": abs(m["qclk"]) / vdd * 1e15}
    leakage(pool, duts, ej, energy)
    R["energy"] = energy

    # 2 clock slew: buf_2 edges per fan-out (the requirement is the leaf_fanout leaf),
    # then the functional run at every slew that fits the half period plus the
    # required slew itself
    cclk = max(energy[n]["tt_025C_1v80"]["c_clk_ff"] for n in CELLS) * 1e-15 if "tt_025C_1v80" in corners else 6e-15
    nj = [(c, fo) for c in corners for fo in CLK_FO]
    res = pool.run([clock_net_deck(c, gds, cclk, fo) for c, fo in nj], "clock net (buf_2)")
    R["clknet"] = {}
    for (c, fo), m in zip(nj, res):
        R["clknet"].setdefault(c, {})[str(fo)] = {"rise_ps": m["sr"] * 1e12, "fall_ps": m["sf"] * 1e12}
    def fits(c, s):
        return s / 0.6 < B.TARGET_T[c] / 2 - 20e-12
    req_fo = leaf_fanout(R["clknet"], fits)
    R["clknet_meta"] = {"c_clk_ff": cclk * 1e15, "wire_ff": CLK_WIRE_F * 1e15, "req_fo": req_fo}
    if not a.quick:
        req = {c: round(max(R["clknet"][c][str(req_fo)].values()) * 1e-12, 13) for c in corners}
        sj = [(n, c, s) for n in CELLS for c in corners for s in sorted(set(SLEWS) | {req[c]}) if fits(c, s)]
        res = pool.run([B.functional_deck(duts[n], c, B.TARGET_T[c], slew=s / 0.6, tag=f"_slew{s * 1e12:.0f}")[0]
                        for n, c, s in sj], "clock slew sweep")
        slew = {}
        for (n, c, s), m in zip(sj, res):
            ch = B.functional_deck(duts[n], c, B.TARGET_T[c], slew=s / 0.6)[1]
            slew.setdefault(n, {}).setdefault(c, {})[f"{s * 1e12:.0f}"] = len(tb.judge(m, ch, vdd_of(c)))
        R["slew"] = slew
        R["slew_req_ps"] = {c: req[c] * 1e12 for c in corners}
        R["slew_fits_ps"] = {c: 0.6 * (B.TARGET_T[c] / 2 - 20e-12) * 1e12 for c in corners}

        # fmax sweep (post-extraction, FO2 + wire)
        fj = [(n, c, T) for n in CELLS for c in ["tt_025C_1v80", "ss_100C_1v60", "ff_n40C_1v95"] for T in T_SWEEP]
        res = pool.run([B.functional_deck(duts[n], c, T, tag=f"_T{T * 1e12:.0f}")[0] for n, c, T in fj], "fmax sweep")
        fmax = {}
        for (n, c, T), m in zip(fj, res):
            ch = B.functional_deck(duts[n], c, T)[1]
            fmax.setdefault(n, {}).setdefault(c, {})[f"{T * 1e12:.0f}"] = len(tb.judge(m, ch, vdd_of(c)))
        R["fmax"] = fmax

        # held-1 fan-out sweep
        oj = [(n, c, k) for n in CELLS for c in corners for k in FO_SWEEP]
        fdecks = [B.functional_deck(dataclasses.replace(duts[n], fanout=k, wire=FO_WIRE_F), c, B.TARGET_T[c],
                                    tag=f"_fo{k}") for n, c, k in oj]
        res = pool.run([d for d, _ in fdecks], "held-1 fan-out")
        fo = {}
        for (n, c, k), (d, ch), m in zip(oj, fdecks, res):
            bad = tb.judge(m, ch, vdd_of(c))
            fo.setdefault(n, {}).setdefault(c, {})[str(k)] = {
                "held1": sum(1 for b in bad if b[2] == "hold" and b[1] == 1), "all": len(bad)}
        R["fanout_sweep"] = {"wire_ff": FO_WIRE_F * 1e15, "k": FO_SWEEP, "fail": fo}

    # mismatch Monte Carlo at the target clock (MC_COPIES samples per run, a seed per run)
    if a.mc and not a.quick:
        R["mc"] = run_mc(pool, duts, a.mc, thr, copies=MC_COPIES)
        R["mc_copies"] = MC_COPIES

    R["area"] = {n: BY_NAME[duts[n].cell].build().width / 200 * 4.08 for n in CELLS}
    R["wall_s"] = time.time() - t_start
    (OUT / "margins.json").write_text(json.dumps(R, indent=1, default=str))
    import report
    report.write(R, ROOT / "reports" / report_name)
    print(f"wrote {OUT / 'margins.json'} and reports/{report_name} in {R['wall_s']:.0f} s")
    # datasheet summary (issue 6): reports/ant_margins.json, reports/ocell_margins.json
    from ixant.char import marginsum
    (marginsum.write_ant if a.set == "ant" else marginsum.write_ocell)(
        R, ROOT / "reports" / report_name, ROOT / "reports" / f"{a.set}_margins.json")


if __name__ == "__main__":
    main()
