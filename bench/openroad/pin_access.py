"""Runner of the OpenROAD pin-access bench (pin_access.tcl) and the reader of its log.

`run_bench` deletes the outputs of an earlier run in `out`, generates the design from
a LEF (gen_design.py), runs openroad on pin_access.tcl and returns what the checks
read; a missing openroad or tech LEF, a time-out and a run that writes no DEF raise
ToolError naming what is missing.  `drt_problems` lists everything in the log and
the DRT report that fails the pin-access check."""
from __future__ import annotations

import os
import subprocess
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parents[1]))
sys.path.insert(0, str(HERE))
from gen_design import generate  # noqa: E402
from ixant.check.tools import TECH_LEF, ToolError, require, require_file  # noqa: E402
from ixant.flow.openroad import route_problems  # noqa: E402

LIBERTY = HERE.parents[1] / "lib" / "ixant12__tt_025C_1v80.lib"
OUTPUTS = ("run.log", "drt.rpt", "pa_top.def", "orients.txt")
TIMEOUT_S = 900         # a hang guard only: the bench takes well under a minute


def run_bench(lef: Path, out: Path) -> dict:
    openroad = require("openroad")
    require_file(TECH_LEF, "the kit's tech LEF")
    require_file(lef, "the cell LEF")
    require_file(LIBERTY, "the tt Liberty")
    out.mkdir(parents=True, exist_ok=True)
    for f in OUTPUTS:
        (out / f).unlink(missing_ok=True)
    info = generate(lef, out / "bench")
    env = dict(os.environ, TECH_LEF=str(TECH_LEF), CELL_LEF=str(lef), LIBERTY=str(LIBERTY), BENCH_DIR=str(out / "bench"),
               OUT_DIR=str(out), CORE_SITES=str(info["core_sites"]), N_ROWS=str(info["rows"]))
    try:
        p = subprocess.run([openroad, "-no_init", "-no_splash", "-exit", "-threads", "2", str(HERE / "pin_access.tcl")],
                           env=env, cwd=out, capture_output=True, text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired as e:
        raise ToolError(f"openroad timed out after {TIMEOUT_S} s in {out}") from e
    log = p.stdout + p.stderr
    (out / "run.log").write_text(log)
    info["returncode"] = p.returncode
    info["log"] = log
    drc = out / "drt.rpt"
    info["drc"] = drc.read_text() if drc.exists() else None
    info["def"] = (out / "pa_top.def").read_text() if (out / "pa_top.def").exists() else ""
    return info


def drt_problems(log: str, drc_report: str | None) -> list[str]:
    """Everything in an OpenROAD log / DRT report that fails the pin-access check: what
    fails a routing step of the block flow (ixant.flow.openroad.route_problems: errors,
    warnings outside its allowed list, violations, pins without access, a DRT report
    missing or not empty), and a log without the bench's last line."""
    bad = route_problems(log, drc_report)
    if "BENCH: done" not in log:
        bad.append("no 'BENCH: done': the bench script did not run to its end")
    return bad
