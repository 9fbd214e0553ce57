"""The characterization flow, per corner:
  1. probe (2 decks: every arc of every cell at the first slew of each slew group,
     at 0.5 fF and 50 fF) -> load index (max_capacitance) and time-step sizing;
     static deck (pin capacitance, leakage) in parallel with it;
  2. tables: one deck per (load column, slew group) holding every arc of every
     cell of a family (points that share a time scale share a deck: 14 decks per
     corner for all static cells together, 14 for each clocked cell, whose
     precharge/evaluate windows differ widely); a deck whose output did not settle
     in its window runs again with a longer one (WINDOW_GROWTH, MAX_RETRIES);
  3. clocked cells only: setup/hold by bisection, decks of CON_MAX_POINTS
     points of one cell per (setup|hold, clock-slew index), in the tables' pool.
Finished decks are cached by content under <build>/cache, so an interrupted run
resumes.  Corner by corner, the decks of a stage go into one pool of `jobs` workers (one
single-threaded ngspice per core), longest first.

Index choice (per corner, as the kit does):
  * input transition: 7 points geometric from 0.01 ns to SMAX[corner]
    (1.5 ns at tt/ff, 5 ns at ss: the kit's own ranges and its max_transition);
  * output load: 7 points geometric from 0.5 fF to the cell's max_capacitance,
    the load at which the cell's slowest output edge reaches SMAX (from the
    probe: transition is linear in load at large loads), rounded to 3 digits.
    So every cell's table spans the loads it can drive within max_transition,
    whatever its drive strength -- the kit's rule (its inv_1 tt table ends at
    0.181 pF where rise_transition is 1.47-1.50 ns).
"""
from __future__ import annotations

import math
import os
import re
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from .. import sim
from ..check import magic
from . import bench
from .arcs import Arc, CharCell, arcs, cell_sensitizations

SMIN = 0.01                      # ns, smallest input transition
SMAX = {"tt_025C_1v80": 1.5, "ss_100C_1v60": 5.0, "ff_n40C_1v95": 1.5}
LMIN = 0.0005                    # pF, smallest load
N_INDEX = 7
PROBE_LOADS = (LMIN, 0.05)       # pF
# Time step cap = (fastest expected output transition in the deck) / TMAX_DIV.
# Measured on the kit inv_1 (tt, 49 points) against a 0.1 ps / reltol 1e-5 run:
# T/10 gives <= 1.3 % error on 20-80 % transitions, T/20 <= 0.2 %.  15 keeps
# every table entry within ~0.5 % of the converged value.
TMAX_DIV = 15.0
DELAY_KINDS = ("combinational", "rising_edge")     # arcs with NLDM delay tables
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power")


def tables_of(cell: CharCell, a: Arc) -> tuple[str, ...]:
    """Delay/power tables of an arc: both edges, except a precharged cell's
    transparent arc, which has its evaluation edge only."""
    if cell.is_dynamic and a.kind == "combinational":
        d = cell.eval_edge
        return (f"cell_{d}", f"{d}_transition", f"{d}_power")
    return TABLES


def geometric(lo: float, hi: float, n: int = N_INDEX) -> list[float]:
    return [float(f"{lo * (hi / lo) ** (k / (n - 1)):.7g}") for k in range(n)]


def round3(x: float) -> float:
    return float(f"{x:.3g}")


@dataclass
class ArcResult:
    arc: Arc
    slews: list[float]
    loads: list[float]
    tables: dict[str, list[list[float]]]      # name -> [slew][load]


@dataclass
class CellResult:
    cell: CharCell
    corner: str
    caps: dict[str, tuple[float, float]] = field(default_factory=dict)   # pin -> (rise, fall) pF
    leakage: list[tuple[dict, float]] = field(default_factory=list)      # (state, nW)
    arcs: list[ArcResult] = field(default_factory=list)
    max_cap: dict[str, float] = field(default_factory=dict)              # output -> pF
    max_tran: float = 1.5                                                # ns


