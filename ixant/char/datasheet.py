"""One-page datasheets: lib/datasheets/<cell>.md (committed) and pictures under
build/datasheets/ (a layout picture of every cell; for clocked cells a waveform
plot of CLK, inputs, the precharged node and the output over a precharge /
evaluate sequence, from a post-extraction simulation).

    python -m ixant.char.datasheet [--cells NAME ...] [--no-pictures] [-j 2]
    (make datasheets)

Every number on a page is quoted from a committed source, never computed or
estimated here:
  lib/ixant12__<corner>.lib     pin caps, delays, constraints, leakage, area
  cdl/<family>.cdl              transistors (the netlist LVS matches the layout to)
  reports/energy.json           energy, area and delay beside the kit (make energy)
  reports/ant_margins.json,     dynamic-margin summaries and fmax
  reports/cmp_margins.json      (make margins / margins-cmp, ixant.char.marginsum)
A field whose source does not hold the cell is listed under "Missing" with the
command that fills it.  Only the waveform plots run a simulation.
"""
from __future__ import annotations

import argparse
import json
import sys
from collections import Counter
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .. import netlist, sim
from ..cells import BY_NAME, SPECS
from ..tech import LAYERS
from ..template import SITE_W
from . import libview, marginsum
from .function import parse, states

ROOT = Path(__file__).resolve().parents[2]
CORNERS = libview.CORNERS
PIC = "../../build/datasheets"            # pictures, relative to lib/datasheets/
REF_SLEW, REF_LOAD = libview.REF_SLEW, libview.REF_LOAD
SUMMARIES = {"ant": ROOT / "reports" / "ant_margins.json", "ocell": ROOT / "reports" / "ocell_margins.json",
             "cmp": ROOT / "reports" / "cmp_margins.json"}
ENERGY = ROOT / "reports" / "energy.json"


def dbu_um(v: int) -> float:
    return v / 200.0                       # 5 nm grid


# --------------------------------------------------------------------------- sources
class Sources:
    """Everything a page quotes, read once."""

    def __init__(self, libdir: Path | None = None, energy: Path = ENERGY, summaries: dict | None = None):
        self.libdir = Path(libdir or ROOT / "lib")
        self.views = {c: {} for c in CORNERS}
        for c in CORNERS:
            p = libview.our_lib(c, self.libdir)
            for n in libview.cell_names(p):
                self.views[c][n] = libview.read_view(p, n, c)
        e = json.loads(Path(energy).read_text()) if Path(energy).exists() else None
        self.energy = {r["cell"]: r for r in e["rows"]} if e else {}
        self.energy_meta = e["meta"] if e else None
        self.margins = {k: marginsum.read(p) for k, p in (summaries or SUMMARIES).items()}
        self.cdl: dict = {}

    def view(self, cell: str, corner: str):
        return self.views[corner].get(cell)

    def devices(self, spec):
        if spec.cdl not in self.cdl:
            p = ROOT / "cdl" / spec.cdl
            self.cdl[spec.cdl] = netlist.read(p) if p.exists() else {}
        sub = self.cdl[spec.cdl].get(spec.name)
        return sub.devices if sub else None

    def margin(self, cell: str):
        for fam, s in self.margins.items():
            if s and cell in s["cells"]:
                return fam, s, s["cells"][cell]
        return None, None, None


# --------------------------------------------------------------------------- helpers
def true_inputs(spec) -> list[str]:
    return [p for p in spec.inputs if not (p.endswith("_N") and p[:-2] in spec.inputs)]


def _fn(spec, out):
    f = parse(spec.function[out])

    def ev(v):
        env = dict(v)
        for p in spec.inputs:
            if p not in env:
                env[p] = not env[p[:-2]]
        return int(f.eval(env))
    return ev


def family(spec) -> str:
    if spec.clock:
        return "cmp" if spec.cdl == "cmp.cdl" else "ant"
    if spec.lef_class != "CORE":
        return spec.lef_class.split()[-1].lower()          # welltap / spacer
    return "tie" if not spec.inputs else "static"


def margin_set(spec) -> str:
    """The margin run (and reports/<set>_margins.json) that covers a clocked cell."""
    return {"cmp.cdl": "cmp", "ocell.cdl": "ocell"}.get(spec.cdl, "ant")


