"""Energy per evaluation at 1.8 V tt: every logic cell of the library beside
the nearest sky130_fd_sc_hd cell (or static equivalent built from kit cells),
measured by one bench in one ngspice run per row.

    .venv/bin/python bench/energy/energy.py [-j 2] [--cells NAME ...]
    (make energy)  ->  reports/energy.md, reports/energy.json

The bench (the definition reports/energy.md states):
  * corner tt_025C_1v80 (tt models, 25 C, VDD = 1.80 V); our cells from a Magic
    extraction with parasitic C of our GDS, the kit cells from a Magic extraction
    with parasitic C of the kit's own GDS (ixant.char.characterize.extract_all,
    the characterizer's extraction, used for both);
  * one deck per row holding our cell and its reference, each on its own VPWR
    source (VPWR and VPB tied), each with its own copies of the input and clock
    sources (same waveforms), each output loaded with 5 fF to ground;
  * clocking as bench/ant/tb.py: period T, CLK low in the first half (precharge),
    high in the second (evaluation); a second clock CLKB, its complement, is the
    phase that launches the inputs: they change T_IN after CLK falls (= CLKB
    rises), ramp IN_RAMP; CLK edges CLK_EDGE 0-100 %;
  * inputs: NCYC seeded random vectors over the cell's true inputs (complement
    pins X_N follow X); the kit reference gets the same vectors at the same
    instants (a new vector every T);
  * energy per cycle = VDD x (charge drawn from the domain's VPWR source over
    NCYC cycles, after WARM warm-up cycles) / NCYC;
  * clock-pin and input-pin energy, listed separately: VDD x the charge each
    source delivers into the pin during its rising edges (what a CMOS driver
    draws from its own supply to charge the pin), per cycle;
  * complement inputs (antxor2, antsum): driven by two extracted ixant12__inv_1
    on their own supply domain, listed separately and added in "ours + inv";
  * every evaluated / settled output is checked against the function
    (0.1 / 0.9 VDD); a row with a wrong sample is reported as such.
"""
from __future__ import annotations

import argparse
import itertools
import json
import random
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "bench" / "ant"), str(ROOT / "bench" / "cmp")]

from ixant import sim  # noqa: E402
from ixant.cells import BY_NAME, SPECS  # noqa: E402
from ixant.char import libview  # noqa: E402
from ixant.char.arcs import CharCell, from_spec  # noqa: E402
from ixant.char.characterize import extract_all  # noqa: E402
from ixant.char.function import parse, states  # noqa: E402
from ixant.check.tools import HD_GDS  # noqa: E402
from ixant.writers.gds import write_gds  # noqa: E402
import tb  # noqa: E402   (bench/ant/tb.py: clocks and input PWL of the ANT benches)
import cmptb  # noqa: E402  (bench/cmp/cmptb.py: return-to-zero inputs of eq4nf)

OUT = ROOT / "build" / "energy"
CORNER = "tt_025C_1v80"
CLOAD = 5e-15               # F, output load of every circuit (the bench load)
NCYC = 64                   # measured cycles
WARM = 2                    # cycles before the measurement window
SEED = 1
CLK_EDGE = 40e-12           # 0-100 % (bench/ant/tb.py default)
IN_RAMP = 40e-12            # 0-100 %
T_IN = 60e-12               # input change after CLK falls
EDGE_WIN = 60e-12           # charge of a rising edge is integrated over ramp + this
# Period: the ANT cells' target clock at tt (2 GHz, issue 4), the comparators'
# operating clock at tt (bench/cmp/cmptb.py T_OP, which the margin benches run at);
# static cells at the ANT clock.
T_ANT, T_CMP = 500e-12, cmptb.T_OP[CORNER]
KIT = "sky130_fd_sc_hd__"