@dataclass
class Job:
    """A deck and what to do with its result."""
    deck: sim.Deck
    done: callable
    retry: callable = None      # -> a Job with a longer window, when done() finds an unsettled output


class Runner:
    """Runs decks in a pool, counts ngspice runs, prints progress."""

    def __init__(self, workdir: Path, jobs: int):
        self.workdir = Path(workdir)
        self.jobs = max(1, jobs)
        self.runs = 0
        self.seconds = 0.0
        self.cached = 0            # decks answered from the cache
        self.core_s = 0.0          # ngspice seconds of every deck (a cached one: its recorded first run)
        self.core_unknown = 0      # cached decks from before that record
        self.lock = threading.Lock()
        self.slots = threading.Semaphore(self.jobs)   # ngspice processes at once, over concurrent run() calls

    def __getstate__(self):           # picklable (kit validation saves its results): no locks
        return {k: v for k, v in self.__dict__.items() if k not in ("lock", "slots")}

    def __setstate__(self, state):
        self.__dict__.update(state)
        self.lock = threading.Lock()
        self.slots = threading.Semaphore(self.jobs)

    def run(self, jobs: list[Job], label: str) -> None:
        n = len(jobs)
        t0 = time.time()
        count = [0]

        def one(j: Job):
            t = time.time()
            # one ngspice process per core: keep each single-threaded (OpenMP builds
            # otherwise start a thread per core in every process)
            st: dict = {}
            with self.slots:
                r = sim.run_cached(j.deck, self.workdir / j.deck.name, self.workdir.parent / "cache",
                                   timeout=DECK_TIMEOUT, env={"OMP_NUM_THREADS": "1"}, stats=st)
            with self.lock:
                self.cached += st["cached"]
                if st["seconds"] is None:
                    self.core_unknown += 1
                else:
                    self.core_s += st["seconds"]
            count[0] += 1
            print(f"  [{label} {count[0]}/{n}] {j.deck.name} {time.time() - t:.1f} s", flush=True)
            return r
        # longest first (their cost: cell instances x time steps), so the pool does
        # not end on a few long decks with the other workers idle
        order = sorted(range(n), key=lambda i: -deck_cost(jobs[i].deck))
        with ThreadPoolExecutor(self.jobs) as ex:
            done = dict(zip(order, ex.map(one, [jobs[i] for i in order])))
        results = [done[i] for i in range(n)]
        again = []
        for j, r in zip(jobs, results):
            try:
                j.done(r)
            except bench.NotSettled as e:
                nxt = j.retry() if j.retry else None
                if nxt is None:
                    raise
                print(f"  {e}: again as {nxt.deck.name}", flush=True)
                again.append(nxt)
        with self.lock:
            self.runs += n
            self.seconds += time.time() - t0
        if again:
            self.run(again, f"{label} (longer windows)")


def deck_cost(deck: sim.Deck) -> float:
    """Simulation work of a deck, for ordering: cell instances x time steps of
    every transient it runs."""
    inst = sum(1 for line in deck.body.splitlines() if line[:1] in "Xx")
    steps = 0.0
    for line in re.findall(r"^\.?tran\s+(.*)$", deck.body, re.M):
        v = [_spice_number(x) for x in line.split()[:4]]
        steps += v[1] / (v[3] if len(v) > 3 else v[0])         # tstop / (tmax or tstep)
    return inst * steps


def _spice_number(s: str) -> float:
    """A SPICE number with its scale suffix (100p, 1e-9, 2n, 1meg)."""
    m = re.match(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|[fpnumkg])?", s.lower())
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
    return float(m.group(1)) * scale.get(m.group(2), 1.0)


def extract_all(items: list[tuple[CharCell, Path]], workdir: Path, jobs: int) -> dict[str, bench.Netlist]:
    """Magic extraction with parasitic C of every cell (name, GDS)."""
    def one(it):
        cell, gds = it
        p = magic.extract(gds, cell.name, Path(workdir) / cell.name, parasitics=True)
        return cell.name, bench.Netlist(p, cell.name, magic.subckt_ports(p, cell.name))
    with ThreadPoolExecutor(max(1, jobs)) as ex:
        return dict(ex.map(one, items))