def ff(x_pf: float) -> str:
    return f"{x_pf * 1e3:.3f}"


def ns(x: float | None) -> str:
    return "-" if x is None else f"{x:.4f}"


def merged(devs) -> list[tuple]:
    """Parallel fingers merged: (model, W total, L, {d, s}, g, names)."""
    groups: dict = {}
    for d in devs:
        key = (d.model, d.params["l"], frozenset((d.d, d.s)), d.g)
        g = groups.setdefault(key, [0.0, []])
        g[0] += d.params["w"]
        g[1].append(d.name)
    return [(k[0], w, k[1], k[2], k[3], names) for k, (w, names) in groups.items()]


# --------------------------------------------------------------------------- page
def page(spec, S: Sources, pictures: dict) -> str:
    name = spec.name
    fam = family(spec)
    missing: list[str] = []
    cell = spec.build()
    wum, hum = dbu_um(cell.width), dbu_um(cell.height)
    tt = S.view(name, "tt_025C_1v80")
    o = [f"# {name}", "", spec.description + ".", ""]
    srcs = ["lib/ixant12__<corner>.lib", f"cdl/{spec.cdl}"] + (["reports/energy.json"] if spec.is_logic else []) + \
        ([f"reports/{margin_set(spec)}_margins.json"] if spec.clock else [])
    o += ["Generated by `make datasheets` (`python -m ixant.char.datasheet`) from " + ", ".join(srcs) +
          "; pictures under build/datasheets/ (`make datasheets`, not committed).", ""]
    o += [f"![layout]({PIC}/{name}.layout.svg)", ""]
    if spec.clock:
        o += [f"![precharge / evaluate waveforms]({PIC}/{name}.wave.svg)", ""]

    # ---- function
    o += ["## Function", ""]
    if not spec.outputs:
        o += [{"welltap": "No logic function: substrate (VGND) and nwell (VPWR) tap.",
               "spacer": "No logic function: fill / decoupling."}.get(fam, "No logic function."), ""]
    for out in spec.outputs:
        f = spec.function[out]
        if spec.clock:
            o += [f"`{out} = {f}` evaluated while {spec.clock} = 1 (transparent), held while {spec.clock} = 0 "
                  f"(precharge of the internal node); modelled as a latch enabled by {spec.clock}.", ""]
        else:
            o += [f"`{out} = {f}`", ""]
        ins = true_inputs(spec)
        comp = [p for p in spec.inputs if p not in ins]
        if comp:
            o += ["Complement pins: " + ", ".join(f"{p} = !{p[:-2]}" for p in comp) + "; the table is over the true inputs.", ""]
        fn = _fn(spec, out)
        rows = [(v, fn(v)) for v in states(ins)]
        if not ins:
            o += [f"| {out} |", "|---|", f"| {fn({})} |", ""]
        elif len(ins) <= 4:
            o += ["| " + " | ".join(ins) + f" | {out} |", "|" + "---|" * (len(ins) + 1)]
            o += ["| " + " | ".join(str(int(v[p])) for p in ins) + f" | {y} |" for v, y in rows]
            o.append("")
        else:
            ones = [v for v, y in rows if y]
            few, val = (ones, 1) if len(ones) <= len(rows) / 2 else ([v for v, y in rows if not y], 0)
            o += [f"{out} = {val} in {len(few)} of {len(rows)} input states"
                  + (":" if len(few) <= 16 else f"; {out} = {1 - val} in the others.")]
            if len(few) <= 16:
                o += ["", "| " + " | ".join(ins) + f" | {out} |", "|" + "---|" * (len(ins) + 1)]
                o += ["| " + " | ".join(str(int(v[p])) for p in ins) + f" | {val} |" for v in few]
                o += ["", f"{out} = {1 - val} in every other state."]
            o.append("")

    # ---- pins
    o += ["## Pins", "", "Capacitance (rise / fall, fF) from the Liberty files.", "",
          "| pin | direction | use | " + " | ".join(CORNERS) + " |", "|---|---|---|" + "---|" * len(CORNERS)]
    for p, d, use in spec.pins:
        caps = []
        for c in CORNERS:
            v = S.view(name, c)
            caps.append(f"{ff(v.caps[p][0])} / {ff(v.caps[p][1])}" if v and p in v.caps else "-")
        o.append(f"| {p} | {d} | {use} | " + " | ".join(caps) + " |")
    o.append("")
    lib_missing = [c for c in CORNERS if S.view(name, c) is None]
    if lib_missing:
        missing.append(f"Liberty data (pin capacitance, delay, leakage) at {', '.join(lib_missing)}: the cell is not in "
                       + ", ".join(f"lib/ixant12__{c}.lib" for c in lib_missing)
                       + (f" (withheld: {spec.liberty_withheld})" if spec.liberty_withheld else
                          " (clocked cells: `python -m ixant.char --clocked all`)" if spec.clock else " (`make char`)"))

    # ---- transistors
    devs = S.devices(spec)
    o += ["## Transistors", ""]
    if devs is None:
        missing.append(f"transistor list: no subckt {name} in cdl/{spec.cdl}")
    elif not devs:
        o += [f"None (cdl/{spec.cdl}).", ""]
    else:
        o += [f"From the hand CDL (cdl/{spec.cdl}), the netlist LVS matches the layout to; W, L in um.", "",
              "| device | model | W | L | drain | gate | source |", "|---|---|---|---|---|---|---|"]
        for d in devs:
            o.append(f"| {d.name} | {d.model.replace('sky130_fd_pr__', '')} | {d.params['w']:g} | {d.params['l']:g} | "
                     f"{d.d} | {d.g} | {d.s} |")
        m = merged(devs)
        kinds = Counter(d.model.replace("sky130_fd_pr__", "") for d in devs)
        o += ["", f"Count: {len(devs)} devices in the netlist ({', '.join(f'{n} {k}' for k, n in sorted(kinds.items()))})"
              + (f"; {len(m)} after merging parallel fingers ("
                 + ", ".join("+".join(x[5]) for x in m if len(x[5]) > 1) + ")" if len(m) < len(devs) else "") + ".", ""]

    # ---- area
    o += ["## Area", "",
          f"{wum:.2f} x {hum:.2f} um = {wum * hum:.4f} um^2 ({round(cell.width / SITE_W):d} site{'s' if cell.width > SITE_W else ''} of the ixant12 row)"
          + (f"; Liberty area {tt.area:.4f} um^2." if tt else "."), ""]

    # ---- delay
    if spec.outputs and spec.inputs:
        o += ["## Delay", "",
              f"From the Liberty NLDM tables at {REF_SLEW} ns input transition and {REF_LOAD * 1e3:g} fF load "
              "(bilinear, as STA reads them); worst over `when` conditions; rise / fall, ns.", "",
              "| arc | type | " + " | ".join(CORNERS) + " |", "|---|---|" + "---|" * len(CORNERS)]
        arcs = []
        for c in CORNERS:
            v = S.view(name, c)
            for d in (v.delays if v else []):
                if (d.related, d.pin, d.kind) not in arcs:
                    arcs.append((d.related, d.pin, d.kind))
        for a in arcs:
            cols = []
            for c in CORNERS:
                v = S.view(name, c)
                d = next((x for x in (v.delays if v else []) if (x.related, x.pin, x.kind) == a), None)
                cols.append(f"{ns(d.rise)} / {ns(d.fall)}" if d else "-")
            o.append(f"| {a[0]} -> {a[1]} | {a[2]} | " + " | ".join(cols) + " |")
        if not arcs:
            o.append("| - | - | " + " | ".join("-" for _ in CORNERS) + " |")
        o.append("")
        cons = sorted({k for c in CORNERS for k in ((S.view(name, c) or libview.CellView("", c, 0, {}, None, {})).constraints)})
        if cons:
            o += [f"Constraints (data vs {spec.clock}; {REF_SLEW} ns on both pins; worst over `when`), ns:", "",
                  "| check | pin | data edge | " + " | ".join(CORNERS) + " |", "|---|---|---|" + "---|" * len(CORNERS)]
            for k in cons:
                cols = [ns(S.view(name, c).constraints.get(k)) if S.view(name, c) else "-" for c in CORNERS]
                o.append(f"| {k[0]} | {k[2]} | {k[3]} | " + " | ".join(cols) + " |")
            o.append("")
        if tt and tt.max_cap:
            o += ["Max output load (Liberty max_capacitance, tt): "
                  + ", ".join(f"{p} {ff(c_)} fF" for p, c_ in tt.max_cap.items()) + ".", ""]

    # ---- leakage
    o += ["## Leakage", "", "Liberty cell_leakage_power (mean over the listed states) and the range over states, nW.", "",
          "| corner | cell_leakage_power | min state | max state |", "|---|---|---|---|"]
    for c in CORNERS:
        v = S.view(name, c)
        if v is None:
            o.append(f"| {c} | - | - | - |")
            continue
        st = list(v.leakage_states.values())
        o.append(f"| {c} | {v.leakage_nw:.4g} | " + (f"{min(st):.4g} | {max(st):.4g} |" if st else "- | - |"))
    o.append("")

    # ---- dynamic margins
    if spec.clock:
        o += ["## Dynamic margins", ""]
        fam_, summ, m = S.margin(name)
        if m is None:
            ms = margin_set(spec)
            missing.append(f"dynamic margins and max clock: not in reports/{ms}_margins.json "
                           f"(`make {dict(ant='margins', ocell='margins-ocell', cmp='margins-cmp')[ms]}` writes it)")
            o += ["Not available (see Missing).", ""]
        else:
            o += [f"From {summ['source']}, corners run: {', '.join(summ['corners'])}; {summ['checks']}", "",
                  "| bench | verdict | worst measured |", "|---|---|---|"]
            for b in marginsum.BENCHES:
                x = m["benches"][b]
                verdict = "not run" if x["pass"] is None else ("pass" if x["pass"] else
                                                               "**FAIL** at " + ", ".join(x["failing"]))
                o.append(f"| {marginsum.NAMES[b]} | {verdict} | {x['worst']} |")
            o.append("")
            if m.get("fmax_mhz"):
                o += ["Max clock frequency (full functional run passes at this period and every longer one swept): "
                      + "; ".join(f"{c}: " + (f"{v / 1e3:.2f} GHz" if v and v >= 1e3 else f"{v:.0f} MHz" if v else "below the sweep")
                                  for c, v in m["fmax_mhz"].items()) + ".", ""]
            else:
                missing.append("max clock frequency: the margin run was a quick run (no period sweep)")
            if m.get("mc"):
                o += ["Mismatch Monte Carlo: " + "; ".join(f"{c}: {v}" for c, v in m["mc"].items()) + ".", ""]

    # ---- energy
    if spec.outputs and spec.inputs:
        o += ["## Energy at 1.8 V tt beside sky130_fd_sc_hd", ""]
        e = S.energy.get(name)
        if e is None:
            missing.append("energy comparison: not in reports/energy.json (`make energy`)")
            o += ["Not available (see Missing).", ""]
        else:
            o += energy_section(e, S.energy_meta)

    # ---- usage
    o += ["## Usage rules", ""] + usage(spec, fam, S) + [""]

    if missing:
        o += ["## Missing", "", "Fields left out because their source does not hold this cell (not estimated):", ""]
        o += [f"* {x}" for x in missing] + [""]
    return "\n".join(o)


