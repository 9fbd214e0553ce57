"""Runs an OpenROAD script of the block flow (block/flow/*.tcl) and reads its log.

A step that cannot run fails: ToolError when openroad is missing, crashes, exits
non-zero (a Tcl error stops the script and openroad exits 1), times out, or ends
without the script's completion line.  `problems` lists everything in a log that
fails the step: an ERROR or CRITICAL message, any WARNING outside ALLOWED_WARNINGS, a
Tcl `Error:`, an OpenSTA `Warning:`, detailed-route violations, pins without access."""
from __future__ import annotations

import re
from pathlib import Path

from ..check.tools import ToolError, require, run_out

FLOW_DIR = Path(__file__).resolve().parents[2] / "block" / "flow"
TIMEOUT_S = 1200      # a hang guard only: the row-cell block's flow takes seconds

# warnings that come from the kit's tech LEF, not from our cells or the design
ALLOWED_WARNINGS = {
    "DRT-0349": "sky130_fd_sc_hd__nom.tlef: LEF58_ENCLOSURE without CUTCLASS on mcon..via4, "
                "which the router does not read (the same in the kit's own ORFS flow)",
}
MESSAGE = re.compile(r"^\[(ERROR|WARNING|CRITICAL)\s+([A-Z]+-\d+)\]\s*(.*)$")


def run(script: str, env: dict[str, str], out: Path, log_name: str, done: str) -> str:
    """Run block/flow/<script> with `env` in `out`; write the log to out/<log_name> and
    return it.  ToolError unless the log holds the line `done`."""
    openroad = require("openroad")
    out = Path(out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    log_path = out / log_name
    log_path.unlink(missing_ok=True)
    env = dict(env, OUT=str(out))
    try:
        stdout, stderr = run_out([openroad, "-no_init", "-no_splash", "-exit", "-threads", "2",
                                  str(FLOW_DIR / script)], out, TIMEOUT_S, env)
    except ToolError as e:
        log_path.write_text(str(e))
        raise
    log = stdout + stderr
    log_path.write_text(log)
    if done not in log.splitlines():
        raise ToolError(f"openroad {script} did not reach its end (no {done!r}); the log ends:\n{log[-2000:]}")
    return log


def problems(log: str) -> list[str]:
    """The lines of an OpenROAD log that fail its step (see the module text)."""
    bad = []
    for line in log.splitlines():
        s = line.strip()
        m = MESSAGE.match(s)
        if m and (m.group(1) != "WARNING" or m.group(2) not in ALLOWED_WARNINGS):
            bad.append(s)
        elif s.startswith(("Error:", "Warning:")):
            bad.append(s)
    return bad


def route_problems(log: str, drc_report: str | None) -> list[str]:
    """What fails the routing step besides `problems`: detailed-route violations at its
    end, a DRT report that is missing or not empty, pins without an access point."""
    bad = problems(log)
    viol = re.findall(r"Number of violations = (\d+)", log)
    if not viol:
        bad.append("no 'Number of violations' line: detailed_route did not run to its end")
    elif int(viol[-1]):
        bad.append(f"detailed route ends with {viol[-1]} violations")
    for key in ("stdCellPinNoAp", "macroNoAp"):
        for n in re.findall(rf"#{key}\s*=\s*(\d+)", log):
            if int(n):
                bad.append(f"#{key} = {n}")
    if drc_report is None:
        bad.append("no detailed-route DRC report written")
    elif drc_report.strip():
        bad.append("detailed-route DRC report not empty:\n" + drc_report[:2000])
    return bad