# a deck whose output did not settle inside its window (bench.NotSettled) runs again
# with the settle time WINDOW_GROWTH times longer, at most MAX_RETRIES times: the
# windows come from the probed output transitions (and, for precharged cells, the
# probed delays), and a keeper's fight or a weak-low detector can leave a slow tail
WINDOW_GROWTH = 2
MAX_RETRIES = 3
DECK_TIMEOUT = 4 * 3600   # s, one ngspice deck (a loaded machine runs the long ones for over an hour)
SLOW_FROM = 4        # slew indices >= this go to the "slow" decks (long windows, coarser steps)


@dataclass
class Fit:
    """Output transition (ns) from the probe, per arc/edge, at the first slew of
    each slew group and the two probe loads; piecewise linear in load."""
    points: dict = field(default_factory=dict)   # (arckey/edge, group) -> ((C0,T0),(C1,T1))
    delays: dict = field(default_factory=dict)   # the same keys -> ((C0,D0),(C1,D1)), cell delay (ns)

    def delay(self, c: float, group: int | None = None) -> float:
        """Longest cell delay at load c (ns), any arc and edge, in slew group `group`
        (None: any)."""
        out = 0.0
        for (_, grp), ((c0, d0), (c1, d1)) in self.delays.items():
            if group is None or grp == group:
                out = max(out, d0 if c <= c0 else d0 + (d1 - d0) * (c - c0) / (c1 - c0))
        return out

    def at(self, key, c: float) -> float:
        (c0, t0), (c1, t1) = self.points[key]
        if c <= c0:
            return t0
        return t0 + (t1 - t0) * (c - c0) / (c1 - c0)

    def fastest(self, group: int, c: float) -> float:
        return min(self.at(k, c) for k in self.points if k[1] == group)

    def slowest(self, group: int, c: float) -> float:
        return max(self.at(k, c) for k in self.points if k[1] == group)

    def load_for(self, t: float) -> float:
        """Load at which the slowest edge (fastest input slew) reaches transition t."""
        best = math.inf
        for (key, grp), ((c0, t0), (c1, t1)) in self.points.items():
            if grp == 0:
                best = min(best, c0 + (t - t0) * (c1 - c0) / (t1 - t0))
        return best


def slew_groups(slews: list[float]) -> list[list[int]]:
    return [list(range(0, SLOW_FROM)), list(range(SLOW_FROM, len(slews)))]


def probe_jobs(cells: list[tuple[CharCell, bench.Netlist]], corner: str, slews: dict, fits: dict,
               tag: str = "") -> list[Job]:
    """Two decks per corner, all cells: every arc at the first slew of each slew
    group, at the small probe load (fine step, short window) and at the large one
    (coarser step, long window).  `slews` gives each cell's slew index."""
    jobs = []
    # probe time steps: static cells reach ~8 ps transitions at 0.5 fF (kit inv_1), so
    # 0.5 ps; a clocked cell's output carries its own output stage and the N4/P2
    # drains (ANT cells: 29-32 ps at 0.5 fF, tt), so 2 ps (T/15, TMAX_DIV)
    steps = (0.002, 0.004) if any(c.clock for c, _ in cells) else (0.0005, 0.002)
    for li, (load, tmax, settle) in enumerate(((PROBE_LOADS[0], steps[0], None), (PROBE_LOADS[1], steps[1], SMAX[corner] / 2))):
        groups = []
        for c, n in cells:
            s = slews[c.name]
            for a in arcs(c):
                if a.kind in DELAY_KINDS:
                    groups.append(bench.Group(c, n, a, [(s[0], load), (s[SLOW_FROM], load)]))
        if not groups:
            return []
        st = settle if settle is not None else max(0.05, 0.3 * max(p[0] for g in groups for p in g.points))
        if any(c.is_dynamic for c, _ in cells):
            # a precharged cell's delay is not bounded by its output transition (a
            # comparator's weak-low detector: ~1.2 ns at tt for a ~0.1 ns edge), so the
            # small-load probe gets the large-load probe's window too
            st = max(st, SMAX[corner] / 2)
        jobs.append(_probe_job(f"{tag}probe{li}_{corner}", groups, corner, st, tmax, li, fits, 0))
    return jobs