def energy_section(e: dict, meta: dict) -> list[str]:
    from collections import Counter as C_
    ref = " + ".join(f"{n} x {k}" if n > 1 else k for k, n in
                     C_(x.replace("sky130_fd_sc_hd__", "") for x in e.get("ref", [])).items()) or "-"
    tot = e["e_dut_fj"] + e.get("e_cinv_fj", 0.0) + e["e_clk_fj"]

    def ratio(a, b):
        return f"{a / b:.2f}" if a is not None and b else "-"
    o = [f"One bench, one ngspice run per row (bench/energy/energy.py; definition in reports/energy.md): "
         f"{meta['ncyc']} seeded random input vectors, one per {e['T_ps']:.0f} ps cycle, {meta['cload_f'] * 1e15:.0f} fF "
         "load, VPWR energy per cycle; reference: sky130_fd_sc_hd extracted from the kit's layout, same vectors "
         "at the same rate.", "",
         "| | ours | kit (" + ref + ") | ratio ours / kit |", "|---|---|---|---|",
         f"| VPWR energy per cycle, fJ | {e['e_dut_fj']:.2f} | {e['e_ref_fj']:.2f} | {ratio(e['e_dut_fj'], e['e_ref_fj'])} |"
         if "e_ref_fj" in e else f"| VPWR energy per cycle, fJ | {e['e_dut_fj']:.2f} | - | - |"]
    if "e_cinv_fj" in e:
        o.append(f"| complement inverters (ixant12__inv_1), fJ | {e['e_cinv_fj']:.2f} | - | - |")
    if e["e_clk_fj"]:
        o.append(f"| clock pin (CMOS driver's energy), fJ | {e['e_clk_fj']:.2f} | - | - |")
    if e["e_clk_fj"] or "e_cinv_fj" in e:
        o.append(f"| total incl. inverters and clock pin, fJ | {tot:.2f} | {e.get('e_ref_fj', float('nan')):.2f} | "
                 f"{ratio(tot, e.get('e_ref_fj'))} |")
    o.append(f"| input pins (driver's energy), fJ | {e['e_dut_in_fj']:.2f} | "
             f"{e.get('e_ref_in_fj', float('nan')):.2f} | {ratio(e['e_dut_in_fj'], e.get('e_ref_in_fj'))} |")
    o.append(f"| area, um^2 | {e['area_um2']:.2f} | {e.get('ref_area_um2', float('nan')):.2f} | "
             f"{ratio(e['area_um2'], e.get('ref_area_um2'))} |")
    if "delay_ns" in e:
        o.append(f"| delay tt, ns ({e['delay_arc']} / {e.get('ref_delay_path', '-')}) | {e['delay_ns']:.4f} | "
                 f"{e.get('ref_delay_ns', float('nan')):.4f} | {ratio(e['delay_ns'], e.get('ref_delay_ns'))} |")
    else:
        o.append(f"| delay tt, ns | not in our Liberty | {e.get('ref_delay_ns', float('nan')):.4f} | - |")
    o.append(f"| wrong samples (ours / kit) | {e['wrong_dut']} | {e.get('wrong_ref', '-')} | |")
    o.append("")
    return o


