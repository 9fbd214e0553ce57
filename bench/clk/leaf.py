"""Clock-tree leaf bench (issue 16): how many ANT CLK pins one leaf buffer drives with
its output 20-80 % slew (the slower edge) within the ANT cells' clock-slew limit.

    .venv/bin/python bench/clk/leaf.py [-j 4] [--corners c1,c2]     (make clk-leaf)

Each buffer (ixant12__clkbuf_4 and ixant12__buf_2 from the library GDS, the kit's
sky130_fd_sc_hd__clkbuf_4 from the kit GDS as a reference; all Magic-extracted with
parasitic C) drives k = 1 .. KMAX CLK pins of C_clk each plus wire(k) = 10 fF + 1 fF per
pin beyond the first, its input a 50 ps 20-80 % edge (the input of the buf_2 table of
reports/ant_margins.md, bench/ant/margins.py clock_net_deck).  One ngspice deck per
corner holds every buffer and k.  C_clk and the slew limit per corner are read from
reports/ant_margins.md section "2. Clock slew" (the largest C_clk; the smallest "max
passing" CLK slew over the ANT cells at that corner).  The deck also reruns that
report's buf_2 point (k = 8, 10 fF of wire) as a check of this bench against it.

Writes build/bench/clk/leaf.json and reports/clkbuf_leaf.md.
"""
from __future__ import annotations

import argparse
import datetime
import json
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path[:0] = [str(ROOT), str(ROOT / "bench" / "ant")]

from ixant import sim  # noqa: E402
from ixant.cells import SPECS  # noqa: E402
from ixant.cells import buf  # noqa: E402
from ixant.geom import um  # noqa: E402
from ixant.check import magic  # noqa: E402
from ixant.check.tools import HD_GDS  # noqa: E402
from ixant.writers.gds import write_gds  # noqa: E402
import benches as B  # noqa: E402   (bench/ant/benches.py: the margin benches' five corners)
import tb  # noqa: E402             (bench/ant/tb.py: instance lines with the supply pins)

OUT = ROOT / "build" / "bench" / "clk"
MARGINS = ROOT / "reports" / "ant_margins.md"
REPORT = ROOT / "reports" / "clkbuf_leaf.md"
CELL = "ixant12__clkbuf_4"
OURS = [CELL, "ixant12__buf_2"]
KIT = ["sky130_fd_sc_hd__clkbuf_4"]
CORNERS = list(B.CORNERS)
REQ_CORNER, REQ_PINS = "ss_100C_1v60", 8     # the requirement: 8 CLK pins + wire at ss 100 C
KMAX = 16
# wire of a k-pin leaf: the buf_2 table's 10 fF (bench/ant/margins.py CLK_WIRE_F) plus 1 fF
# per further pin.  At the kit's nom met1 capacitance (sky130_fd_sc_hd__nom.tlef: 25.78e-6
# pF/um2 x 0.14 um + 2 x 40.567e-6 pF/um = 0.085 fF/um) 8 pins get 17 fF, 200 um of met1,
# for 8 ANT cells of at most 6.90 um each (lib/ixant12.lef): 55 um abutted in one row.
WIRE0_F, WIRE_PIN_F = 10e-15, 1e-15
IN_SLEW = 50e-12                # input 20-80 %
REF_K, REF_WIRE_F = 8, 10e-15   # the buf_2 point of reports/ant_margins.md rerun here
# Sizing runs: buf.clkbuf drawn with other sizes (bench-only cells, never in the library):
# name -> (sites, first stage wn, wp, output-stage fingers, wn, wp of each, output pin column)
SIZING = {
    "sz_4x055_s065": (8, 0.65, 1.40, 4, 0.55, 1.45, 7),
    "sz_4x065_s065": (8, 0.65, 1.40, 4, 0.65, 1.45, 7),
    "sz_4x060_s050": (8, 0.50, 1.45, 4, 0.60, 1.45, 7),
    "sz_5x055_s065": (9, 0.65, 1.40, 5, 0.55, 1.45, 8),
    "sz_5x058_s055": (9, 0.55, 1.45, 5, 0.58, 1.45, 8),     # = ixant12__clkbuf_4
}
SIZING_CORNERS = ["tt_025C_1v80", REQ_CORNER, "ss_n40C_1v60"]