def _probe_job(name: str, groups: list, corner: str, st: float, tmax: float, li: int, fits: dict, tries: int) -> Job:
    td = bench.timing_deck(name + (f"_w{tries}" if tries else ""), groups, corner, settle_ns=st, tmax_ns=tmax)

    def done(res, td=td, li=li):
        rows = bench.parse_timing(td, res)
        for g, r in zip(td.groups, rows):
            f = fits.setdefault(g.cell.name, Fit())
            for d in [d for _, d in bench.edges_of(g)]:
                for grp in (0, 1):
                    key = (f"{g.arc.key}/{d}", grp)
                    pts = list(f.points.get(key, ((None, None), (None, None))))
                    pts[li] = (g.points[grp][1], r[grp][f"{d}_transition"])
                    f.points[key] = tuple(pts)
                    dl = list(f.delays.get(key, ((None, None), (None, None))))
                    dl[li] = (g.points[grp][1], r[grp][f"cell_{d}"])
                    f.delays[key] = tuple(dl)

    def retry():
        if tries >= MAX_RETRIES:
            return None
        return _probe_job(name, groups, corner, st * WINDOW_GROWTH, tmax, li, fits, tries + 1)
    return Job(td.deck, done, retry)


def table_jobs(results: list[CellResult], nets: dict, fits: dict, idx: dict, corner: str, tag: str = "") -> list[Job]:
    """One deck per (load column, slew group) holding every arc of every cell:
    points in one deck then share a time scale (the load index of each cell ends
    at its own max_capacitance, so column j has similar output transitions in
    every cell), so the time step and the window suit all of them."""
    work = []
    for r in results:
        comb = [a for a in arcs(r.cell) if a.kind in DELAY_KINDS]
        if not comb:
            continue
        slews, loads = idx[r.cell.name]
        r.arcs = [ArcResult(a, slews, loads, {t: [[math.nan] * len(loads) for _ in slews] for t in tables_of(r.cell, a)})
                  for a in comb]
        work.append(r)
    if not work:
        return []
    jobs = []
    ncol = len(idx[work[0].cell.name][1])
    for j in range(ncol):
        for gi, rows in enumerate(slew_groups(idx[work[0].cell.name][0])):
            groups, tmax, settle = [], math.inf, 0.0
            for r in work:
                slews, loads = idx[r.cell.name]
                f = fits[r.cell.name]
                for ar in r.arcs:
                    groups.append(bench.Group(r.cell, nets[r.cell.name], ar.arc, [(slews[i], loads[j]) for i in rows],
                                              tag=(r, ar, rows, j)))
                tmax = min(tmax, f.fastest(gi, loads[j]) / TMAX_DIV)
                # the output follows a slow input ramp: allow settling for the larger of the
                # load-limited transition and a fifth of the slowest input transition
                settle = max(settle, f.slowest(gi, loads[j]), f.slowest(0, loads[j]), 0.2 * slews[rows[-1]])
                # the window (SETTLE_MULT * settle) must also hold the cell delay itself, which
                # for a precharged cell can exceed its output transition many times
                if r.cell.is_dynamic:
                    settle = max(settle, f.delay(loads[j]) / 2)
            # a precharged cell's transparent arcs (one edge after one evaluation) apart from
            # its clock arc (two evaluations after a lead one): their deck is half as long
            dyn = [g for g in groups if bench._dyn(g)]
            rest = [g for g in groups if not bench._dyn(g)]
            for part, sfx in ((rest, ""), (dyn, "_d")):
                if part:
                    jobs.append(_table_job(f"{tag}tab_{corner}_c{j}_s{gi}{sfx}", part, corner, settle, tmax, 0))
    return jobs