# Reference circuits built from kit cells, by our cell's base name: a list of
# (kit cell, {kit pin: net}); nets named after our true inputs are the shared
# input nets, "OUT" is the output (5 fF), others are internal.  Single-cell
# references give no pin map: it is found by matching the functions.
REF = {
    "antand2": [(KIT + "and2_1", None)],
    "antmaj3": [(KIT + "maj3_1", None)],
    "antxor2": [(KIT + "xor2_1", None)],
    "antsum": [(KIT + "xor2_1", None)],
    # the 2x drives beside the kit's 2x cells (looked up by the full name before the base name)
    "antxor2_2": [(KIT + "xor2_2", None)],
    "antmaj3_2": [(KIT + "maj3_2", None)],
    # the full o cell has two outputs: GO = GH + GL.PH beside a21o_1 (X = A1.A2 + B1),
    # PO = PH.PL beside and2_1 (the kit has no single cell with both)
    "anto": [(KIT + "a21o_1", {"A1": "GL", "A2": "PH", "B1": "GH", "X": "OUT_GO"}),
             (KIT + "and2_1", {"A": "PH", "B": "PL", "X": "OUT_PO"})],
    "antog": [(KIT + "a21o_1", None)],
    # equality (Y = 1 when A != B): four xnor2 (1 when a bit pair is equal) into a
    # nand4 (0 only when every pair is equal): the same function and polarity, no
    # inverter.  (xor2 + nor4 / xnor2 + and4 give the complement, Y = A == B.)
    **{k: [(KIT + "xnor2_1", {"A": f"A{i}", "B": f"B{i}", "Y": f"x{i}"}) for i in range(4)] +
          [(KIT + "nand4_1", {"A": "x0", "B": "x1", "C": "x2", "D": "x3", "Y": "OUT"})]
       for k in ("eq4", "eq4nf", "eq4k")},
    # mutual (Y = 1 unless all D equal): and4 (all 1) and nor4 (all 0) into a nor2
    "mutual4": [(KIT + "and4_1", {"A": "D0", "B": "D1", "C": "D2", "D": "D3", "X": "all1"}),
                (KIT + "nor4_1", {"A": "D0", "B": "D1", "C": "D2", "D": "D3", "Y": "all0"}),
                (KIT + "nor2_1", {"A": "all1", "B": "all0", "Y": "OUT"})],
}
# the kit cell's stages for the path delay (libview.path_delay)
STAGES = {
    "eq4": [[KIT + "xnor2_1"], [KIT + "nand4_1"]],
    "mutual4": [[KIT + "and4_1", KIT + "nor4_1"], [KIT + "nor2_1"]],
}
STAGES["eq4nf"] = STAGES["eq4k"] = STAGES["eq4"]
STAGES["anto"] = [[KIT + "a21o_1", KIT + "and2_1"]]
COMPLEMENT_INV = "ixant12__inv_1"


def base(name: str) -> str:
    return name.replace("ixant12__", "").rsplit("_", 1)[0]


def true_inputs(spec) -> list[str]:
    return [p for p in spec.inputs if not (p.endswith("_N") and p[:-2] in spec.inputs)]


def out_net(spec, out: str) -> str:
    """Reference network net of one of our outputs: OUT, or OUT_<pin> for a cell with
    several outputs."""
    return "OUT" if len(spec.outputs) == 1 else f"OUT_{out}"


def our_fn(spec, out: str | None = None):
    """f(true-input values) of an output (default the first) with complement pins derived."""
    f = parse(spec.function[out or spec.outputs[0]])

    def fn(v):
        env = dict(v)
        for p in spec.inputs:
            if p not in env:
                env[p] = not env[p[:-2]]
        return f.eval(env)
    return fn


# --------------------------------------------------------------------------- references
@dataclass
class KitCell:
    name: str
    inputs: list[str]
    output: str
    fn: object                  # Expr


def kit_cell(name: str) -> KitCell:
    v = libview.kit_view(name, CORNER)
    (out, f), = v.functions.items()
    return KitCell(name, list(v.caps), out, parse(f))