def wire(k: int) -> float:
    return WIRE0_F + WIRE_PIN_F * (k - 1)


# --------------------------------------------------------------------------- the limit
@dataclass
class Limits:
    c_clk_f: float                  # F, the largest C_clk of the ANT cells
    slew_ps: dict                   # corner -> the ANT cells' smallest max passing CLK slew (ps)
    fits_ps: dict                   # corner -> the largest slew whose ramp fits T/2 (ps)
    buf2: dict                      # corner -> {k: (rise, fall)} ps, the report's buf_2 table
    failing: list = None            # (cell, corner) whose slew bench fails there: not in that limit


def read_limits(path: Path = MARGINS) -> Limits:
    """C_clk, the CLK slew limit per corner and the buf_2 table from section "2. Clock slew"
    of reports/ant_margins.md.  ValueError when the section or a corner is missing."""
    text = Path(path).read_text()
    m = re.search(r"^## 2\. Clock slew\n(.*?)^## ", text, re.S | re.M)
    if not m:
        raise ValueError(f"{path}: no section '## 2. Clock slew'")
    sec = m.group(1)
    c = re.search(r"\(([0-9.]+) fF each, the largest C_clk\)", sec)
    if not c:
        raise ValueError(f"{path}: no C_clk in section 2")
    head = re.search(r"^\| corner \| (k = .*?) \| largest 20-80 % slew whose ramp fits T/2 \|$", sec, re.M)
    if not head:
        raise ValueError(f"{path}: no buf_2 table in section 2")
    ks = [int(h.split("=")[1]) for h in head.group(1).split(" | ")]
    buf2, fits = {}, {}
    for row in re.finditer(r"^\| (\w+_\w+_\w+) \| ((?:\d+ / \d+ \| )+)(\d+) \|$", sec, re.M):
        cells = row.group(2).strip(" |").split(" | ")
        buf2[row.group(1)] = {k: tuple(float(v) for v in x.split(" / ")) for k, x in zip(ks, cells)}
        fits[row.group(1)] = float(row.group(3))
    slew: dict = {}
    failing = []
    for row in re.finditer(r"^\| (ant\w+) \| (\w+) \| .*? \| (\d+) ps \| \d+ ps \| (pass|\*\*FAIL\*\*) \|$", sec, re.M):
        if row.group(4) != "pass":         # fails the slew bench there: it sets no limit
            failing.append((row.group(1), row.group(2)))
            continue
        slew[row.group(2)] = min(slew.get(row.group(2), 1e9), float(row.group(3)))
    missing = [k for k in CORNERS if k not in buf2] + ([REQ_CORNER] if REQ_CORNER not in slew else [])
    if missing:
        raise ValueError(f"{path}: section 2 has no slew limit or buf_2 row for {missing}")
    for k in CORNERS:                   # no ANT cell passes its slew bench there: no limit
        slew.setdefault(k, None)
    return Limits(float(c.group(1)) * 1e-15, slew, fits, buf2, failing)


def _ps(v: float | None) -> str:
    """A limit as the report writes it: '150 ps', or 'none' where no ANT cell passes its slew bench."""
    return "none" if v is None else f"{v:.0f} ps"


def largest_pins(row: dict, limit_ps: float | None, kmax: int = KMAX) -> int | None:
    """The largest k such that every leaf of 1..k pins has its slower edge <= limit_ps
    (row: {k: (rise, fall)} ps); 0 if one pin already breaks it; None without a limit."""
    if limit_ps is None:
        return None
    n = 0
    for k in range(1, kmax + 1):
        if max(row[k]) > limit_ps:
            break
        n = k
    return n


def meets(row: dict, limit_ps: float, pins: int) -> bool:
    """The gate: a leaf of `pins` CLK pins (and every smaller one) within the limit."""
    return largest_pins(row, limit_ps, max(row)) >= pins


# --------------------------------------------------------------------------- netlists
@dataclass
class Net:
    path: Path
    cell: str
    ports: list


def extract(gds: Path, cell: str, wd: Path) -> Net:
    p = magic.extract(gds, cell, wd / cell, parasitics=True)
    return Net(p, cell, magic.subckt_ports(p, cell))