def usage(spec, fam: str, S: Sources) -> list[str]:
    u = []
    if fam == "static":
        u.append("* Static CMOS: driven by any cell, drives any input, within the Liberty max_capacitance.")
    elif fam == "tie":
        u.append("* Ties an input to a constant; one tie cell per net, placed near its loads.")
    elif fam == "welltap":
        u.append("* The library's only tap: place with `tapcell -distance 14` (README: tap spacing, the LU.2/LU.3 reach).")
    elif fam == "spacer":
        u.append("* Fills gaps in rows (nwell, implants and rails continue across it).")
    elif fam == "ant":
        u += ["* Clock: CLK low = precharge of node a, CLK high = evaluation; the output is driven only while "
              "CLK = 1 and floats (holds) while CLK = 0.",
              "* Inputs: from cells evaluating on the opposite phase (clocked by CLKB, the complement of CLK) or "
              "static logic that settles while CLK = 0; they must be stable while CLK = 1 (a 1 -> 0 change during "
              "evaluation cannot recharge node a).",
              "* Output: valid from CLK rise + clk->out until the next CLK rise; drives data inputs of ANT cells "
              "clocked on the opposite phase (CLKB), which sample it while CLK = 0 (the margin benches' FO2 load), "
              "or a latch / flop closing before CLK rises. The held value is dynamic: see the hold bench for the "
              "slowest clock."]
    elif fam == "cmp":
        u += ["* Clock: CLK low = precharge of NODE_1, CLK high = evaluation; Y is driven while CLK = 1 and held "
              "while CLK = 0.",
              "* Output: drives inputs of cells on the opposite phase (which sample Y while CLK = 0).",
              "* Power: while CLK = 1 and the inputs are equal, the ratioed detector (PLD against M) conducts "
              "for the whole evaluation; an unequal evaluation stops it once NODE_1 has regenerated "
              "(reports/cmp_margins.md, benchmark)."]
    if spec.usage:
        u.append(f"* {spec.usage[0].upper()}{spec.usage[1:]}" + ("" if spec.usage.endswith(".") else "."))
    _, _, m = S.margin(spec.name)
    if m and m["benches"]["slew"].get("worst") and m["benches"]["slew"]["pass"] is not None:
        u.append(f"* CLK edge: {m['benches']['slew']['worst']}.")
    return u


