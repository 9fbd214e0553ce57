"""Where the kit and its tool set-ups live, and a runner for batch tools."""
from __future__ import annotations

import os
import subprocess
from pathlib import Path

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
PDK = os.environ.get("PDK", "sky130A")
KIT = PDK_ROOT / PDK
MAGICRC = KIT / "libs.tech/magic/sky130A.magicrc"
NETGEN_SETUP = KIT / "libs.tech/netgen/sky130A_setup.tcl"
KLAYOUT_DRC = KIT / "libs.tech/klayout/drc/sky130A_mr.drc"
SPICE_LIB = KIT / "libs.tech/combined/sky130.lib.spice"
SPINIT = KIT / "libs.tech/combined/spinit"
HD = KIT / "libs.ref/sky130_fd_sc_hd"
HD_GDS = HD / "gds/sky130_fd_sc_hd.gds"
HD_SPICE = HD / "spice/sky130_fd_sc_hd.spice"
HD_LIB_TT = HD / "lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
TECH_LEF = KIT / "libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef"


class ToolError(RuntimeError):
    pass


# the tools the checks run; .ci/check-tools and the README list the same
TOOLS = ("magic", "netgen", "klayout", "ngspice", "iverilog", "openroad", "sta", "yosys")


def require(tool: str) -> str:
    """Full path of `tool` on PATH; ToolError naming it if it is not there."""
    import shutil
    path = shutil.which(tool)
    if path is None:
        raise ToolError(f"{tool} is not on PATH (needed by this check; README lists the tools)")
    return path


def require_file(path: Path, what: str) -> Path:
    """`path` if it exists; ToolError naming it and what it is otherwise."""
    if not Path(path).exists():
        raise ToolError(f"{what} is missing: {path}")
    return Path(path)


def run(cmd: list[str], cwd: Path, timeout: int = 600, env: dict | None = None) -> str:
    """Run a batch tool; return stdout+stderr.  Raises ToolError if it fails to run."""
    e = dict(os.environ)
    e.update(env or {})
    p = subprocess.run(cmd, cwd=cwd, capture_output=True, text=True, timeout=timeout, env=e)
    out = p.stdout + p.stderr
    if p.returncode != 0:
        raise ToolError(f"{cmd[0]} exited {p.returncode} in {cwd}:\n{out[-3000:]}")
    return out
