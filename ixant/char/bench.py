"""ngspice benches: deck text for timing/power arcs and for the static
measurements (pin capacitance, leakage), and the parsers of their results.

Input waveform (stated, and declared in every .lib as `normalized_driver_waveform`
"ramp"): an ideal source with a linear ramp rail to rail.  The table index
`input_net_transition` is its 20-80 % time, so the full ramp lasts slew / 0.6.
This is the kit's own declared driver model (sky130_fd_sc_hd .lib:
driver_model "ramp", and its normalized_driver_waveform maps a 1.5 ns
transition to a 2.5 ns 0-100 % ramp), so the tables mean what an STA tool
that reads them assumes.

Thresholds (kit header): delay 50 % in -> 50 % out; transition 20-80 % of VDD,
reported undivided (slew_derate_from_library 1.0).

Internal power with switching_power_split_model (kit header "true"):
E_int = E(VPWR+VPB supply during the edge) - C_load * VDD^2 / 2, for both the
rising and the falling output edge (so the rise and fall entries add up to the
internal energy of a full cycle, the C V^2 being the tool's switching power).
Energy unit: pJ (= pF * V^2), the kit's unit.

Many instances of the cell, one per table point, run in one transient: each
instance has its own input source, load capacitor and supply source (so the
supply charge is measured per instance); the ~7 s model load is paid once.
"""
from __future__ import annotations

import math
import re
from dataclasses import dataclass, field
from pathlib import Path

from .. import sim
from .arcs import Arc, CharCell

CAP_SLEW = 0.05       # ns, input 20-80 % transition for pin capacitance (the report's reference slew)
CAP_LOAD = 0.005      # pF, output load while measuring pin capacitance (the report's reference load)
DATA_SLEW = 0.05      # ns, data input transitions in latch (clock->out) benches
LEAK_ABSTOL = 1e-15               # A
SEQ_STOP = 1e-3                   # s, latch-leakage transient (see static_deck)
DYN_LEAK_WIN = (40e-9, 50e-9)
# Precharged cells with many inputs (the 8-input comparators: 256 data states) get
# leakage groups for at most this many data states, evenly spaced in binary order;
# cell_leakage_power is then the mean over those (the Liberty's `when`s say which).
MAX_LEAK_STATES = 16     # s, precharged cells: leakage averaged here (see static_deck)
# Window after an edge, in units of the expected 20-80 % output transition T: an RC
# tail reaches 1 % of the swing 4.6 tau after its start, and T = 1.39 tau, so
# 3.3 T is needed; 4 T plus 0.3 ns margin.  parse_timing checks the output really
# settled to 1 % of VDD before the next edge and fails otherwise.
SETTLE_MULT = 4.0


@dataclass
class Netlist:
    path: Path             # extracted netlist (Magic, parasitic C)
    subckt: str
    ports: list[str]       # port order of the .subckt


def instance(name: str, net: Netlist, nets: dict[str, str]) -> str:
    missing = [p for p in net.ports if p not in nets]
    if missing:
        raise ValueError(f"{net.subckt}: no net given for ports {missing}")
    return f"X{name} {' '.join(nets[p] for p in net.ports)} {net.subckt}"


def _ramp(t0: float, slew_ns: float) -> float:
    """Duration (s) of the rail-to-rail linear ramp whose 20-80 % time is slew_ns."""
    return slew_ns * 1e-9 / 0.6


class NotSettled(RuntimeError):
    """An output did not settle inside its window (the caller may retry with a longer one)."""


@dataclass
class Group:
    """One timing arc of one cell at a list of (slew ns, load pF) points."""
    cell: CharCell
    net: Netlist
    arc: Arc
    points: list[tuple[float, float]]
    tag: object = None        # caller's bookkeeping


@dataclass
class TimingDeck:
    deck: sim.Deck
    groups: list[Group]
    times: tuple[float, float, float]     # edge A start, edge B start, end (s)
    vdd: float
    names: list[list[str]] = field(default_factory=list)   # per group, per point: measure prefix


def _edge_dirs(arc: Arc) -> tuple[str, str]:
    """Output direction on edge A (input rising; for a rising_edge arc the first
    clock rise, with the data at v1) and edge B (input falling; second clock rise)."""
    if arc.kind == "rising_edge":
        return ("rise", "fall")
    return ("rise", "fall") if arc.sense == "positive_unate" else ("fall", "rise")


def data_edge(sense: str, out_dir: str) -> str:
    """The data edge that moves the output towards out_dir under a unate sense."""
    return out_dir if sense == "positive_unate" else {"rise": "fall", "fall": "rise"}[out_dir]


def _dyn(g) -> bool:
    """A transparent (data -> out) arc of a precharged cell: one edge only, after a precharge."""
    return g.cell.is_dynamic and g.arc.kind == "combinational"


def edges_of(g) -> list[tuple[str, str]]:
    """(edge label, output direction) measured for a group."""
    if _dyn(g):
        return [("a", g.cell.eval_edge)]
    return list(zip(("a", "b"), _edge_dirs(g.arc)))


def edge_states(cell: CharCell, out: str) -> tuple[dict, dict]:
    """Data states for a clock->out arc: v0 with f = 0 and v1 with f = 1, as
    close as possible (fewest data inputs changing between them)."""
    from .function import states
    zeros = [s for s in states(cell.inputs) if not cell.output_value(out, s)]
    ones = [s for s in states(cell.inputs) if cell.output_value(out, s)]
    if not zeros or not ones:
        raise ValueError(f"{cell.name}: {out} is constant, no clock arc")
    return min(((a, b) for a in zeros for b in ones), key=lambda ab: sum(ab[0][p] != ab[1][p] for p in cell.inputs))