def library_gds(path: Path) -> Path:
    write_gds([s.build() for s in SPECS], path)
    return path


def sizing_gds(path: Path) -> Path:
    write_gds([buf.clkbuf(n, st, um(a), um(b), nf, um(wn), um(wp), col)
               for n, (st, a, b, nf, wn, wp, col) in SIZING.items()], path)
    return path


def netlists(gds: Path, cells: list[str] = OURS, kit: list[str] = KIT, jobs: int = 4) -> dict[str, Net]:
    items = [(gds, c) for c in cells] + [(HD_GDS, c) for c in kit]
    with ThreadPoolExecutor(max(1, jobs)) as ex:
        return {n.cell: n for n in ex.map(lambda it: extract(it[0], it[1], OUT / "pex"), items)}


# --------------------------------------------------------------------------- the deck
def leaf_deck(corner: str, nets: dict[str, Net], c_clk: float, ks: dict[str, list[int]],
              ref: bool = True, cin: bool = True, name: str = "") -> sim.Deck:
    """One deck: every buffer of `ks` ({cell: [k, ...]}) driving k CLK pins + wire(k) from
    one input edge (IN_SLEW 20-80 %); measures sr/sf (output 20-80 % rise/fall) and
    dr/df (50 % input to 50 % output, input rising/falling) named <tag>_<k>.  ref: also
    ixant12__buf_2 at (REF_K, REF_WIRE_F), tag ref.  cin: each cell once more at k = 8 on
    its own source, qin = the charge its input takes on the rising edge (C_in = qin/VDD)."""
    sec, temp, vdd = B.CORNERS[corner]
    r = IN_SLEW / 0.6
    lines = [f".include {n.path.resolve()}" for n in nets.values()]
    lines += [f"VDD vdd 0 {vdd}", f"VIN in 0 PULSE(0 {vdd} 0.2n {r:.4e} {r:.4e} 2n 4.4n)"]   # 2 ns high: the slowest edges finish
    meas = []
    duts = [(cell, k, wire(k), f"{tag(cell)}_{k}") for cell, kk in ks.items() for k in kk]
    if ref:
        duts.append(("ixant12__buf_2", REF_K, REF_WIRE_F, "ref"))
    for i, (cell, k, w, t) in enumerate(duts):
        n = nets[cell]
        lines += [tb.inst(f"X{i}", cell, n.ports, {"A": "in", "X": f"o{i}"}),
                  f"CL{i} o{i} 0 {k * c_clk + w:.5e}"]
        meas += [f"meas tran sr_{t} trig v(o{i}) val={0.2 * vdd} rise=1 targ v(o{i}) val={0.8 * vdd} rise=1",
                 f"meas tran sf_{t} trig v(o{i}) val={0.8 * vdd} fall=1 targ v(o{i}) val={0.2 * vdd} fall=1",
                 f"meas tran dr_{t} trig v(in) val={0.5 * vdd} rise=1 targ v(o{i}) val={0.5 * vdd} rise=1",
                 f"meas tran df_{t} trig v(in) val={0.5 * vdd} fall=1 targ v(o{i}) val={0.5 * vdd} fall=1"]
    if cin:
        for j, cell in enumerate(ks):
            n = nets[cell]
            lines += [f"VC{j} ci{j} 0 PULSE(0 {vdd} 0.2n {r:.4e} {r:.4e} 1n 2.4n)",
                      tb.inst(f"XC{j}", cell, n.ports, {"A": f"ci{j}", "X": f"oc{j}"}),
                      f"CC{j} oc{j} 0 {REQ_PINS * c_clk + wire(REQ_PINS):.5e}"]
            meas.append(f"meas tran qin_{tag(cell)} integ i(VC{j}) from=0.1n to=1.1n")
    body = "\n".join(lines) + "\n.tran 1p 4.4n\n.control\nrun\n" + "\n".join(meas) + "\n.endc\n"
    return sim.Deck(name or f"leaf_{corner}", body, sec, temp)


def tag(cell: str) -> str:
    return re.sub(r"\W", "", cell.replace("sky130_fd_sc_hd__", "hd_").replace("ixant12__", ""))