def reference(spec) -> tuple[list[tuple[str, dict]], str]:
    """The reference circuit (kit cell, {pin: net}) of a cell and a note, or ([], why)."""
    b = base(spec.name)
    ref = REF.get(spec.name.replace("ixant12__", ""), REF.get(b))
    if ref is None and spec.kit_cell:
        ref = [(spec.kit_cell, None)]
    if not ref:
        return [], "no kit reference defined"
    fn, ins = our_fn(spec), true_inputs(spec)
    if len(ref) == 1 and ref[0][1] is None and len(spec.outputs) == 1:
        k = kit_cell(ref[0][0])
        if len(k.inputs) != len(ins):
            return [], f"{k.name} has {len(k.inputs)} inputs, ours {len(ins)}"
        for perm in itertools.permutations(ins):
            m = dict(zip(k.inputs, perm))
            if all(k.fn.eval({kp: v[m[kp]] for kp in k.inputs}) == fn(v) for v in states(ins)):
                return [(k.name, {**m, k.output: "OUT"})], ""
        return [], f"{k.name} does not compute {spec.function} under any pin order"
    # composite: check the gate network's function against ours in Python first
    cells = {n: kit_cell(n) for n, _ in ref}
    for v in states(ins):
        nets = dict(v)
        for n, pm in ref:            # listed in topological order
            k = cells[n]
            outn = pm[k.output]
            nets[outn] = k.fn.eval({kp: nets[pm[kp]] for kp in k.inputs})
        for o in spec.outputs:
            if nets[out_net(spec, o)] != our_fn(spec, o)(v):
                return [], f"reference network does not compute {o} = {spec.function[o]} at {v}"
    return ref, ""


# --------------------------------------------------------------------------- deck
@dataclass
class Domain:
    """Instances on one VPWR source."""
    name: str
    insts: list[tuple[str, dict]] = field(default_factory=list)     # (subckt, {port: net})


@dataclass
class Row:
    cell: str
    ref: list
    note: str = ""
    T: float = T_ANT
    clocked: bool = False
    rz: bool = False
    vecs: list = field(default_factory=list)
    res: dict = field(default_factory=dict)


def _edges(values: list[int], T: float, t_in: float, ramp: float, rz: bool = False) -> list[tuple[float, float]]:
    """(start, end) of the rising edges of an input waveform (tb.pwl / cmptb.rz_pwl)."""
    out, prev = [], 0 if rz else values[0]
    for k, v in enumerate(values):
        if rz:
            if v:
                t = k * T + T / 2 + t_in
                out.append((t, t + ramp))
            continue
        if v and not prev:
            t = k * T + t_in
            out.append((t, t + ramp))
        prev = v
    return out


def deck(name: str, domains: list[Domain], sources: list[tuple[str, str, list]], outs: list[tuple[str, str, object]],
         defs: list[str], T: float, ncyc: int, vdd: float, section: str, temp: float, tstep: str = "1p",
         warm: int = WARM) -> sim.Deck:
    """sources: (name, node, rising edges (start, end)) with their PWL text set by the
    caller in `defs`; outs: (meas name, node, sample times).  Measures:
      q_<domain>  charge (C) drawn by each domain's VPWR source over the window
      qs_<src>_<k> charge each source delivers in its k-th rising edge in the window."""
    t0, t1 = warm * T, (warm + ncyc) * T
    lines = list(defs)
    meas = []
    for d in domains:
        lines.append(f"VDD_{d.name} vdd_{d.name} 0 {vdd}")
        for i, (sub, nets) in enumerate(d.insts):
            lines.append(f"X{d.name}_{i} " + " ".join(nets) + f" {sub}")
        meas.append(f"meas tran q_{d.name} integ i(VDD_{d.name}) from={t0:.6e} to={t1:.6e}")
    for src, node, edges in sources:
        for k, (a, b) in enumerate(e for e in edges if t0 <= e[0] < t1):
            meas.append(f"meas tran qs_{src}_{k} integ i(V{src}) from={a:.6e} to={b + EDGE_WIN:.6e}")
    for m, node, times in outs:
        for k, t in enumerate(times):
            meas.append(f"meas tran {m}_{k} find v({node}) at={t:.6e}")
    tstop = t1 + T / 2
    body = "\n".join(lines) + f"\n.tran {tstep} {tstop:.6e}\n.control\nrun\n" + "\n".join(meas) + "\n.endc\n"
    return sim.Deck(name, body, section, temp)


def _ordered(ports: list[str], nets: dict[str, str], sup: str) -> list[str]:
    fixed = {"VPWR": sup, "VPB": sup, "VGND": "0", "VNB": "0"}
    missing = [p for p in ports if p not in nets and p not in fixed]
    if missing:
        raise ValueError(f"no net for ports {missing}")
    return [fixed.get(p, nets.get(p)) for p in ports]


