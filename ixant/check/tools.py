"""Where the kit and its tool set-ups live, and a runner for batch tools."""
from __future__ import annotations

import os
import signal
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


def _tail(text, n: int = 1500) -> str:
    if isinstance(text, bytes):
        text = text.decode(errors="replace")
    return (text or "")[-n:]


def run_out(cmd: list[str], cwd: Path, timeout: float = 600, env: dict | None = None) -> tuple[str, str]:
    """Run a batch tool in `cwd` with stdin closed; return (stdout, stderr).

    A check that cannot run fails: ToolError naming the tool if the run folder is
    missing, the executable is not found or cannot start, the run times out (it is
    killed; the message says after how long), it is killed by a signal (a negative
    return code: the signal is named) or it exits non-zero."""
    tool = cmd[0]
    cwd = Path(cwd)
    if not cwd.is_dir():             # subprocess reports a missing cwd as a missing executable
        raise ToolError(f"{tool}: run folder {cwd} does not exist")
    e = dict(os.environ)
    e.update(env or {})
    try:                             # own session: a time-out kills the tool's whole process group
        p = subprocess.Popen(cmd, cwd=cwd, env=e, text=True, stdin=subprocess.DEVNULL,
                             stdout=subprocess.PIPE, stderr=subprocess.PIPE, start_new_session=True)
    except FileNotFoundError as x:
        raise ToolError(f"{tool}: executable not found ({x.strerror}); is it on PATH? "
                        "(README lists the tools)") from None
    except PermissionError as x:
        raise ToolError(f"{tool}: cannot be started ({x.strerror})") from None
    try:
        out, err = p.communicate(timeout=timeout)
    except subprocess.TimeoutExpired:
        os.killpg(p.pid, signal.SIGKILL)
        out, err = p.communicate()
        raise ToolError(f"{tool} timed out after {timeout:g} s in {cwd} (killed); output so far:\n"
                        f"{_tail(out)}\n{_tail(err)}") from None
    except BaseException:            # interrupted: do not leave the tool running
        os.killpg(p.pid, signal.SIGKILL)
        p.wait()
        raise
    if p.returncode < 0:
        try:
            sig = signal.Signals(-p.returncode).name
        except ValueError:
            sig = f"signal {-p.returncode}"
        raise ToolError(f"{tool} was killed by {sig} (crash) in {cwd}:\n{_tail(out)}\n{_tail(err)}")
    if p.returncode != 0:
        raise ToolError(f"{tool} exited {p.returncode} in {cwd}:\n{_tail(out)}\n{_tail(err)}")
    return out, err


def run(cmd: list[str], cwd: Path, timeout: float = 600, env: dict | None = None) -> str:
    """run_out(), stdout and stderr joined (stdout first)."""
    out, err = run_out(cmd, cwd, timeout, env)
    return out + err