def _table_job(name: str, groups: list, corner: str, settle: float, tmax: float, tries: int) -> Job:
    td = bench.timing_deck(name + (f"_w{tries}" if tries else ""), groups, corner, settle, tmax)

    def done(res, td=td):
        for g, rr in zip(td.groups, bench.parse_timing(td, res)):
            r, ar, rows, j = g.tag
            for i, point in zip(rows, rr):
                for t in ar.tables:
                    ar.tables[t][i][j] = point[t]

    def retry():
        if tries >= MAX_RETRIES:
            return None
        return _table_job(name, groups, corner, settle * WINDOW_GROWTH, tmax, tries + 1)
    return Job(td.deck, done, retry)


def constraint_index(corner: str) -> list[float]:
    """3-point clock / data transition index of setup/hold tables (the kit's
    latches: 0.01, 0.5, 1.5 ns at tt)."""
    return [SMIN, round3(SMAX[corner] / 3), SMAX[corner]]


CON_RES = 0.004     # ns, bisection stops when the bracket is narrower (the table value is its passing end)
CON_MAX_POINTS = 12  # points per constraint deck (one cell instance each): ~2 s of ngspice per point at tt, so a
                     # deck is ~0.5 min and the pool stays balanced
# Constraint decks decide pass/fail (10 % delay degradation, 10 % VDD glitch), not
# table delays: a step of T/6 (delay error ~2 %, see TMAX_DIV) moves the 10 % point
# by a fraction of the bisection resolution.
CON_TMAX_DIV = 6.0


CONSTRAINT_KINDS = ("setup_falling", "hold_falling", "setup_rising")


def constraint_edges(c: CharCell, a: Arc, sense: str) -> list[str]:
    """Data edges constrained by an arc.  A latch: both, against the closing edge.
    A precharged cell: setup/hold against the closing edge for the data edge that
    moves the output towards eval_edge (it may arrive while the clock is high);
    setup against the opening edge for the other one (it must have settled before
    the evaluation starts)."""
    if not c.is_dynamic:
        return ["rise", "fall"]
    towards = bench.data_edge(sense, c.eval_edge)
    away = {"rise": "fall", "fall": "rise"}[towards]
    return [away] if a.kind == "setup_rising" else [towards]


# A precharged cell's setup against the closing edge is about its evaluation delay
# (the evaluation must finish before the clock falls), its hold minus that: the
# initial bracket reaches BRACKET_DELAYS evaluation delays where that is more than the
# latch-based 0.4 ns (the comparators, ~1.2-1.8 ns at tt; the ANT cells, ~0.1 ns,
# keep 0.4 ns).  A boundary outside the bracket costs a second deck.
BRACKET_DELAYS = 1.5


def _constraint_points(r: CellResult, net: bench.Netlist, cidx: list[float], delay: float = 0.0) -> dict:
    """{(cell, arc key, edge, i, j, out): ConstraintPoint with the initial bracket}.
    The bracket is +-R, R = 0.3 x (clock ramp + data ramp) + max(0.4 ns, BRACKET_DELAYS
    x the cell's evaluation delay) (the kit's latch constraints stay within 0.4 ns of
    zero at 1.5 ns transitions); a boundary outside it runs again with a moved bracket."""
    c = r.cell
    pts = {}
    for a in arcs(c):
        if a.kind not in CONSTRAINT_KINDS:
            continue
        for out in c.outputs:          # every output the pin controls (the table keeps the worst)
            sens = cell_sensitizations(c, out, a.pin)
            if not sens:
                continue
            side = sens[0].side
            for edge in constraint_edges(c, a, sens[0].sense):
                for i, sc in enumerate(cidx):
                    for j, sd in enumerate(cidx):
                        rng = 0.3 * (sc + sd) / 0.6 + max(0.4, BRACKET_DELAYS * delay)
                        pts[(c.name, a.key, edge, i, j, out)] = bench.ConstraintPoint(
                            c, net, a.pin, a.kind, edge, side, sc, sd, [-rng, rng], out)
    return pts


