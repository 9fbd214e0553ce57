"""Validation of the characterizer against the kit: the same engine, run on a
Magic extraction (parasitic C) of the kit's own layout of
sky130_fd_sc_hd__{inv_1,buf_1,nand2_1,maj3_1} (read-only reference bench),
at the kit's own index points, compared entry by entry with the kit's
sky130_fd_sc_hd__tt_025C_1v80.lib.  Writes reports/char_validation.md.

    python -m ixant.char.kit [-j N] [--report reports/char_validation.md]

Nothing is tuned to match: the engine, waveform, thresholds and power
convention are those used for the library (bench.py).
"""
from __future__ import annotations

import argparse
import pickle
import statistics
import sys
import time
from pathlib import Path

from .. import sim
from ..check.tools import HD_GDS, HD_LIB_TT, KIT
from . import bench
from .arcs import CharCell, arcs
from .characterize import TABLES, Runner, characterize, default_jobs, extract_all
from .kitref import read_cell

CORNER = "tt_025C_1v80"
# declared functions (as the kit's .lib states them), so the kit cells run
# through exactly the path a library cell takes
KIT_CELLS = [
    CharCell("sky130_fd_sc_hd__inv_1", ["A"], ["Y"], {"Y": "!A"}, 0.0),
    CharCell("sky130_fd_sc_hd__buf_1", ["A"], ["X"], {"X": "A"}, 0.0),
    CharCell("sky130_fd_sc_hd__nand2_1", ["A", "B"], ["Y"], {"Y": "!(A&B)"}, 0.0),
    CharCell("sky130_fd_sc_hd__maj3_1", ["A", "B", "C"], ["X"], {"X": "(A&B)|(A&C)|(B&C)"}, 0.0),
]
# a latch, transparent while GATE is high: the path a clocked (ANT) CellSpec takes
KIT_LATCH = CharCell("sky130_fd_sc_hd__dlxtp_1", ["D"], ["Q"], {"Q": "D"}, 0.0, clock="GATE")
# the kit's original (micro-binned s8) models, for the model-set cross-check
ORIG_MODELS = KIT / "libs.tech/ngspice/sky130.lib.spice"


def rel(a: float, b: float) -> float:
    return (a - b) / abs(b)


def compare(ours: dict, kit: dict) -> list[dict]:
    """Rows: cell, arc, table, metric, median |err|, signed median, worst err and where."""
    rows = []
    for cell, r in ours.items():
        k = kit[cell]
        for ar in r.arcs:
            ka = [a for a in k["arcs"] if a["related"] == ar.arc.related and a["pin"] == ar.arc.pin
                  and a["type"] == ar.arc.kind]
            if not ka:
                raise KeyError(f"kit has no {ar.arc.kind} arc {ar.arc.related}->{ar.arc.pin} in {cell}")
            ka = ka[0]
            for t in ar.tables:
                i1, i2, kv = ka["tables"][t]
                assert all(abs(x / y - 1) < 1e-5 for x, y in zip(i1, ar.slews)), (cell, t, i1, ar.slews)
                ov = ar.tables[t]
                if t.endswith("power"):
                    # power entries cross zero (fall_power is negative): error relative
                    # to the largest |entry| of the kit table
                    metric, scale = "of full scale", max(abs(x) for row in kv for x in row)
                elif t.endswith("constraint"):
                    metric, scale = "ns", None          # setup/hold cross zero: absolute, ns
                else:
                    metric, scale = "relative", None
                errs = []
                for i in range(len(i1)):
                    for j in range(len(i2)):
                        if metric == "relative":
                            e = rel(ov[i][j], kv[i][j])
                        elif metric == "ns":
                            e = ov[i][j] - kv[i][j]
                        else:
                            e = (ov[i][j] - kv[i][j]) / scale
                        errs.append((e, i, j, ov[i][j], kv[i][j]))
                rows.append({"cell": cell, "arc": ar.arc, "table": t, "metric": metric,
                             "median": statistics.median(abs(e[0]) for e in errs),
                             "signed_median": statistics.median(e[0] for e in errs),
                             "worst": max(errs, key=lambda e: abs(e[0])), "i1": i1, "i2": i2})
    return rows