def timing_deck(name: str, groups: list[Group], corner: str, settle_ns: float, tmax_ns: float) -> TimingDeck:
    """A deck measuring delay, transition and supply energy of every point of
    every group.  The related input rises at tA and falls at tB; each window
    leaves room for the slowest ramp plus SETTLE_MULT * `settle_ns` for the output to
    settle (checked after the run).  `tmax_ns` caps the time step: ngspice's
    `meas` interpolates linearly between time points, so the step must be a
    small fraction of the fastest output transition in the deck (see
    characterize.TMAX_DIV)."""
    section, temp, vdd = sim.CORNERS[corner]
    for g in groups:
        if g.arc.kind not in ("combinational", "rising_edge"):
            raise NotImplementedError(f"timing_deck measures delay arcs, not {g.arc.kind}")
    tr_max = max(_ramp(0, s) for g in groups for s, _ in g.points)
    # latch (rising_edge) groups: before each measured clock rise the clock falls,
    # the data change while it is low (DATA_SLEW ramps) and settle; `pre` is that lead time
    # (a precharged cell's clock arc also waits for the evaluation before it to settle)
    pre = max([_ramp(0, s) + _ramp(0, DATA_SLEW) + 0.5e-9 + (SETTLE_MULT * settle_ns * 1e-9 if g.cell.is_dynamic else 0)
               for g in groups if g.arc.kind == "rising_edge" for s, _ in g.points] +
              [2 * _ramp(0, DATA_SLEW) + 0.5e-9 + SETTLE_MULT * settle_ns * 1e-9 for g in groups if _dyn(g)],
              default=0.0)
    w = 1.1 * tr_max + SETTLE_MULT * settle_ns * 1e-9 + 0.3e-9 + pre
    # a precharged cell's clock arc needs an evaluation of v0 (output at f(v0)) after a
    # precharge before the first measured clock rise: one more lead of `pre`
    lead = pre if any(g.cell.is_dynamic and g.arc.kind == "rising_edge" for g in groups) else 0.0
    tA = 0.1e-9 + pre + lead
    tB = tA + w
    tE = tB + w
    incs = sorted({str(Path(g.net.path).resolve()) for g in groups})
    lines = [f".include {p}" for p in incs]
    lines += [f"VHI vhi 0 {vdd}", "VLO vlo 0 0"]
    meas: list[str] = []
    names: list[list[str]] = []
    k = 0
    for g in groups:
        gn = []
        side = g.arc.side_dict
        edge = g.arc.kind == "rising_edge"
        if edge:
            v0, v1 = edge_states(g.cell, g.arc.pin)
        dyn = _dyn(g)
        for slew, load in g.points:
            m = f"m{k}"
            tr = _ramp(0, slew)
            nets = {"VGND": "0", "VNB": "0", "VPWR": f"vp{k}", "VPB": f"vp{k}"}
            for p in g.cell.all_inputs:
                if p == g.arc.related:
                    nets[p] = f"i{k}"
                elif dyn and p == g.cell.clock:
                    nets[p] = f"ck{k}"
                elif edge and v0[p] != v1[p]:
                    nets[p] = f"d{k}_{p}"
                else:
                    st = v0 if edge else side
                    nets[p] = "vhi" if st.get(p, False) else "vlo"
            for o in g.cell.outputs:
                nets[o] = f"o{k}" if o == g.arc.pin else f"x{k}_{o}"
                if o != g.arc.pin:
                    lines.append(f"Cx{k}_{o} x{k}_{o} 0 1f")
            lines.append(f"Vp{k} vp{k} 0 {vdd}")
            if dyn:
                # precharge (clock low) with the data at the value that holds the output
                # away from eval_edge, clock rises (the output settles there), then the
                # data edge at tA moves it to eval_edge; clock ramp DATA_SLEW
                de = data_edge(g.arc.sense, g.cell.eval_edge)
                a, b = (0, vdd) if de == "rise" else (vdd, 0)
                lines.append(f"Vi{k} i{k} 0 PWL(0 {a} {tA:.6e} {a} {tA + tr:.6e} {b})")
                tc = tA - pre + _ramp(0, DATA_SLEW)
                lines.append(f"Vck{k} ck{k} 0 PWL(0 0 {tc:.6e} 0 {tc + _ramp(0, DATA_SLEW):.6e} {vdd})")
                trig = (f"{de}=1", None)
            elif not edge:
                lines.append(f"Vi{k} i{k} 0 PWL(0 0 {tA:.6e} 0 {tA + tr:.6e} {vdd} {tB:.6e} {vdd} {tB + tr:.6e} 0)")
                trig = ("rise=1", "fall=1")
            else:
                # clock: high (transparent, output = f(v0)), falls, data -> v1, rises at tA
                # (output -> f(v1)); falls, data -> v0, rises at tB (output -> f(v0))
                pts = [(0, vdd)]
                if g.cell.is_dynamic:         # precharge, then evaluate v0 from T_OPEN
                    pts = [(0, 0), (T_OPEN, 0), (T_OPEN + tr, vdd)]
                for t in (tA, tB):
                    pts += [(t - pre, vdd), (t - pre + tr, 0), (t, 0), (t + tr, vdd)]
                lines.append(f"Vi{k} i{k} 0 PWL(" + " ".join(f"{a:.6e} {b}" for a, b in pts) + ")")
                td_ = _ramp(0, DATA_SLEW)
                for p in g.cell.inputs:
                    if v0[p] != v1[p]:
                        a, b = (vdd, 0) if v0[p] else (0, vdd)
                        dp = [(0, a)]
                        for t, (x, y) in ((tA, (a, b)), (tB, (b, a))):
                            t0 = t - pre + tr + 0.2e-9
                            dp += [(t0, x), (t0 + td_, y)]
                        lines.append(f"Vd{k}_{p} d{k}_{p} 0 PWL(" + " ".join(f"{a_:.6e} {b_}" for a_, b_ in dp) + ")")
                trig = ("rise=1", "rise=2")
                if g.cell.is_dynamic:         # its extra opening at T_OPEN: count from the window start
                    trig = ("rise=1", "rise=1")
            lines.append(instance(f"c{k}", g.net, nets))
            lines.append(f"Cl{k} o{k} 0 {load * 1e-12:.6e}")
            h, lo, hi = vdd / 2, 0.2 * vdd, 0.8 * vdd
            for (e, d), tg in zip(edges_of(g), trig):
                # precharged cells: count crossings from the start of the edge's window (the
                # output also moves on the clock rise before a transparent edge, and on the
                # extra opening at T_OPEN before a clock arc)
                td = f" td={(tA if e == 'a' else tB) - 1e-12:.6e}" if g.cell.is_dynamic else ""
                meas.append(f"meas tran {m}_d{e} trig v(i{k}) val={h} {tg}{td} targ v(o{k}) val={h} {d}=1{td}")
                a0, a1 = (lo, hi) if d == "rise" else (hi, lo)
                meas.append(f"meas tran {m}_t{e} trig v(o{k}) val={a0} {d}=1{td} targ v(o{k}) val={a1} {d}=1{td}")
            meas += [
                f"meas tran {m}_qa integ i(vp{k}) from={tA:.6e} to={tB - pre:.6e}",
                f"meas tran {m}_sa find v(o{k}) at={tB - pre - 1e-12:.6e}",
            ]
            if not dyn:
                meas += [f"meas tran {m}_qb integ i(vp{k}) from={tB:.6e} to={tE:.6e}",
                         f"meas tran {m}_sb find v(o{k}) at={tE - 1e-12:.6e}"]
            gn.append(m)
            k += 1
        names.append(gn)
    step = float(f"{tmax_ns * 1e-9:.3e}")
    # stop a little after the last measurement, on a whole number of steps: ngspice
    # 45 aborted ("timestep too small" at tstop) when tstop was not a multiple of tstep
    # a deck of precharged cells' transparent arcs only measures edge A, up to tB - pre
    t_end = tB - pre if all(_dyn(g) for g in groups) else tE
    tstop = math.ceil((t_end + 0.2e-9) / step) * step
    body = "\n".join(lines) + f"\n.tran {step:.3e} {tstop:.9e}\n.control\nrun\n" + "\n".join(meas) + "\n.endc\n"
    return TimingDeck(sim.Deck(name, body, section, temp, save=measured_vectors(meas)), groups, (tA, tB, tE), vdd,
                      names)