def constraint_jobs(results: list[CellResult], nets: dict, fits: dict, corner: str, cidx: dict,
                    found: dict, tag: str = "") -> list[Job]:
    """Decks of at most CON_MAX_POINTS points of one cell, one per (setup|hold,
    clock-slew index) and share, over its data pins, data edges and data slews; each
    bisects its points (bench.constraint_deck) with the cell's own time step, so a
    cell's constraints do not depend on which other cells run with it (and its decks
    stay cached when the set changes).  `found` gets {point key: value ns}."""
    jobs = []
    for r in results:
        if not r.cell.is_clocked:
            continue
        tmax = fits[r.cell.name].fastest(0, bench.CAP_LOAD) / CON_TMAX_DIV
        delay = fits[r.cell.name].delay(bench.CAP_LOAD, group=0)     # the evaluation itself, fast edges
        pts = _constraint_points(r, nets[r.cell.name], cidx[r.cell.name], delay if r.cell.is_dynamic else 0.0)
        fam = r.cell.name.split("__")[-1]
        for kind in CONSTRAINT_KINDS:
            for i in sorted({k[3] for k in pts}):
                every = [k for k in pts if pts[k].kind == kind and k[3] == i]
                for part in range(0, len(every), CON_MAX_POINTS):
                    sel = every[part:part + CON_MAX_POINTS]
                    jobs.append(_constraint_job(f"{tag}{fam}_con_{corner}_{kind}_s{i}_p{part // CON_MAX_POINTS}",
                                                sel, pts, found, corner, tmax, delay))
    return jobs


def constraint_tables(results: list[CellResult], cidx: dict, found: dict) -> None:
    """ArcResults with rise_constraint / fall_constraint 3x3 tables from `found`."""
    for r in results:
        if not r.cell.is_clocked:
            continue
        ci = cidx[r.cell.name]
        for a in arcs(r.cell):
            if a.kind not in CONSTRAINT_KINDS:
                continue
            mine = [k for k in found if k[0] == r.cell.name and k[1] == a.key]
            edges = sorted({k[2] for k in mine})
            if not edges:
                continue
            # setup and hold alike: the larger offset is the tighter constraint; the
            # worst over the outputs the pin controls
            tabs = {f"{e}_constraint": [[max(found[k] for k in mine if k[2] == e and k[3] == i and k[4] == j)
                                         for j in range(len(ci))] for i in range(len(ci))] for e in edges}
            r.arcs.append(ArcResult(a, ci, ci, tabs))


def _constraint_job(name: str, sel: list, pts: dict, found: dict, corner: str, tmax: float, delay: float,
                    tries: int = 0) -> Job:
    """A deck of points; points whose answer lies outside the bracket (a slow cell:
    a comparator's setup exceeds the latch-based bracket) run again in a deck of their
    own with the bracket moved past the end that failed and made three times wider,
    at most MAX_RETRIES times."""
    cd = bench.constraint_deck(name + (f"_b{tries}" if tries else ""), [pts[k] for k in sel], corner, tmax, CON_RES,
                               delay)
    missed = {}

    def done(res, cd=cd, sel=sel):
        try:
            brackets = bench.parse_constraint(cd, res)
        except bench.BracketMiss as e:
            brackets = e.brackets
            missed.update({sel[i]: code for i, code in e.missed.items()})
            for k, br in zip(sel, brackets):
                if br is not None:
                    found[k] = br[1]
            raise
        for k, (lo, hi) in zip(sel, brackets):
            found[k] = hi

    def retry():
        if tries >= MAX_RETRIES:
            return None
        for k, code in missed.items():
            lo, hi = min(pts[k].offsets), max(pts[k].offsets)
            w = hi - lo
            pts[k].offsets = [hi, hi + 3 * w] if code == 2 else [lo - 3 * w, lo]
        return _constraint_job(name, list(missed), pts, found, corner, tmax, delay, tries + 1)
    return Job(cd.deck, done, retry)