# --------------------------------------------------------------------------- pictures
STYLE = {   # layer name -> SVG attributes (drawn in this order)
    "nwell": {"fill": "#c8e6c9", "stroke": "#2e7d32", "fill-opacity": "0.35"},
    "diff": {"fill": "#81c784", "stroke": "#1b5e20", "fill-opacity": "0.8"},
    "tap": {"fill": "#4db6ac", "stroke": "#00695c", "fill-opacity": "0.8"},
    "hvtp": {"fill": "none", "stroke": "#ef6c00", "stroke-dasharray": "4 2"},
    "poly": {"fill": "#e57373", "stroke": "#b71c1c", "fill-opacity": "0.75"},
    "licon1": {"fill": "#424242", "stroke": "none"},
    "li1": {"fill": "#90caf9", "stroke": "#0d47a1", "fill-opacity": "0.55"},
    "mcon": {"fill": "#000000", "stroke": "none"},
    "met1": {"fill": "#ce93d8", "stroke": "#4a148c", "fill-opacity": "0.35"},
    "prBoundary": {"fill": "none", "stroke": "#000000", "stroke-width": "1.2"},
}


def layout_svg(spec, path: Path) -> Path:
    import gdstk
    from ..writers.gds import _gds_cell
    cell = spec.build()
    made: dict = {}
    for sub in cell.subcells():
        made.setdefault(sub.name, _gds_cell(sub, made))
    g = _gds_cell(cell, made)
    g.flatten()
    keep = {(LAYERS[n].gds, LAYERS[n].drawing) for n in STYLE}
    order = list(STYLE)
    g.filter([(p.layer, p.datatype) for p in g.polygons if (p.layer, p.datatype) not in keep], remove=True)
    style = {(LAYERS[n].gds, LAYERS[n].drawing): {**s, "stroke-width": s.get("stroke-width", "0.6")}
             for n, s in STYLE.items()}        # SVG units: um x 60 (scaling below)
    text = {"fill": "#000000", "font-size": "11px", "font-family": "DejaVu Sans, Helvetica, Arial, sans-serif"}
    lstyle = {(LAYERS[n].gds, LAYERS[n].label): text for n in ("nwell", "li1", "met1")}
    lstyle[(LAYERS["pwell"].gds, LAYERS["pwell"].label)] = text
    rank = {(LAYERS[n].gds, LAYERS[n].drawing): i for i, n in enumerate(order)}
    path.parent.mkdir(parents=True, exist_ok=True)
    g.write_svg(str(path), scaling=60, shape_style=style, label_style=lstyle, background="#ffffff",
                sort_function=lambda a, b: rank.get((a.layer, a.datatype), 0) < rank.get((b.layer, b.datatype), 0))
    return path