def read_deck(m: dict, corner: str, ks: dict[str, list[int]], ref: bool = True, cin: bool = True) -> dict:
    """{cell: {"edges": {k: (rise, fall) ps}, "delay": {k: (in-rise, in-fall) ps}, "cin_ff"},
    "ref": (rise, fall) ps}; sim.measured fails on any measure without a value."""
    vdd = B.CORNERS[corner][2]
    names = [f"{x}_{tag(c)}_{k}" for c, kk in ks.items() for k in kk for x in ("sr", "sf", "dr", "df")]
    names += [f"{x}_ref" for x in ("sr", "sf")] if ref else []
    names += [f"qin_{tag(c)}" for c in ks] if cin else []
    v = sim.measured(m, names, where=f"the leaf bench at {corner}")
    out: dict = {}
    for c, kk in ks.items():
        t = tag(c)
        out[c] = {"edges": {k: (v[f"sr_{t}_{k}"] * 1e12, v[f"sf_{t}_{k}"] * 1e12) for k in kk},
                  "delay": {k: (v[f"dr_{t}_{k}"] * 1e12, v[f"df_{t}_{k}"] * 1e12) for k in kk}}
        if cin:
            out[c]["cin_ff"] = abs(v[f"qin_{t}"]) / vdd * 1e15
    if ref:
        out["ref"] = (v["sr_ref"] * 1e12, v["sf_ref"] * 1e12)
    return out


def chosen() -> str:
    """The SIZING variant with the library cell's sizes (ValueError if none is)."""
    now = (buf.CLK_SITES, buf.CLK_WN1, buf.CLK_WP1, buf.CLK_NF, buf.CLK_WN, buf.CLK_WP, buf.CLK_OUT_COL)
    for n, (st, a, b, nf, wn, wp, col) in SIZING.items():
        if (st, um(a), um(b), nf, um(wn), um(wp), col) == now:
            return n
    raise ValueError("no SIZING variant has ixant12__clkbuf_4's sizes (ixant/cells/buf.py CLK_*)")


# --------------------------------------------------------------------------- report
def git(*args) -> str:
    return subprocess.run(["git", *args], cwd=ROOT, capture_output=True, text=True).stdout.strip()