def run_validation(jobs: int, workdir: Path, latch: bool = True) -> tuple[dict, dict, Runner, float]:
    t0 = time.time()
    cells = KIT_CELLS + ([KIT_LATCH] if latch else [])
    nets = extract_all([(c, HD_GDS) for c in cells], workdir / "extract", jobs)
    text = Path(HD_LIB_TT).read_text()
    kit = {c.name: read_cell(HD_LIB_TT, c.name, text) for c in cells}
    for c in cells:
        c.area = kit[c.name]["area"]
    idx = {CORNER: {}}
    for c in cells:
        a = [x for x in kit[c.name]["arcs"] if x["type"] in ("combinational", "rising_edge")][0]
        i1, i2, _ = a["tables"]["cell_rise"]
        con = [x for x in kit[c.name]["arcs"] if x["type"] == "setup_falling"]
        idx[CORNER][c.name] = (i1, i2) + ((con[0]["tables"]["rise_constraint"][0],) if con else ())
    runner = Runner(workdir / "sim", jobs)
    res = characterize(cells, nets, [CORNER], runner, indices=idx, tag="kit_")
    return res[CORNER], kit, runner, time.time() - t0


def model_crosscheck(nets: dict, workdir: Path, runner: Runner) -> list[tuple]:
    """inv_1 at four kit index points with both model sets (combined/continuous,
    which we use, and the kit's original libs.tech/ngspice models)."""
    c = KIT_CELLS[0]
    pts = [(0.0100000, 0.0005), (0.0100000, 0.0095206), (0.1224740, 0.0254232), (0.0531329, 0.181284)]
    out = {}
    for tag, lib in (("combined", ""), ("original", str(ORIG_MODELS))):
        td = bench.timing_deck(f"xcheck_{tag}", [bench.Group(c, nets[c.name], arcs(c)[0], pts)], CORNER,
                               settle_ns=1.5, tmax_ns=0.0005)
        td.deck.lib = lib
        runner.run([_job(td, out, tag)], f"models {tag}")
    return [(p, out["combined"][i], out["original"][i]) for i, p in enumerate(pts)]


def sta_read_script(lib: Path) -> str:
    """OpenSTA Tcl that reads a Liberty file and reports every cell of it."""
    return (f"read_liberty {Path(lib).resolve()}\n"
            "foreach c [get_lib_cells */*] { report_lib_cell [get_full_name $c] }\n")


def sta_report(lib: Path, work: Path) -> str:
    from ..check.tools import run
    tcl = work / "sta_read.tcl"
    tcl.write_text(sta_read_script(lib))
    return run(["sta", "-no_init", "-no_splash", "-exit", str(tcl)], work, timeout=300)


def _job(td, out, tag):
    from .characterize import Job
    return Job(td.deck, lambda r: out.__setitem__(tag, bench.parse_timing(td, r)[0]))


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("-j", type=int, default=default_jobs())
    ap.add_argument("--build", default="build/char/kit")
    ap.add_argument("--report", default="reports/char_validation.md")
    ap.add_argument("--no-crosscheck", action="store_true")
    ap.add_argument("--report-only", action="store_true", help="rewrite the report from the last run's saved results")
    a = ap.parse_args(argv)
    work = Path(a.build)
    saved = work / "results.pkl"
    if a.report_only:
        ours, kit, xc, runner, secs = pickle.loads(saved.read_bytes())
    else:
        ours, kit, runner, secs = run_validation(a.j, work)
        xc = None
        if not a.no_crosscheck:
            nets = extract_all([(KIT_CELLS[0], HD_GDS)], work / "extract", 1)
            xc = model_crosscheck(nets, work / "sim", runner)
        saved.write_bytes(pickle.dumps((ours, kit, xc, runner, secs)))
    rows = compare(ours, kit)
    # the kit cells as characterized, as a Liberty file, read back by OpenSTA: the
    # latch (dlxtp_1) exercises the clocked-cell path of the writer
    from .liberty import write_liberty
    libp = write_liberty(ours, CORNER, work / f"kit_cells__{CORNER}.lib")
    sta = sta_report(libp, work)
    from .report import validation_report
    text = validation_report(rows, ours, kit, xc, runner, secs, sta)
    Path(a.report).parent.mkdir(parents=True, exist_ok=True)
    Path(a.report).write_text(text)
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