def row_deck(row: Row, nets: dict, vdd: float, section: str, temp: float) -> tuple[sim.Deck, dict]:
    """Deck for one row: domains dut (our cell), cinv (complement inverters), ref (kit)."""
    spec = BY_NAME[row.cell]
    T, ins = row.T, true_inputs(spec)
    vecs = row.vecs
    defs = [f".include {nets[n].path.resolve()}" for n in sorted({row.cell, *[c for c, _ in row.ref]} |
                                                                 ({COMPLEMENT_INV} if set(spec.inputs) - set(ins) else set()))]
    sources, outs = [], []
    doms = []
    info = {"sources": {}}
    # ---- our cell
    dn = {p: f"d_{p}" for p in ins}
    for p in ins:
        vals = [int(v[p]) for v in vecs]
        src = cmptb.rz_pwl(vals, vdd, T, T_IN, IN_RAMP) if row.rz else tb.pwl(vals, vdd, T, T_IN, IN_RAMP)
        defs.append(f"Vd_{p} d_{p} 0 {src}")
        sources.append((f"d_{p}", f"d_{p}", _edges(vals, T, T_IN, IN_RAMP, row.rz)))
        info["sources"][f"d_{p}"] = "dut_in"
    dut = Domain("dut")
    cinv = Domain("cinv")
    for p in spec.inputs:
        if p not in dn:                              # complement pin: an inverter of the true input
            dn[p] = f"d_{p}"
            ip = nets[COMPLEMENT_INV].ports
            cinv.insts.append((COMPLEMENT_INV, _ordered(ip, {"A": f"d_{p[:-2]}", "Y": f"d_{p}"}, "vdd_cinv")))
    pins = dict(dn)
    if spec.clock:
        # the DUT's clock (own source: its pin energy) and the launching phase CLKB
        defs.append(tb.clock("Vclk_d", "clk_d", vdd, T, CLK_EDGE))
        defs.append(tb.clock("Vclkb", "clkb", vdd, T, CLK_EDGE, inverted=True))
        pins[spec.clock] = "clk_d"
        rises = [(k * T + T / 2 - CLK_EDGE / 2, k * T + T / 2 + CLK_EDGE / 2) for k in range(WARM + row_ncyc(row) + 1)]
        sources.append(("clk_d", "clk_d", rises))
        info["sources"]["clk_d"] = "dut_clk"
    for o in spec.outputs:
        pins[o] = f"d_{out_net(spec, o).lower()}"
        defs.append(f"CL_d_{o} {pins[o]} 0 {CLOAD}")
    dut.insts.append((row.cell, _ordered(nets[row.cell].ports, pins, "vdd_dut")))
    doms.append(dut)
    if cinv.insts:
        doms.append(cinv)
    # evaluated value: clocked, just before CLK falls; static, just before the next input change
    K = WARM + row_ncyc(row)          # vectors 0..K-1 are applied and sampled inside the run
    if spec.clock:
        t_eval = [(k + 1) * T - CLK_EDGE / 2 - 2e-12 for k in range(K)]
    else:
        t_eval = [(k + 1) * T + T_IN - 1e-12 for k in range(K)]
    for o in spec.outputs:
        outs.append((f"yd_{o}", pins[o], t_eval))
    # ---- reference
    if row.ref:
        ref = Domain("ref")
        for p in ins:
            vals = [int(v[p]) for v in vecs]
            defs.append(f"Vr_{p} r_{p} 0 {tb.pwl(vals, vdd, T, T_IN, IN_RAMP)}")
            sources.append((f"r_{p}", f"r_{p}", _edges(vals, T, T_IN, IN_RAMP)))
            info["sources"][f"r_{p}"] = "ref_in"
        for sub, pm in row.ref:
            rn = {kp: (f"r_{n.lower()}" if n.startswith("OUT") else f"r_{n}") for kp, n in pm.items()}
            ref.insts.append((sub, _ordered(nets[sub].ports, rn, "vdd_ref")))
        doms.append(ref)
        for o in spec.outputs:
            node = f"r_{out_net(spec, o).lower()}"
            defs.append(f"CL_r_{o} {node} 0 {CLOAD}")
            outs.append((f"yr_{o}", node, [(k + 1) * T + T_IN - 1e-12 for k in range(K)]))
    d = deck(f"energy_{short(row.cell)}", doms, sources, outs, defs, T, row_ncyc(row), vdd, section, temp,
             tstep="1p" if T <= 1e-9 else "4p")
    return d, info