def write_report(R: dict, path: Path = REPORT) -> None:
    L, lim = R["limits"], R["limits"]["slew_ps"]
    cells = R["cells"]
    show = [1, 2, 4, 6, 8, 10, 12, 14, 16]
    o = ["# Clock-tree leaf: ixant12__clkbuf_4 (issue 16)", "",
         f"Written by bench/clk/leaf.py (`make clk-leaf`); this run: `{R['command']}` on {R['date']} at commit "
         f"{R['commit']}{' (with uncommitted changes)' if R['dirty'] else ''}, {R['decks']} ngspice decks "
         f"(single-threaded, at most {R['jobs']} at a time), wall time {R['wall_s']:.0f} s.", "",
         "Each buffer (Magic-extracted with parasitic C: ours from the library GDS, the kit's "
         "sky130_fd_sc_hd__clkbuf_4 from the kit GDS as a reference) drives k ANT CLK pins of "
         f"{L['c_clk_ff']:.2f} fF each (the largest C_clk, reports/ant_margins.md section 2) plus "
         "wire(k) = 10 fF + 1 fF x (k - 1), its input a 50 ps 20-80 % edge; output 20-80 % rise / fall (ps).",
         "", "Wire: the buf_2 table's 10 fF plus 1 fF per further pin; 8 pins get 17 fF, 200 um of met1 at "
         "the kit's nom met1 capacitance (sky130_fd_sc_hd__nom.tlef: 25.78e-6 pF/um2 x 0.14 um + "
         "2 x 40.567e-6 pF/um = 0.085 fF/um), for 8 ANT cells of at most 6.90 um each (55 um abutted in a row).",
         "",
         "**Limit.** The ANT cells' clock-slew limit at each corner is the smallest \"max passing\" CLK "
         "20-80 % slew over the ANT cells in reports/ant_margins.md section 2 (the functional run at the "
         "target clock vs CLK slew): " + ", ".join(f"{c} {_ps(lim[c])}" for c in R["corners"]) +
         f". At {REQ_CORNER} that is {lim[REQ_CORNER]:.0f} ps (180 ps, the next slew run there, fails; the "
         f"largest slew whose ramp fits T/2 there is {L['fits_ps'][REQ_CORNER]:.0f} ps). At tt and ff the "
         "largest slew run was 120 ps (the next sweep point does not fit T/2), so their limit is what was run, "
         "not where the cells fail."
         + ("  Cells whose slew bench fails at a corner (reports/ant_margins.md) set no limit there (a corner"
            " where none passes has no limit, 'none'): "
            + ", ".join(f"{n} at {c}" for n, c in L.get("failing", [])) + "." if L.get("failing") else ""), ""]
    o += ["## Largest number of CLK pins per leaf", "",
          "The largest k (of 1 .. 16) with the slower output edge of every leaf of 1 .. k pins within "
          "the corner's limit:", "",
          "| corner | limit | " + " | ".join(cells) + " |", "|---|---|" + "---|" * len(cells)]
    for c in R["corners"]:
        o.append(f"| {c} | {_ps(lim[c])} | " + " | ".join(
            (lambda n: "-" if n is None else f"{n}" if n < KMAX else f">= {KMAX}")(R["pins"][c][n])
            for n in cells) + " |")
    req = R["pins"][REQ_CORNER][CELL]
    o += ["", f"Requirement ({REQ_CORNER}, at least {REQ_PINS} pins + wire within {lim[REQ_CORNER]:.0f} ps): "
          f"{CELL} drives {req} pins there: **{'met' if req >= REQ_PINS else 'NOT met'}**.", ""]
    o += ["## Output slew vs pins", "", "rise / fall (ps), 20-80 %:", "",
          "| corner | cell | " + " | ".join(f"k = {k}" for k in show) + " |", "|---|---|" + "---|" * len(show)]
    for c in R["corners"]:
        for n in cells:
            e = R["res"][c][n]["edges"]
            o.append(f"| {c} | {n} | " + " | ".join(f"{e[str(k)][0]:.0f} / {e[str(k)][1]:.0f}" for k in show) + " |")
    o += ["", "## Delay and input capacitance", "",
          f"50 % in -> 50 % out with {REQ_PINS} pins + wire (input rising / falling, ps); C_in = the charge "
          f"the input takes over its rising edge / VDD, with the same load (fF):", "",
          "| corner | " + " | ".join(f"{n} delay | {n} C_in" for n in cells) + " |",
          "|---|" + "---|---|" * len(cells)]
    for c in R["corners"]:
        row = []
        for n in cells:
            d = R["res"][c][n]["delay"][str(REQ_PINS)]
            row += [f"{d[0]:.0f} / {d[1]:.0f}", f"{R['res'][c][n]['cin_ff']:.2f}"]
        o.append(f"| {c} | " + " | ".join(row) + " |")
    if R.get("sizing"):
        z = R["sizing"]
        o += ["", "## Sizing runs", "",
              "buf.clkbuf drawn with other sizes (bench/clk/leaf.py SIZING; bench-only cells), extracted and "
              f"run the same way: output 20-80 % rise / fall and delay (input rising / falling) with {REQ_PINS} pins "
              "+ wire (ps), and the largest number of pins within the limit:", "",
              "| variant | sites | first stage N / P | output stage | " +
              " | ".join(f"{c} slew | {c} delay | {c} pins" for c in z["corners"]) + " |",
              "|---|---|---|---|" + "---|---|---|" * len(z["corners"])]
        for n, (st, a, b, nf, wn, wp, col) in SIZING.items():
            row = [n + (" (chosen)" if n == z["chosen"] else ""), str(st), f"{a:.2f} / {b:.2f}",
                   f"{nf} x {wn:.2f} / {wp:.2f}"]
            for c in z["corners"]:
                e, d = z["res"][c][n]["edges"][str(REQ_PINS)], z["res"][c][n]["delay"][str(REQ_PINS)]
                row += [f"{e[0]:.0f} / {e[1]:.0f}", f"{d[0]:.0f} / {d[1]:.0f}",
                        "-" if z["pins"][c][n] is None else str(z["pins"][c][n])]
            o.append("| " + " | ".join(row) + " |")
    o += ["", "## Check of this bench against reports/ant_margins.md", "",
          f"ixant12__buf_2 with k = {REF_K} and {REF_WIRE_F * 1e15:.0f} fF of wire (the report's point), rise / fall (ps):", "",
          "| corner | this bench | reports/ant_margins.md |", "|---|---|---|"]
    for c in R["corners"]:
        a, b = R["res"][c]["ref"], L["buf2"][c][str(REF_K)]
        o.append(f"| {c} | {a[0]:.0f} / {a[1]:.0f} | {b[0]:.0f} / {b[1]:.0f} |")
    o.append("")
    path.write_text("\n".join(o))


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("-j", type=int, default=4)
    ap.add_argument("--corners", default=",".join(CORNERS))
    ap.add_argument("--no-sizing", action="store_true", help="skip the sizing runs (SIZING)")
    a = ap.parse_args(argv)
    t0 = time.time()
    corners = a.corners.split(",")
    lim = read_limits()
    OUT.mkdir(parents=True, exist_ok=True)
    gds = library_gds(OUT / "lib.gds")
    nets = netlists(gds, jobs=a.j)
    ks = {c: list(range(1, KMAX + 1)) for c in OURS + KIT}
    decks = [leaf_deck(c, nets, lim.c_clk_f, ks) for c in corners]
    with ThreadPoolExecutor(max(1, a.j)) as ex:
        ms = list(ex.map(lambda d: sim.run(d, OUT / "runs" / d.name), decks))
    res = {c: read_deck(m, c, ks) for c, m in zip(corners, ms)}
    cells = OURS + KIT
    sizing = None
    if not a.no_sizing:
        snets = netlists(sizing_gds(OUT / "sizing.gds"), list(SIZING), [], jobs=a.j)
        sks = {n: list(range(1, KMAX + 1)) for n in SIZING}
        sdecks = [leaf_deck(c, snets, lim.c_clk_f, sks, ref=False, cin=False, name=f"sizing_{c}")
                  for c in SIZING_CORNERS]
        with ThreadPoolExecutor(max(1, a.j)) as ex:
            sms = list(ex.map(lambda d: sim.run(d, OUT / "runs" / d.name), sdecks))
        sres = {c: read_deck(m, c, sks, ref=False, cin=False) for c, m in zip(SIZING_CORNERS, sms)}
        sizing = {"corners": SIZING_CORNERS, "chosen": chosen(), "res": sres,
                  "pins": {c: {n: largest_pins(sres[c][n]["edges"], lim.slew_ps[c]) for n in SIZING}
                           for c in SIZING_CORNERS}}
        decks += sdecks
    R = {"command": "python bench/clk/leaf.py " + " ".join(argv if argv is not None else sys.argv[1:]),
         "date": datetime.date.today().isoformat(), "commit": git("rev-parse", "--short", "HEAD"),
         "dirty": bool(git("status", "--porcelain", "--untracked-files=no")), "decks": len(decks),
         "wall_s": time.time() - t0, "corners": corners, "cells": cells,
         "limits": {"c_clk_ff": lim.c_clk_f * 1e15, "slew_ps": lim.slew_ps, "fits_ps": lim.fits_ps,
                    "failing": lim.failing,
                    "buf2": lim.buf2},
         "pins": {c: {n: largest_pins(res[c][n]["edges"], lim.slew_ps[c]) for n in cells} for c in corners},
         "res": res, "sizing": sizing, "jobs": a.j}
    R = json.loads(json.dumps(R))      # the JSON's form (str keys) for the report writer
    (OUT / "leaf.json").write_text(json.dumps(R, indent=1))
    write_report(R)
    for c in corners:
        print(f"{c}: limit {_ps(lim.slew_ps[c])}, pins " +
              ", ".join(f"{n} {R['pins'][c][n]}" for n in cells), flush=True)
    print(f"wrote {OUT / 'leaf.json'} and {REPORT.relative_to(ROOT)} in {time.time() - t0:.0f} s")
    return 0 if R["pins"][REQ_CORNER][CELL] >= REQ_PINS else 1


if __name__ == "__main__":
    sys.exit(main())