def wave_sequence(spec):
    """Six cycles that show an evaluated 0 and 1 each way: the all-zero-ish f=0
    vector Z and the nearest f=1 vector O: Z O O Z O Z."""
    ins = true_inputs(spec)
    fn = _fn(spec, spec.outputs[0])
    vs = list(states(ins))
    z = next(v for v in vs if not fn(v))
    o = min((v for v in vs if fn(v)), key=lambda v: sum(v[p] != z[p] for p in ins))
    shown = [p for p in ins if z[p] != o[p]]
    return [z, o, o, z, o, z], shown


def wave_svg(spec, gds: Path, workdir: Path, path: Path) -> Path:
    """Post-extraction (Magic, parasitic C) simulation at tt of a precharge /
    evaluate sequence, 5 fF load; plot CLK, the inputs that change, the
    precharged node and the output."""
    import sys as _s
    _s.path[:0] = [str(ROOT / "bench" / "ant"), str(ROOT / "bench" / "cmp")]
    import tb          # bench/ant/tb.py: the ANT benches' clock and input waveforms
    import cmptb       # bench/cmp/cmptb.py: return-to-zero inputs (eq4nf)
    from ..check import magic
    section, temp, vdd = sim.CORNERS["tt_025C_1v80"]
    net = magic.extract(gds, spec.name, workdir / "extract" / spec.name, parasitics=True)
    ports = magic.subckt_ports(net, spec.name)
    text = net.read_text()
    node = next((n for n in ("na", "node_1") if f" {n} " in text or f" {n}\n" in text), None)
    fam = family(spec)
    T = 3.0e-9 if fam == "cmp" else 500e-12
    vecs, shown = wave_sequence(spec)
    lines = [f".include {net.resolve()}", f"VDD vdd 0 {vdd}", tb.clock("VCLK", "clk", vdd, T, 40e-12)]
    rz = spec.name.endswith("eq4nf_1")
    for p in spec.inputs:
        tp = p[:-2] if p not in vecs[0] else p
        vals = [int(v[tp]) if tp == p else 1 - int(v[tp]) for v in vecs]
        src = cmptb.rz_pwl(vals, vdd, T, 60e-12, 40e-12) if rz else tb.pwl(vals, vdd, T, 60e-12, 40e-12)
        lines.append(f"V_{p} in_{p} 0 {src}")
    nets = {p: f"in_{p}" for p in spec.inputs}
    nets.update({spec.clock: "clk", spec.outputs[0]: "y"})
    lines += [tb.inst("XDUT", spec.name, ports, nets), "CL y 0 5f"]
    probes = ["v(clk)"] + [f"v(in_{p})" for p in shown] + ([f"v(xdut.{node})"] if node else []) + ["v(y)"]
    tstop = len(vecs) * T
    out = workdir / f"{spec.name}.wave.txt"
    body = "\n".join(lines) + (f"\n.tran 2p {tstop:.4e}\n.control\nrun\nlinearize\nset wr_singlescale\n"
                               f"wrdata {out.resolve()} {' '.join(probes)}\n.endc\n")
    sim.run(sim.Deck(f"wave_{spec.name}", body, section, temp), workdir / "sim" / spec.name)
    rows = [list(map(float, l.split())) for l in out.read_text().splitlines() if l.strip() and not l.startswith("#")]
    t = [r[0] for r in rows]
    labels = [spec.clock] + shown + ([f"node {node}"] if node else []) + [spec.outputs[0]]
    traces = [(lab, [r[k + 1] for r in rows]) for k, lab in enumerate(labels)]
    fn = _fn(spec, spec.outputs[0])
    title = (f"{spec.name}: tt 1.8 V, post-extraction, 5 fF load, T = {T * 1e12:.0f} ps; evaluations: "
             + " ".join(str(fn(v)) for v in vecs))
    from .svgplot import traces_svg
    marks = [k * T + T / 2 for k in range(len(vecs))]
    return traces_svg(path, t, traces, vdd, title=title, marks=marks)


