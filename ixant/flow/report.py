"""reports/block_<design>.md: what a flow run made and what its checks said, read from
the run's own outputs (the routed DEF, the router's log, the DRC/LVS/STA results)."""
from __future__ import annotations

import re
import subprocess
from collections import Counter
from datetime import date
from pathlib import Path

from .. import template as T
from ..geom import to_um
from ..lefread import read_lef
from .run import CELL_LEF, ROOT, Result

SPACERS = re.compile(r"ixant12__(fill|decap)_\d+$")


def components(def_text: str) -> Counter:
    """{master: count} of the DEF's COMPONENTS."""
    sec = def_text.split("\nCOMPONENTS", 1)[1].split("END COMPONENTS", 1)[0]
    return Counter(m.group(1) for m in re.finditer(r"^\s+-\s+\S+\s+(\S+)", sec, re.M))


def areas(def_text: str, counts: Counter) -> dict[str, float]:
    """um^2 of the die, the core (its rows) and the cells: all, and without the spacers."""
    units = int(re.search(r"UNITS DISTANCE MICRONS (\d+)", def_text).group(1))
    x0, y0, x1, y1 = map(int, re.search(r"DIEAREA \( (-?\d+) (-?\d+) \) \( (-?\d+) (-?\d+) \)", def_text).groups())
    rows = re.findall(r"^ROW \S+ \S+ -?\d+ -?\d+ \S+ DO (\d+) BY 1 STEP (\d+) 0", def_text, re.M)
    macros = read_lef(CELL_LEF)
    core = sum(int(n) * int(step) / units for n, step in rows) * to_um(T.ROW_H)
    cell = {m: macros[m]["size"][0] * macros[m]["size"][1] for m in counts}
    return {"die": (x1 - x0) * (y1 - y0) / units ** 2, "core": core,
            "cells": sum(cell[m] * n for m, n in counts.items()),
            "cells_no_spacers": sum(cell[m] * n for m, n in counts.items() if not SPACERS.match(m))}


def wirelength(log: str) -> dict[str, int]:
    """um per layer and in total, from detailed_route's last summary."""
    total = re.findall(r"^Total wire length = (\d+) um\.", log, re.M)
    per = dict(re.findall(r"^Total wire length on LAYER (\S+) = (\d+) um\.", log, re.M))
    return {"total": int(total[-1]), **{k: int(v) for k, v in per.items()}}


def commit() -> str:
    try:
        return subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                              text=True, timeout=30).stdout.strip() or "unknown"
    except OSError:
        return "unknown"


def write(r: Result, path: Path) -> str:
    d = r.design
    def_text = r.routed.def_file.read_text()
    counts = components(def_text)
    a = areas(def_text, counts)
    wl = wirelength(r.routed.log)
    fails = r.failures()
    lines = [f"# Routed block: {d.top}", "",
             f"Made by `make block-{d.name}` (`python -m ixant.flow {d.name}`), commit {commit()}, {date.today()}; "
             f"the flow's steps in ixant/flow/run.py, its scripts in block/flow/, the design in block/{d.name}/, "
             "its constraints in block/spec.toml.", "",
             "## Verdicts", "",
             "| step | verdict |", "|---|---|"]
    verdicts = {
        "route": "0 detailed-route violations, every pin accessed, no warning outside the allowed list",
        "stream": f"{len(r.cells)} cell masters merged from build/gds/ixant12.gds",
        "drc": (f"Magic drc(full): {sum(len(v) for v in r.drc['magic'].values())} errors; KLayout sky130A_mr.drc "
                f"(feol, beol, offgrid): {sum(r.drc['klayout'].values())} items"),
        "lvs": "netgen: Circuits match uniquely" if r.lvs.match else f"netgen: {r.lvs.reason}",
        "signoff": "no violation, no unconstrained endpoint, every net annotated" if "signoff" not in fails
        else "; ".join(fails["signoff"]),
    }
    for step, v in verdicts.items():
        lines.append(f"| {step} | {v} |")
    lines += ["", f"Specification (block/spec.toml) against the applied constraints and corners: "
              + ("equal" if not r.spec else "; ".join(r.spec)), "",
              "## Worst slack (ns), OpenSTA with OpenRCX parasitics", "",
              "| corner | RC rules | setup (max) | hold (min) | least slew margin: pin, slew / limit (ns) "
              "| least capacitance margin: pin, load / limit (pF) |", "|---|---|---|---|---|---|"]
    so = r.signed.reading
    for c, rc in so.rc.items():
        sl, cap = so.limits[(c, "slew")], so.limits[(c, "capacitance")]
        lines.append(f"| {c} | {rc} | {so.slack[(c, 'max')]:.4f} | {so.slack[(c, 'min')]:.4f} "
                     f"| {sl[0]}, {sl[2]:.4f} / {sl[1]:.4f} | {cap[0]}, {cap[2]:.4f} / {cap[1]:.4f} |")
    lines += ["", "## Area and wiring", "",
              f"- die {a['die']:.1f} um^2, core (rows) {a['core']:.1f} um^2",
              f"- cells without spacers (logic, ties, taps) {a['cells_no_spacers']:.1f} um^2: utilisation "
              f"{100 * a['cells_no_spacers'] / a['core']:.1f} % of the core; with decap and fill "
              f"{100 * a['cells'] / a['core']:.1f} %",
              f"- wirelength {wl['total']} um (" + ", ".join(f"{k} {v}" for k, v in wl.items() if k != 'total') + ")",
              "", "## Cells by master", "", "| master | count |", "|---|---|"]
    lines += [f"| {m} | {n} |" for m, n in sorted(counts.items())]
    text = "\n".join(lines) + "\n"
    Path(path).write_text(text)
    return text