def measured_vectors(meas: list[str]) -> tuple:
    """The node voltages and source currents the measurements read: a deck keeps only
    those (sim.Deck.save); with every vector kept, a comparator's table deck grew
    past 2.5 GB per ngspice process at tt."""
    text = "\n".join(meas)
    return tuple(sorted({f"{k}({n})" for k, n in re.findall(r"\b([vi])\(([^)]+)\)", text)}))


def parse_timing(td: TimingDeck, res: dict[str, float]) -> list[list[dict]]:
    """Per group, per point: cell_rise, cell_fall, rise_transition,
    fall_transition (ns), rise_power, fall_power (pJ, split model)."""
    vdd = td.vdd
    out = []
    for g, gn in zip(td.groups, td.names):
        rows = []
        for (slew, load), m in zip(g.points, gn):
            r = {}
            for e, d in edges_of(g):
                delay, tran, q = res.get(f"{m}_d{e}"), res.get(f"{m}_t{e}"), res.get(f"{m}_q{e}")
                settled = res.get(f"{m}_s{e}")
                want = vdd if d == "rise" else 0.0
                if any(v is None or math.isnan(v) for v in (delay, tran, q, settled)):
                    raise RuntimeError(f"{td.deck.name}: measurement failed for {g.cell.name} {g.arc.key} "
                                       f"slew {slew} load {load} edge {e}: {delay} {tran} {q} {settled}")
                # the output must have settled to within 1 % of VDD of its rail before the next edge
                if abs(settled - want) > 0.01 * vdd:
                    raise NotSettled(f"{td.deck.name}: {g.cell.name} {g.arc.key} slew {slew} load {load}: "
                                       f"output at {settled:.3f} V, not settled to {want} V before the next edge")
                energy = -q * vdd * 1e12                     # pJ delivered by the supply
                r[f"cell_{d}"] = delay * 1e9
                r[f"{d}_transition"] = tran * 1e9
                r[f"{d}_power"] = energy - 0.5 * load * vdd * vdd
            rows.append(r)
        out.append(rows)
    return out


@dataclass
class StaticDeck:
    deck: sim.Deck
    caps: list[tuple[str, str, str]]       # (cell, pin, measure prefix)
    leaks: list[tuple[str, dict, str]]     # (cell, state, measure prefix)
    vdd: float
    held: list[tuple[str, str, bool]] = field(default_factory=list)   # (leak measure, output measure, value)


