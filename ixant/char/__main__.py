"""Characterize the library: lib/ixant12__<corner>.lib for every corner, and reports/char.md.

    python -m ixant.char [--corner tt_025C_1v80 ...] [-j N] [--gds build/gds/ixant12.gds]
                         [--lib lib] [--report reports/char.md] [--stats build/char/stats.json]
    python -m ixant.char --only CELL [--only CELL ...] [-j N]

--only characterizes the named cells alone (static or clocked) and puts their groups into
the existing lib/ixant12__<corner>.lib (every other cell's group kept as it is, the cells in
the library's order); its report goes to reports/char_added.md unless --report names one.

Needs the library GDS (`make all` writes build/gds/ixant12.gds).
"""
from __future__ import annotations

import argparse
import json
import sys
import time
from pathlib import Path

from .. import sim
from ..cells import SPECS
from .arcs import from_spec
from .characterize import Runner, characterize, default_jobs, extract_all
from .liberty import merge_liberty, write_liberty
from .report import char_report


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--corner", action="append", choices=list(sim.CORNERS))
    ap.add_argument("-j", type=int, default=default_jobs())
    ap.add_argument("--gds", default="build/gds/ixant12.gds")
    ap.add_argument("--build", default="build/char/lib")
    ap.add_argument("--lib", default="lib")
    ap.add_argument("--report", default=None, help="default reports/char.md (reports/char_added.md with --only)")
    ap.add_argument("--stats", default="build/char/stats.json")
    ap.add_argument("--clocked", action="append", default=[], metavar="CELL",
                    help="also characterize this clocked (ANT) cell (latch model); 'all' for every one")
    ap.add_argument("--only", action="append", default=[], metavar="CELL",
                    help="characterize only this cell and merge it into the existing Liberty files")
    a = ap.parse_args(argv)
    a.report = a.report or ("reports/char_added.md" if a.only else "reports/char.md")
    # the slowest corner (ss: 5 ns transitions, weakest devices) last
    corners = a.corner or sorted(sim.CORNERS, key=lambda k: k.startswith("ss"))
    gds = Path(a.gds)
    if not gds.exists():
        print(f"{gds} missing: run `make all` first", file=sys.stderr)
        return 2
    t0 = time.time()
    # static cells always; clocked cells on request (see reports/char.md, "not characterized")
    want = set(a.clocked)
    unknown = want - {s.name for s in SPECS if s.clock} - {"all"}
    if unknown:
        print(f"not clocked cells of the library: {sorted(unknown)}", file=sys.stderr)
        return 2
    # `all` leaves out the cells whose Liberty is withheld (CellSpec.liberty_withheld);
    # naming one characterizes and writes it
    chosen = [s for s in SPECS if not s.clock or s.name in want or ("all" in want and not s.liberty_withheld)]
    if a.only:
        bad = sorted(set(a.only) - {s.name for s in SPECS})
        if bad or a.clocked:
            print(f"--only: not library cells {bad}" if bad else "--only and --clocked do not go together",
                  file=sys.stderr)
            return 2
        chosen = [s for s in SPECS if s.name in a.only]
    skipped = [s.name for s in SPECS if s not in chosen]
    cells = [from_spec(s) for s in chosen]
    print(f"extracting {len(cells)} cells (Magic, parasitic C) ...", flush=True)
    nets = extract_all([(c, gds) for c in cells], Path(a.build) / "extract", a.j)
    t1 = time.time()
    print(f"extracted in {t1 - t0:.1f} s; characterizing {', '.join(corners)} with -j {a.j}", flush=True)
    runner = Runner(Path(a.build) / "sim", a.j)

    def done(k, res):           # each corner's Liberty as soon as it is complete
        lib = Path(a.lib) / f"ixant12__{k}.lib"
        if a.only:
            p = merge_liberty(lib, res, k, [s.name for s in SPECS], lib)
        else:
            p = write_liberty(res, k, lib)
        print(f"wrote {p} ({time.time() - t1:.0f} s into the simulation)", flush=True)
    results = characterize(cells, nets, corners, runner, on_corner=done)
    results = {k: results[k] for k in sim.CORNERS if k in results}      # the report in the usual order
    t2 = time.time()
    stats = {"corners": corners, "jobs": a.j, "runs": runner.runs, "cached": runner.cached,
             "core_h": round(runner.core_s / 3600, 2), "core_unknown": runner.core_unknown, "skipped": skipped,
             "extract_s": round(t1 - t0, 1), "sim_s": round(t2 - t1, 1), "total_s": round(time.time() - t0, 1)}
    Path(a.stats).parent.mkdir(parents=True, exist_ok=True)
    Path(a.stats).write_text(json.dumps(stats, indent=1))
    if a.report:
        Path(a.report).parent.mkdir(parents=True, exist_ok=True)
        text = char_report(results, stats)
        if a.only:
            text = text.replace("# ixant12 characterization summary\n",
                                "# ixant12 characterization: cells added to the library's Liberty\n\n"
                                f"`python -m ixant.char --only {' --only '.join(a.only)}` characterized these cells "
                                "alone and put their groups into lib/ixant12__<corner>.lib; every other cell's "
                                "figures are those of reports/char.md.\n", 1)
        Path(a.report).write_text(text)
        print(f"wrote {a.report}")
    print(f"ngspice runs: {runner.runs}; wall: extraction {t1 - t0:.1f} s, simulation {t2 - t1:.1f} s, "
          f"total {time.time() - t0:.1f} s", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