def row_ncyc(row: Row) -> int:
    return len(row.vecs) - WARM - 1


def parse_row(row: Row, m: dict, info: dict, vdd: float) -> dict:
    spec = BY_NAME[row.cell]
    n = row_ncyc(row)
    fns = {o: our_fn(spec, o) for o in spec.outputs}
    r = {"cell": row.cell, "T_ps": row.T * 1e12, "cycles": n}

    def e(q):   # J per cycle from a charge (C) drawn from a source: the source's current is negative
        return -q * vdd / n

    r["e_dut_fj"] = e(m["q_dut"]) * 1e15
    if "q_cinv" in m:
        r["e_cinv_fj"] = e(m["q_cinv"]) * 1e15
    pin_e = {"dut_in": 0.0, "dut_clk": 0.0, "ref_in": 0.0}
    kinds = {k.lower(): v for k, v in info["sources"].items()}    # measure names come back lower case
    for k, v in m.items():
        if k.startswith("qs_"):
            src = k[3:].rsplit("_", 1)[0]
            pin_e[kinds[src]] += e(v) * 1e15
    r["e_dut_in_fj"], r["e_clk_fj"] = pin_e["dut_in"], pin_e["dut_clk"]
    r["wrong_dut"] = wrong_samples(row, m, "yd", fns, vdd)
    if row.ref:
        r["e_ref_fj"] = e(m["q_ref"]) * 1e15
        r["e_ref_in_fj"] = pin_e["ref_in"]
        r["wrong_ref"] = wrong_samples(row, m, "yr", fns, vdd)
    return r


def wrong_samples(row: Row, m: dict, tag: str, fns: dict, vdd: float) -> int:
    """Measured vectors where any output is not at its function's value (0.1 / 0.9 VDD)."""
    wrong = 0
    for k, v in enumerate(row.vecs[:WARM + row_ncyc(row)]):
        if k < WARM:
            continue
        for o, fn in fns.items():
            y = m.get(f"{tag}_{o}_{k}".lower())
            if y is None or (y < 0.9 * vdd if fn(v) else y > 0.1 * vdd):
                wrong += 1
                break
    return wrong


def cycle_energy(net, in_pin: str, out_pin: str, cases: list[tuple[float, float]], workdir: Path,
                 T: float = 4e-9, corner: str = CORNER) -> list[float]:
    """VPWR energy (J) of an inverting single-input cell over one output 0->1->0
    cycle (input 1 -> 0 -> 1), measured by this bench's deck(): each case
    (input 20-80 % slew s, load F) is its own supply domain in one deck."""
    section, temp, vdd = sim.CORNERS[corner]
    doms, defs = [], [f".include {Path(net.path).resolve()}"]
    for i, (slew, cl) in enumerate(cases):
        ramp = slew / 0.6                       # 0-100 % of a linear ramp
        defs.append(f"Vi{i} i{i} 0 {tb.pwl([1, 0, 1], vdd, T, T_IN, ramp)}")
        defs.append(f"CL{i} o{i} 0 {cl}")
        doms.append(Domain(f"c{i}", [(net.subckt, _ordered(net.ports, {in_pin: f"i{i}", out_pin: f"o{i}"}, f"vdd_c{i}"))]))
    # window: from T (input still high, output settled low) to 3T (after the 0->1->0 cycle)
    d = deck("inv_cycle", doms, [], [], defs, T, 2, vdd, section, temp, tstep="0.5p", warm=1)
    m = sim.run(d, workdir)
    return [-m[f"q_c{i}"] * vdd for i in range(len(cases))]