def static_deck(name: str, cells: list[tuple[CharCell, Netlist]], corner: str) -> StaticDeck:
    """Pin capacitance and leakage.

    Pin capacitance: charge drawn from the input source while the input ramps
    rail to rail (the 0-100 % ramp window, CAP_SLEW, output loaded with
    CAP_LOAD, side inputs in the first sensitizing state so the output switches
    and the Miller charge is included), divided by VDD.  The window ends with
    the ramp because NLDM uses the pin cap as the load of the *driving* cell
    during its transition; charge that flows after the input has reached the
    rail (the output still settling) does not slow that transition.
    Leakage: DC operating point, power drawn from VPWR+VPB, every input state."""
    from .function import states
    section, temp, vdd = sim.CORNERS[corner]
    tr = _ramp(0, CAP_SLEW)
    tA, w = 0.1e-9, 2e-9
    tB, tE = tA + w, tA + 2 * w
    lines = [f".include {p}" for p in sorted({str(Path(n.path).resolve()) for _, n in cells})]
    # ngspice's default gmin (1e-12 S across every junction) carries ~1.8 pA at 1.8 V,
    # as much as the leakage being measured (kit inv_1: 0.1-6 pA).  With 1e-15 the
    # leakage currents are within 1 % of those with 1e-18 (kit inv_1, tt).
    # abstol (current convergence) 1e-15 A: below the smallest leakage (0.1 pA)
    lines += [f".option gmin=1e-15 abstol={LEAK_ABSTOL}"]
    lines += [f"VHI vhi 0 {vdd}", "VLO vlo 0 0"]
    meas, lets, seq, dyn = [], [], [], []
    caps, leaks, held = [], [], []
    k = 0

    def inst(c: CharCell, n: Netlist, inputs: dict[str, str]):
        nets = {"VGND": "0", "VNB": "0", "VPWR": f"vp{k}", "VPB": f"vp{k}", **inputs}
        for o in c.outputs:
            nets[o] = f"o{k}_{o}"
            lines.append(f"Cl{k}_{o} o{k}_{o} 0 {CAP_LOAD * 1e-12:.6e}")
        lines.append(f"Vp{k} vp{k} 0 {vdd}")
        lines.append(instance(f"c{k}", n, nets))

    for c, n in cells:
        for p in c.all_inputs:
            side = {}
            for o in c.outputs:
                from .arcs import cell_sensitizations
                s = cell_sensitizations(c, o, p) if p in c.inputs else []
                if s:
                    side = s[0].side
                    break
            if c.is_clocked and p != c.clock:
                side[c.clock] = True
            ins = {q: ("vhi" if side.get(q, False) else "vlo") for q in c.all_inputs}
            ins[p] = f"i{k}"
            lines.append(f"Vi{k} i{k} 0 PWL(0 0 {tA:.6e} 0 {tA + tr:.6e} {vdd} {tB:.6e} {vdd} {tB + tr:.6e} 0)")
            inst(c, n, ins)
            meas += [f"meas tran cap{k}_r integ i(vi{k}) from={tA:.6e} to={tA + tr:.6e}",
                     f"meas tran cap{k}_f integ i(vi{k}) from={tB:.6e} to={tB + tr:.6e}"]
            caps.append((c.name, p, f"cap{k}"))
            k += 1
        if not c.is_clocked:
            for st in states(c.all_inputs):
                inst(c, n, {q: ("vhi" if v else "vlo") for q, v in st.items()})
                lets.append(f"let lk{k} = -1*i(vp{k})\nprint lk{k}")
                leaks.append((c.name, st, f"lk{k}"))
                k += 1
            continue
        # a latch has a stored state: the operating point alone lands on the
        # metastable point (both storage inverters half on, ~17 uA), and so does a DC
        # sweep that closes the clock (it leaves the stable branch at mid-rail clock).
        # So a transient writes the state (clock high), closes the clock, sets the
        # data, and then runs on to SEQ_STOP: weakly driven internal nodes settle
        # with time constants of 100s of ns (the displacement current still exceeded
        # the leakage 10x at 400 ns), and with no activity the solver's steps grow to
        # ~SEQ_STOP/50, so the supply current read at SEQ_STOP is the DC leakage.
        if c.is_dynamic:
            # precharged cell: precharge (clock low) with the data at st, evaluate
            # from 1 ns, for the held state close the clock again at 3 ns.
            # Clock low (output stored on a floating node): the supply current is
            # averaged over DYN_LEAK_WIN, well inside the shortest measured hold of
            # a stored output (reports/ant_margins.md), so the state is intact.
            # Clock high: every node is driven or held by leakage balance, a DC
            # state, but the clock edge couples node a ~0.2 V above VDD when the
            # N-block is off, and that charge drains back into VPWR for microseconds
            # (antand2, tt: VPWR *absorbs* 1.3 nA at 40-50 ns, 0.56 nA at 150-200 ns;
            # at 1 ms a is at 1.74 V and the cell draws 45 pA).  So these states are
            # read at SEQ_STOP like a latch, with the output checked to still hold
            # its logic value there.  A state that does not hold at DC (a comparator's
            # NODE_1 left floating high by equal inputs leaks away through the pairs'
            # off devices within microseconds: reports/cmp_margins.md, retention) is
            # read over DYN_LEAK_WIN instead, inside its measured retention.
            phys = [st for st in states(c.inputs) if all(st[n] != st[t] for n, t in c.complements.items())]
            if len(phys) > MAX_LEAK_STATES:    # wide cells: every k-th state in binary order
                phys = phys[::-(-len(phys) // MAX_LEAK_STATES)]
            for st in phys:                # declared complement pins at complementary values
                for clk in (False, True):
                    hot = any(c.output_value(o, st) for o in c.outputs)
                    if c.rtz and hot and not clk:
                        continue               # return-to-zero inputs: no such state while CLK is low
                    ins = {p_: ("vhi" if st[p_] else "vlo") for p_ in c.inputs}
                    if c.rtz and hot:          # data leave the all-0 state only after CLK has risen
                        for p_ in c.inputs:
                            if st[p_]:
                                lines.append(f"Vs{k}_{p_} s{k}_{p_} 0 PWL(0 0 1.2e-9 0 1.25e-9 {vdd})")
                                ins[p_] = f"s{k}_{p_}"
                    ck = f"0 0 1e-9 0 1.05e-9 {vdd}" + ("" if clk else f" 3e-9 {vdd} 3.05e-9 0")
                    lines.append(f"Vs{k}_clk s{k}_clk 0 PWL({ck})")
                    ins[c.clock] = f"s{k}_clk"
                    inst(c, n, ins)
                    if clk:
                        seq.append(f"meas tran lk{k} find i(vp{k}) at={SEQ_STOP:.3e}")
                        dyn.append(f"meas tran lk{k}w avg i(vp{k}) from={DYN_LEAK_WIN[0]:.3e} to={DYN_LEAK_WIN[1]:.3e}")
                        for j, o in enumerate(c.outputs):
                            seq.append(f"meas tran lk{k}_q{j} find v(o{k}_{o}) at={SEQ_STOP:.3e}")
                            held.append((f"lk{k}", f"lk{k}_q{j}", c.output_value(o, st)))
                    else:
                        dyn.append(f"meas tran lk{k} avg i(vp{k}) from={DYN_LEAK_WIN[0]:.3e} to={DYN_LEAK_WIN[1]:.3e}")
                    leaks.append((c.name, {**st, c.clock: clk, **{o: c.output_value(o, st) for o in c.outputs}},
                                  f"-lk{k}"))
                    k += 1
            continue
        out = c.outputs[0]
        for st in states(c.inputs):
            for clk in (False, True):
                for q in ((c.output_value(out, st),) if clk else (False, True)):
                    wr = st if c.output_value(out, st) == q else \
                        min((x for x in states(c.inputs) if c.output_value(out, x) == q),
                            key=lambda x: sum(x[p] != st[p] for p in c.inputs))
                    ins = {}
                    for p_ in c.inputs:
                        a_, b_ = (vdd if wr[p_] else 0), (vdd if st[p_] else 0)
                        lines.append(f"Vs{k}_{p_} s{k}_{p_} 0 PWL(0 {a_} 4e-9 {a_} 4.1e-9 {b_})")
                        ins[p_] = f"s{k}_{p_}"
                    cv = vdd if clk else 0
                    lines.append(f"Vs{k}_clk s{k}_clk 0 PWL(0 {vdd} 2e-9 {vdd} 2.1e-9 {cv})")
                    ins[c.clock] = f"s{k}_clk"
                    inst(c, n, ins)
                    seq.append(f"meas tran lk{k} find i(vp{k}) at={SEQ_STOP:.3e}")
                    leaks.append((c.name, {**st, c.clock: clk, out: q}, f"-lk{k}"))
                    k += 1
    step = float(f"{tr / 20:.3e}")
    tstop = math.ceil((tE + 0.2e-9) / step) * step       # see timing_deck
    body = ("\n".join(lines) + "\n.control\nop\n" + "\n".join(lets) +
            "\ntran {:.3e} {:.9e}\n".format(step, tstop) + "\n".join(meas) +
            ("\ntran 100p {:.3e}\n".format(DYN_LEAK_WIN[1] + 1e-9) + "\n".join(dyn) if dyn else "") +
            ("\noption method=gear\ntran 1e-9 {:.3e} 0 {:.3e}\n".format(SEQ_STOP, SEQ_STOP / 50) + "\n".join(seq) if seq else "") + "\n.endc\n")
    return StaticDeck(sim.Deck(name, body, section, temp), caps, leaks, vdd, held)


def parse_static(sd: StaticDeck, res: dict[str, float]):
    """-> caps {cell: {pin: (rise pF, fall pF)}}, leak {cell: [(state, nW)]}."""
    caps: dict = {}
    leak: dict = {}
    for cell, pin, m in sd.caps:
        qr, qf = res.get(f"{m}_r"), res.get(f"{m}_f")
        if qr is None or qf is None or math.isnan(qr) or math.isnan(qf):
            raise RuntimeError(f"{sd.deck.name}: pin cap of {cell}/{pin} not measured")
        caps.setdefault(cell, {})[pin] = (-qr / sd.vdd * 1e12, qf / sd.vdd * 1e12)
    # clock-high states of precharged cells: the DC reading where every output still
    # holds its evaluated value at SEQ_STOP, else the DYN_LEAK_WIN average (see static_deck)
    lost = {m for m, q, v in sd.held if res.get(q) is None or math.isnan(res[q]) or (res[q] > sd.vdd / 2) != v}
    if lost:        # said, not silent: a cell expected to hold its evaluation shows up here
        print(f"  note: {sd.deck.name}: {len(lost)} clock-high state(s) do not hold at DC; "
              f"their leakage is the {DYN_LEAK_WIN[0] * 1e9:.0f}-{DYN_LEAK_WIN[1] * 1e9:.0f} ns average", flush=True)
    for cell, st, m in sd.leaks:
        sign = -1.0 if m.startswith("-") else 1.0       # transient averages are of i(supply) itself
        i = res.get(m.lstrip("-") + ("w" if m.lstrip("-") in lost else ""))
        if i is None or math.isnan(i):
            raise RuntimeError(f"{sd.deck.name}: leakage of {cell} {st} not measured")
        i *= sign
        if abs(i) < LEAK_ABSTOL:        # below the solver's current tolerance: zero
            i = 0.0
        if i < 0:                       # a supply cannot absorb power in a DC state
            raise RuntimeError(f"{sd.deck.name}: negative leakage {i} A for {cell} {st}")
        leak.setdefault(cell, []).append((st, i * sd.vdd * 1e9))
    return caps, leak


# ---------------------------------------------------------------- latch constraints

T_OPEN = 0.1e-9      # s, precharged cells: the clock opens here (after a precharge from t = 0)


@dataclass
class ConstraintPoint:
    """One (data pin, setup|hold, data edge, clock slew, data slew) entry swept
    over data-to-clock offsets.  offset > 0 means: for setup, the data 50 %
    crossing comes that long *before* the clock's falling 50 % crossing; for
    hold, that long *after* it."""
    cell: CharCell
    net: Netlist
    pin: str
    kind: str            # 'setup_falling' | 'hold_falling' | 'setup_rising' (precharged cells)
    edge: str            # 'rise' | 'fall' (data edge: rise_constraint | fall_constraint)
    side: dict           # other data inputs, a state in which `pin` controls the output
    clk_slew: float
    data_slew: float
    offsets: list[float]  # ns
    out: str = ""


@dataclass
class ConstraintDeck:
    deck: sim.Deck
    points: list[ConstraintPoint]
    vdd: float
    names: list[list[str]]
    ref: list[str]


def constraint_deck(name: str, points: list[ConstraintPoint], corner: str, tmax_ns: float,
                    res_ns: float, delay_ns: float = 0.0) -> ConstraintDeck:
    """Setup/hold of latch cells by bisection, every point of the deck at once in one
    ngspice process (one cell instance per point; between transients a `.control`
    program moves each point's data edge with `alter` and narrows its bracket).

    The clock is high (transparent) with the data at its old value, then falls once
    (50 % at tC); the data pin moves to its new value at tC - offset (setup) or
    tC + offset (hold).  Output load CAP_LOAD.  Pass criteria (the kit's
    violation_delay_degrade_pct is 10):
      setup: the output reaches the new value, and the data->output delay is at
             most 1.1 x the transparent delay (the reference run: data 1 ns before
             the bracket's upper end, or 3 cell delays for a slow cell);
      hold:  the output keeps the old value within 10 % of VDD to the end.
    With a slow input the reference delay can be near zero or negative (the output
    crosses before the input's midpoint); the delay the 10 % is taken of is then at
    least 10 % of the triggering edge's 20-80 % transition.
    Transients, the same for every point: setup: reference, upper end (must pass),
    lower end (must fail), then bisection; hold: upper end, lower end, bisection;
    enough bisection steps to bring the widest bracket of the deck under res_ns.
    A pass/fail boundary is assumed single (monotonic in the offset: data that
    arrive earlier for setup, or change later for hold, never do worse); the ends
    are checked.  The answer is the bracket's upper (passing) end.

    Precharged cells (CharCell.is_dynamic) start with the clock low (precharge)
    and open it at T_OPEN, so the output has evaluated the old data before the
    data moves.  Their `setup_rising` points (the data edge away from eval_edge)
    check against a clock *rise*: the clock opens with the old data (output at its
    old value), closes (precharge, output held), and opens again at tC; the data
    moves at tC - offset.  Pass: the output reaches the new value and the
    clock->output delay is at most 1.1 x the reference."""
    section, temp, vdd = sim.CORNERS[corner]
    h = vdd / 2
    kinds = {p.kind for p in points}
    if len(kinds) != 1:
        raise ValueError(f"{name}: one constraint kind per deck, got {sorted(kinds)}")
    kind = kinds.pop()
    rising = kind == "setup_rising"
    setup = kind.startswith("setup")
    brackets = [(min(p.offsets), max(p.offsets)) for p in points]
    # runs before the bisection: (setup: the reference,) the upper end, the lower end
    n_pre = 3 if setup else 2
    n_bis = max(math.ceil(math.log2(max((hi - lo) / res_ns, 1.0))) for lo, hi in brackets)
    # the reference run's data come `ref` ns before the bracket's upper end: 1 ns, or
    # three evaluations of a slow cell (a comparator with keeper needs over 1.4 ns)
    ref = max(1.0, 3 * delay_ns)
    span = max(max(abs(lo), abs(hi) + (ref if setup else 0.0)) for lo, hi in brackets) * 1e-9
    trc = max(_ramp(0, p.clk_slew) for p in points)
    trd = max(_ramp(0, p.data_slew) for p in points)
    # each evaluation (and the output after the last data edge) gets 1 ns, or three
    # times the cell's longest probed delay (delay_ns) for a slow cell: a comparator's
    # evaluation takes ~1.2 ns at tt, and one cut short leaves the output where it was
    lead = max(1.0e-9, 3 * delay_ns * 1e-9)
    tail = max(1.5e-9, 3 * delay_ns * 1e-9)
    t_close = T_OPEN + trc + lead                       # setup_rising: first evaluation ends
    t0 = t_close + trc if rising else 0.2e-9 + trc
    tC = t0 + trd + span + lead
    tEnd = tC + trc + span + trd + tail
    lines = [f".include {p}" for p in sorted({str(Path(p.net.path).resolve()) for p in points})]
    lines += [f"VHI vhi 0 {vdd}", "VLO vlo 0 0"]
    meas, init, names = [], [], []
    rule = []            # per point: (data source, edge start of an offset (s) as an ngspice expression)
    for k, pt in enumerate(points):
        c = pt.cell
        out = pt.out or c.outputs[0]
        old = pt.edge == "fall"
        q_old = c.output_value(out, {**pt.side, pt.pin: old})
        q_new = c.output_value(out, {**pt.side, pt.pin: not old})
        if q_old == q_new:
            raise ValueError(f"{c.name}: {pt.pin} does not control {out} under {pt.side}")
        tr_c, tr_d = _ramp(0, pt.clk_slew), _ramp(0, pt.data_slew)
        a, b = (vdd, 0) if old else (0, vdd)
        nets = {"VGND": "0", "VNB": "0", "VPWR": "vhi", "VPB": "vhi"}
        for q in c.inputs:
            nets[q] = f"d{k}" if q == pt.pin else ("vhi" if pt.side.get(q) else "vlo")
        nets[c.clock] = f"k{k}"
        for o in c.outputs:
            nets[o] = f"o{k}" if o == out else f"x{k}_{o}"
            lines.append(f"C{k}_{o} {nets[o]} 0 {CAP_LOAD * 1e-12:.6e}")
        if rising:          # low, open (old data), close, open at tC
            ck = [(0, 0), (T_OPEN, 0), (T_OPEN + tr_c, vdd), (t_close, vdd), (t_close + tr_c, 0),
                  (tC - tr_c / 2, 0), (tC + tr_c / 2, vdd)]
        elif c.is_dynamic:  # low (precharge), open, close at tC
            ck = [(0, 0), (T_OPEN, 0), (T_OPEN + tr_c, vdd), (tC - tr_c / 2, vdd), (tC + tr_c / 2, 0)]
        else:               # a latch: open from the start, close at tC
            ck = [(0, vdd), (tC - tr_c / 2, vdd), (tC + tr_c / 2, 0)]
        lines.append(f"Vk{k} k{k} 0 PWL(" + " ".join(f"{t:.6e} {v}" for t, v in ck) + ")")
        # the data edge: a PULSE whose delay (start of the ramp) the control program alters
        lines.append(f"Vd{k} d{k} 0 PULSE({a} {b} {tC:.6e} {tr_d:.6e} {tr_d:.6e} 1 2)")
        lines.append(instance(f"c{k}", pt.net, nets))
        # data 50 % crossing at tC -+ offset: ramp start = that - tr_d / 2
        sign = "-" if setup else "+"
        rule.append((f"vd{k}", a, b, tr_d, f"{tC - tr_d / 2:.9e} {sign} off{k} * 1e-9"))
        m = f"k{k}"
        # the output's crossing towards the new value, counted from the clock's second
        # rise (setup_rising) or the start of this run's data ramp (t{k}): the output's
        # initial state (an operating point with the clock low) can cross before
        to = "rise" if q_new else "fall"
        if rising:          # clock (second rise) -> output
            dq = (f"meas tran {m}_dq trig v(k{k}) val={h} rise=2 targ v(o{k}) val={h} {to}=1 "
                  f"td={tC - tr_c / 2:.6e}")
        else:
            dq = f"meas tran {m}_dq trig v(d{k}) val={h} {pt.edge}=1 targ v(o{k}) val={h} {to}=1 td=$&t{k}"
        meas.append([dq, f"meas tran {m}_end find v(o{k}) at={tEnd - 1e-12:.6e}",
                     f"meas tran {m}_mx max v(o{k}) from={tC:.6e} to={tEnd - 1e-12:.6e}",
                     f"meas tran {m}_mn min v(o{k}) from={tC:.6e} to={tEnd - 1e-12:.6e}"])
        lo, hi = brackets[k]
        # const-plot state of the point; a failed `meas` leaves its vector undefined in
        # the run's plot, so the lookup falls through to these sentinels (= fail)
        init += [f"let lo{k} = {lo!r}", f"let hi{k} = {hi!r}", f"let off{k} = 0", f"let ok{k} = 0",
                 f"let err{k} = 0", f"let dref{k} = 0", f"let lim{k} = 0", f"let {m}_dq = -1",
                 f"let {m}_end = -1e3", f"let {m}_mx = 1e3", f"let {m}_mn = -1e3"]
        want = vdd if q_new else 0.0
        # a delay was measured: the sentinel is -1 s, a real delay (negative with a slow
        # input ramp: the output can cross before the input's midpoint) is ns
        measured = f"({m}_dq gt -0.5)"
        # the output's logic level, one-sided: a held output can sit beyond the rail (the
        # mutual comparator's Y at 1.98 V of 1.8 after the clock fell)
        reached = f"({m}_end gt {0.9 * vdd})" if q_new else f"({m}_end lt {0.1 * vdd})"
        if setup:
            okx = f"{reached} and {measured} and ({m}_dq le const.dref{k} + const.lim{k})"
        else:
            okx = f"({m}_mx lt {0.1 * vdd})" if not q_old else f"({vdd} - {m}_mn lt {0.1 * vdd})"
        # allowed push-out: the kit's 10 % of the reference delay, with that delay taken
        # as at least 10 % of the triggering edge's 20-80 % transition: with a slow input
        # the reference delay is near zero or negative (anto_1 at ff, 1.5 ns data: -4 ps)
        # and 10 % of it is no tolerance at all; the floor (15 ps of delay for a 1.5 ns
        # ramp) stays below the delays of the normal case, where the kit's rule holds
        slew = 0.1 * (pt.clk_slew if rising else pt.data_slew) * 1e-9
        names.append((m, okx, want, reached, measured, slew))
    step = float(f"{tmax_ns * 1e-9:.3e}")
    tstop = math.ceil((tEnd + 0.2e-9) / step) * step
    ctl = ["setplot const"] + init
    runs = n_pre + n_bis
    for r in range(runs):
        ctl.append(f"* run {r + 1}/{runs}")
        ctl.append("setplot const")
        for k, (lo, hi) in enumerate(brackets):
            if r < n_pre:
                expr = {0: f"hi{k} + {ref!r}", 1: f"hi{k}", 2: f"lo{k}"}[r + (0 if setup else 1)]
            else:
                expr = f"(lo{k} + hi{k}) / 2"
            src, a, b, tr_d, start = rule[k]
            ctl += [f"let off{k} = {expr}", f"let t{k} = {start}",
                    f"alter @{src}[pulse] = [ {a} {b} $&t{k} {tr_d:.6e} {tr_d:.6e} 1 2 ]"]
        ctl.append(f"tran {step:.3e} {tstop:.9e}")
        for k, (m, okx, want, reached, measured, slew) in enumerate(names):
            ctl += meas[k]
            phase = r + (0 if setup else 1)
            if phase == 0:           # the reference: the transparent delay, output reached
                ctl += [f"let const.err{k} = {reached} and {measured} ? const.err{k} : 1",
                        f"let const.dref{k} = {m}_dq",
                        f"let const.lim{k} = 0.1 * (const.dref{k} gt {slew:.6e} ? const.dref{k} : {slew:.6e})"]
            ctl.append(f"let const.ok{k} = {okx}")
            if phase == 1:           # the upper end must pass
                ctl.append(f"let const.err{k} = (const.err{k} eq 0) and (const.ok{k} eq 0) ? 2 : const.err{k}")
            elif phase == 2:         # the lower end must fail
                ctl.append(f"let const.err{k} = (const.err{k} eq 0) and (const.ok{k} ne 0) ? 3 : const.err{k}")
            elif phase > 2:
                ctl += [f"let const.hi{k} = const.ok{k} ne 0 ? const.off{k} : const.hi{k}",
                        f"let const.lo{k} = const.ok{k} ne 0 ? const.lo{k} : const.off{k}"]
        ctl.append("destroy all")
    ctl.append("setplot const")
    for k in range(len(points)):
        ctl += [f"echo b{k}_lo = $&lo{k}", f"echo b{k}_hi = $&hi{k}", f"echo b{k}_err = $&err{k}",
                f"echo b{k}_dref = $&dref{k}"]
    body = "\n".join(lines) + "\n.control\n" + "\n".join(ctl) + "\n.endc\n"
    save = measured_vectors(ctl)          # memory (see sim.Deck.save)
    return ConstraintDeck(sim.Deck(name, body, section, temp, save=save), points, vdd, [n[0] for n in names], [])


CONSTRAINT_ERRORS = {1: "no transparent reference delay (output not reached with the data early)",
                     2: "largest offset fails: sweep range too small",
                     3: "smallest offset passes: sweep range too small"}


class BracketMiss(NotSettled):
    """Some points' answers lie outside their brackets (`missed`: point index ->
    error code 2 or 3); the others are answered (`brackets`, None where missed)."""

    def __init__(self, msg: str, brackets: list, missed: dict):
        super().__init__(msg)
        self.brackets, self.missed = brackets, missed


def parse_constraint(cd: ConstraintDeck, res: dict[str, float]) -> list[tuple[float, float]]:
    """Per point: the final bracket (last failing offset, first passing offset) in ns;
    the constraint is its upper end.  A point whose reference did not evaluate raises
    RuntimeError; points whose answer lies outside the bracket raise BracketMiss
    (the caller may widen those brackets and run them again)."""
    out, missed, msgs = [], {}, []
    for k, pt in enumerate(cd.points):
        lo, hi, err = (res.get(f"b{k}_{x}") for x in ("lo", "hi", "err"))
        if lo is None or hi is None or err is None:
            raise RuntimeError(f"{cd.deck.name}: point {k} ({pt.cell.name} {pt.pin} {pt.kind}) has no result")
        what = (f"{cd.deck.name}: {pt.cell.name} {pt.pin} {pt.kind} {pt.edge} clk {pt.clk_slew} "
                f"data {pt.data_slew}: {CONSTRAINT_ERRORS.get(int(err), err)}")
        if err == 1:
            raise RuntimeError(what)
        if err:
            missed[k] = int(err)
            msgs.append(what)
            out.append(None)
        else:
            out.append((lo, hi))
    if missed:
        raise BracketMiss(f"{len(missed)} point(s) outside the bracket, first: {msgs[0]}", out, missed)
    return out