def static_job(results: dict[str, CellResult], nets: dict[str, bench.Netlist], corner: str, tag: str = "") -> Job:
    cells = [(r.cell, nets[r.cell.name]) for r in results.values()]
    sd = bench.static_deck(f"{tag}static_{corner}", cells, corner)

    def done(res):
        caps, leak = bench.parse_static(sd, res)
        for name, r in results.items():
            r.caps = caps.get(name, {})
            r.leakage = leak.get(name, [])
    return Job(sd.deck, done)


def characterize(cells: list[CharCell], nets: dict[str, bench.Netlist], corners: list[str], runner: Runner,
                 indices: dict | None = None, tag: str = "", on_corner=None) -> dict[str, dict[str, CellResult]]:
    """-> {corner: {cell: CellResult}}.  `indices` ({corner: {cell: (slews, loads)}})
    fixes the table indices (kit validation); otherwise they are chosen here.
    Corner by corner (each with its own pool of stages 1, then 2 and 3), so a
    corner's results are complete, and `on_corner(corner, results)` is called,
    before the next one starts: a long run leaves finished corners behind."""
    results = {}
    for k in corners:
        results[k] = _corner(cells, nets, k, runner, indices, tag)
        if on_corner:
            on_corner(k, results[k])
    return results


def _corner(cells: list[CharCell], nets: dict[str, bench.Netlist], k: str, runner: Runner,
            indices: dict | None, tag: str) -> dict[str, CellResult]:
    results = {c.name: CellResult(c, k, max_tran=SMAX.get(k, 1.5)) for c in cells}
    fits: dict[str, Fit] = {}
    pairs = [(c, nets[c.name]) for c in cells]
    slews = {c.name: (indices[k][c.name][0] if indices else geometric(SMIN, SMAX[k])) for c in cells}
    # static and clocked cells in separate decks: a clocked arc needs a precharge /
    # evaluation lead before each measured edge, which would stretch every window of
    # a shared deck (the time scale of a deck is that of its slowest member)
    # a deck of its own for each clocked cell: their evaluation windows differ widely
    # (an ANT cell settles in ~0.1 ns, a comparator's weak-low detector in ~1 ns)
    fams = [("", [(c, n) for c, n in pairs if not c.clock])]
    fams += [(f"{c.name.split('__')[-1]}_", [(c, n)]) for c, n in pairs if c.clock]
    fams = [(f, ps) for f, ps in fams if ps]
    stage1 = []
    for f, ps in fams:
        stage1 += probe_jobs(ps, k, slews, fits, tag + f)
        names = {c.name for c, _ in ps}
        stage1.append(static_job({n: r for n, r in results.items() if n in names}, nets, k, tag + f))
    runner.run(stage1, f"probe+static {k}")
    idx = {}
    for c in cells:
        if c.name not in fits:
            continue
        f = fits[c.name]
        if indices is not None:
            idx[c.name] = tuple(indices[k][c.name][:2])
        else:
            idx[c.name] = (slews[c.name], geometric(LMIN, round3(f.load_for(SMAX[k]))))
        results[c.name].max_cap = {o: idx[c.name][1][-1] for o in c.outputs}
    stage2 = []
    for f, ps in fams:
        names = {c.name for c, _ in ps}
        stage2 += table_jobs([results[n] for n in idx if n in names], nets, fits, idx, k, tag + f)
    # constraints need only the probe (time step), so they share the tables' pool
    cidx = {c.name: (indices[k][c.name][2] if indices and len(indices[k][c.name]) > 2 else constraint_index(k))
            for c in cells}
    found = {}
    stage3 = constraint_jobs(list(results.values()), nets, fits, k, cidx, found, tag)
    runner.run(stage2 + stage3, f"tables+constraints {k}")
    constraint_tables(list(results.values()), cidx, found)
    for r in results.values():
        for a in r.arcs:
            for t, tab in a.tables.items():
                if any(math.isnan(v) for row in tab for v in row):
                    raise RuntimeError(f"{r.cell.name} {k} {a.arc.key} {t}: table incomplete")
    return results


def default_jobs() -> int:
    return os.cpu_count() or 2