# --------------------------------------------------------------------------- rows
def make_rows(names: list[str] | None = None) -> list[Row]:
    rows = []
    for s in SPECS:
        if not s.is_logic or (names and s.name not in names):
            continue
        ref, note = reference(s)
        ins = true_inputs(s)
        rnd = random.Random(f"{SEED}:{s.name}")
        T = T_CMP if s.cdl == "cmp.cdl" else T_ANT
        vecs = [{p: rnd.randrange(2) for p in ins} for _ in range(WARM + NCYC + 1)]
        rows.append(Row(s.name, ref, note, T, bool(s.clock), base(s.name) == "eq4nf", vecs))
    return rows


def run(rows: list[Row], jobs: int) -> list[dict]:
    section, temp, vdd = sim.CORNERS[CORNER]
    OUT.mkdir(parents=True, exist_ok=True)
    gds = OUT / "ixant12.gds"
    write_gds([s.build() for s in SPECS], gds)
    ours = sorted({r.cell for r in rows} | {COMPLEMENT_INV})
    kit = sorted({c for r in rows for c, _ in r.ref})
    items = [(from_spec(BY_NAME[n]), gds) for n in ours]
    items += [(CharCell(k, [], [], {}, 0.0), HD_GDS) for k in kit]
    nets = extract_all(items, OUT / "extract", jobs)
    built = [row_deck(r, nets, vdd, section, temp) for r in rows]
    res = sim.run_many([d for d, _ in built], OUT / "sim", jobs=jobs)
    return [parse_row(r, m, info, vdd) for r, (d, info), m in zip(rows, built, res)]


# --------------------------------------------------------------------------- report
def side_by_side(row: Row, r: dict) -> dict:
    """Area and tt delay of ours (our Liberty; layout area if the cell is not in it)
    and of the reference (kit Liberty, path delay through its stages)."""
    spec = BY_NAME[row.cell]
    v = libview.read_view(libview.our_lib(CORNER), row.cell, CORNER)
    if v is not None:
        r["area_um2"], r["area_src"] = v.area, "Liberty"
        d = libview.clock_arc(v, spec.clock) if spec.clock else libview.worst_delay(v)
        if d:
            r["delay_ns"], r["delay_arc"] = d.worst, f"{d.related}->{d.pin}"
    else:
        c = spec.build()
        r["area_um2"], r["area_src"] = round(c.width / 200 * c.height / 200, 4), "layout (not in our Liberty)"
    if row.ref:
        r["ref"] = [c for c, _ in row.ref]
        r["ref_area_um2"] = sum(libview.kit_view(c, CORNER).area for c, _ in row.ref)
        stages = STAGES.get(base(row.cell), [[row.ref[0][0]]])
        r["ref_delay_ns"], r["ref_delay_path"] = libview.path_delay(stages, CORNER)
    else:
        r["ref_note"] = row.note
    return r


def _f(x, fmt="{:.1f}"):
    return "-" if x is None else fmt.format(x)


def _ratio(a, b):
    return "-" if a is None or b is None or b == 0 else f"{a / b:.2f}"


def short(n: str) -> str:
    return n.replace("ixant12__", "").replace(KIT, "")


def ref_name(r: dict) -> str:
    if "ref" not in r:
        return "-"
    from collections import Counter
    c = Counter(short(x) for x in r["ref"])
    return " + ".join(f"{k}" if n == 1 else f"{n} x {k}" for k, n in c.items())