# --------------------------------------------------------------------------- main
def generate(names: list[str] | None = None, out: Path = ROOT / "lib" / "datasheets", pictures: bool = True,
             jobs: int = 2, S: Sources | None = None) -> list[Path]:
    S = S or Sources()
    specs = [s for s in SPECS if not names or s.name in names]
    pics: dict = {}
    if pictures:
        from ..writers.gds import write_gds
        bd = ROOT / "build" / "datasheets"
        gds = bd / "ixant12.gds"
        write_gds([s.build() for s in SPECS], gds)
        for s in specs:
            layout_svg(s, bd / f"{s.name}.layout.svg")
        clocked = [s for s in specs if s.clock]
        with ThreadPoolExecutor(max(1, jobs)) as ex:
            list(ex.map(lambda s: wave_svg(s, gds, bd / "work", bd / f"{s.name}.wave.svg"), clocked))
    out.mkdir(parents=True, exist_ok=True)
    paths = []
    for s in specs:
        p = out / f"{s.name}.md"
        p.write_text(page(s, S, pics))
        paths.append(p)
    return paths


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--cells", nargs="*")
    ap.add_argument("--no-pictures", action="store_true")
    ap.add_argument("-j", type=int, default=2)
    a = ap.parse_args(argv)
    for p in generate(a.cells, pictures=not a.no_pictures, jobs=a.j):
        print(f"wrote {p}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