def report(results: list[dict], meta: dict) -> str:
    L = ["# Energy per evaluation at 1.8 V (tt) beside sky130_fd_sc_hd", "",
         "Generated by `make energy` (bench/energy/energy.py) in one run; numbers below are",
         "also in reports/energy.json, which the datasheets (lib/datasheets/) quote.", "",
         "## Bench", "",
         f"* Corner tt_025C_1v80: tt models, 25 C, VDD = 1.80 V. Our cells: Magic extraction with",
         "  parasitic C of our layout; kit cells: the same extraction of the kit's own layout",
         "  (`ixant.char.characterize.extract_all`, the characterizer's).",
         "* One ngspice deck per row holds our cell and its reference; each has its own VPWR source",
         "  (VPWR = VPB), its own copies of the input (and clock) sources with identical waveforms,",
         f"  and a {CLOAD * 1e15:.0f} fF load on its output.",
         f"* Clock (clocked cells): period T, CLK low in the first half (precharge), high in the second",
         f"  (evaluation), edges {CLK_EDGE * 1e12:.0f} ps 0-100 %; the inputs are launched by the opposite phase",
         f"  CLKB: they change {T_IN * 1e12:.0f} ps after CLK falls, ramp {IN_RAMP * 1e12:.0f} ps 0-100 % (bench/ant/tb.py).",
         f"  T = {T_ANT * 1e12:.0f} ps (2 GHz, the ANT target) for ANT and static cells, {T_CMP * 1e9:.1f} ns for the comparators",
         "  (their tt operating clock, bench/cmp/margins.py).",
         f"* Inputs: {NCYC} seeded random vectors (Python `random`, seed \"{SEED}:<cell>\") over the cell's true",
         "  inputs, one per cycle; complement pins (X_N) are driven by extracted `ixant12__inv_1` on a",
         "  separate supply (column \"inv\"). The kit reference gets the same vectors at the same instants.",
         "  `eq4nf` needs return-to-zero inputs (its usage rule: pairs equal while CLK is low), so its",
         "  inputs are 0 while CLK is low; its reference gets the plain (non-return-to-zero) vectors.",
         f"* E = VDD x charge drawn from the circuit's VPWR source over the {NCYC} cycles after {WARM}",
         "  warm-up cycles / cycles: for our cell the energy per clock cycle (one evaluation and one",
         "  precharge), for the kit reference the energy per input vector (a new vector every T, the",
         "  same vector repeated in ~1/2^n of the cycles, as for our cell). Includes charging the 5 fF.",
         "* Clock-pin and input-pin energy, listed separately: VDD x the charge each source delivers into",
         f"  the pin during its rising edges (ramp + {EDGE_WIN * 1e12:.0f} ps), per cycle: what a CMOS driver draws",
         "  from its own supply for that pin.",
         "* Every evaluated (ours: before CLK falls) or settled (kit: before the next vector) output is",
         "  checked against the function at 0.1 / 0.9 VDD.",
         "* Area and delay beside: ours from lib/ixant12__tt_025C_1v80.lib (clocked cells: the CLK->out",
         "  arc; area from the layout where the cell is not in the Liberty yet), the kit's from",
         "  sky130_fd_sc_hd__tt_025C_1v80.lib; delays read at 0.05 ns input transition and 5 fF load;",
         "  multi-cell references: the path delay, each stage at the next stage's input capacitance and",
         "  the transition the previous stage produces.",
         "* Static equivalents of the comparators: eq4/eq4nf/eq4k = 4 x xnor2_1 + nand4_1 (Y = 1 when",
         "  A != B, the same polarity; xor2 + nor4 or xnor2 + and4 would compute A == B and need an",
         "  inverter); mutual4 = and4_1 + nor4_1 + nor2_1 (Y = 1 unless all D are equal).",
         "* Cells with two outputs (anto: GO, PO): each output has its own 5 fF and is checked; the",
         "  reference is a21o_1 (GO = GH + GL.PH) beside and2_1 (PO = PH.PL), the same inputs.",
         "", f"Run: {meta['rows']} rows, -j {meta['jobs']}, wall {meta['wall_s']:.0f} s"
         + (f"; rows of {', '.join(meta['added']['cells'])} added later by `energy.py --add --cells ...` "
            f"(-j {meta['added']['jobs']}, wall {meta['added']['wall_s']:.0f} s), the other rows from that run."
            if "added" in meta else "."), "",
         "## Energy", "",
         "E in fJ per cycle. ratio = ours / kit. \"ours + inv\" adds the complement inverters; \"+ clk\" the",
         "clock-pin energy.", "",
         "| cell | kit reference | T ps | E ours | inv | clk pin | in pins | E kit | kit in pins | ratio E | ratio E+inv+clk | wrong ours / kit |",
         "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for r in results:
        tot = r["e_dut_fj"] + r.get("e_cinv_fj", 0.0) + r["e_clk_fj"]
        L.append(f"| {short(r['cell'])} | {ref_name(r)} | {r['T_ps']:.0f} | {r['e_dut_fj']:.2f} | "
                 f"{_f(r.get('e_cinv_fj'), '{:.2f}')} | {r['e_clk_fj']:.2f} | {r['e_dut_in_fj']:.2f} | "
                 f"{_f(r.get('e_ref_fj'), '{:.2f}')} | {_f(r.get('e_ref_in_fj'), '{:.2f}')} | "
                 f"{_ratio(r['e_dut_fj'], r.get('e_ref_fj'))} | {_ratio(tot, r.get('e_ref_fj'))} | "
                 f"{r['wrong_dut']} / {r.get('wrong_ref', '-')} |")
    L += ["", "## Area and delay", "",
          "| cell | area um^2 | kit area um^2 | ratio | delay ns (arc) | kit delay ns (path) | ratio |",
          "|---|---|---|---|---|---|---|"]
    for r in results:
        d = f"{r['delay_ns']:.4f} ({r['delay_arc']})" if "delay_ns" in r else "not in our Liberty"
        kd = f"{r['ref_delay_ns']:.4f} ({r['ref_delay_path']})" if "ref_delay_ns" in r else "-"
        a = f"{r['area_um2']:.2f}" + ("" if r["area_src"] == "Liberty" else " (layout)")
        L.append(f"| {short(r['cell'])} | {a} | {_f(r.get('ref_area_um2'), '{:.2f}')} | "
                 f"{_ratio(r['area_um2'], r.get('ref_area_um2'))} | {d} | {kd} | "
                 f"{_ratio(r.get('delay_ns'), r.get('ref_delay_ns'))} |")
    notes = [f"* {short(r['cell'])}: no kit reference ({r['ref_note']})" for r in results if "ref_note" in r]
    if notes:
        L += ["", "## Rows without a reference", ""] + notes
    return "\n".join(L) + "\n"


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("-j", type=int, default=2)
    ap.add_argument("--cells", nargs="*", help="only these cells (default: every logic cell)")
    ap.add_argument("--report", default=str(ROOT / "reports" / "energy.md"))
    ap.add_argument("--json", default=str(ROOT / "reports" / "energy.json"))
    ap.add_argument("--side-only", action="store_true",
                    help="no simulation: area and delay beside the kit again from the current Liberty, "
                         "energies from the committed reports/energy.json")
    ap.add_argument("--add", action="store_true",
                    help="run only --cells and put their rows into the committed reports/energy.json "
                         "(the other rows kept as they are, every row in the library's order)")
    a = ap.parse_args(argv)
    if a.add and not a.cells:
        ap.error("--add needs --cells")
    t0 = time.time()
    rows = make_rows(a.cells)
    if a.side_only:
        old = json.loads(Path(a.json).read_text())
        by = {r["cell"]: r for r in old["rows"]}
        keep = ("area_um2", "area_src", "delay_ns", "delay_arc", "ref", "ref_area_um2", "ref_delay_ns",
                "ref_delay_path", "ref_note")
        res = [side_by_side(row, {k: v for k, v in by[row.cell].items() if k not in keep}) for row in rows]
        meta = old["meta"]
    else:
        res = run(rows, a.j)
        res = [side_by_side(row, r) for row, r in zip(rows, res)]
        meta = {"corner": CORNER, "rows": len(rows), "jobs": a.j, "wall_s": time.time() - t0, "cload_f": CLOAD,
                "ncyc": NCYC, "seed": SEED}
    if a.add:
        old = json.loads(Path(a.json).read_text())
        new = {r["cell"]: r for r in res}
        by = {r["cell"]: r for r in old["rows"]}
        res = [new.get(row.cell, by.get(row.cell)) for row in make_rows(None)]
        res = [r for r in res if r is not None]
        meta = dict(old["meta"], rows=len(res),
                    added={"cells": sorted(new), "wall_s": round(time.time() - t0, 1), "jobs": a.j})
    Path(a.json).write_text(json.dumps({"meta": meta, "rows": res}, indent=1) + "\n")
    Path(a.report).write_text(report(res, meta))
    print(Path(a.report).read_text())
    bad = [r["cell"] for r in res if r["wrong_dut"] or r.get("wrong_ref")]
    if bad:
        print(f"wrong samples in: {bad}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
