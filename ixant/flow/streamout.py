"""Stream-out of a routed block: block/flow/stream_out.py in KLayout turns the routed
DEF into GDS and merges the cells' layout from the library GDS.  The LEF/DEF layer map
it reads is written here from ixant/tech.py (the one place of the kit's GDS numbers)."""
from __future__ import annotations

from pathlib import Path

from ..check.tools import TECH_LEF, ToolError, require, require_file, run_out
from ..tech import LAYERS
from .openroad import FLOW_DIR

ROUTING = ("li1", "met1", "met2", "met3", "met4", "met5")
CUTS = ("mcon", "via", "via2", "via3", "via4")
TIMEOUT_S = 600       # a hang guard only: seconds


def layer_map() -> str:
    """KLayout LEF/DEF layer map: wires, vias and pins of each routing layer on its
    drawing purpose, pins also on its pin purpose, pin names as labels."""
    lines = ["# LEF/DEF layer -> GDS, written by ixant/flow/streamout.py from ixant/tech.py"]
    for name in ROUTING:
        lay = LAYERS[name]
        lines += [f"{name} NET,SPNET,VIA,PIN,LEFPIN {lay.gds} {lay.drawing}",
                  f"{name} PIN,LEFPIN {lay.gds} {lay.pin}",
                  f"NAME {name}/PIN {lay.gds} {lay.label}"]
    lines += [f"{name} VIA {LAYERS[name].gds} {LAYERS[name].drawing}" for name in CUTS]
    lines.append(f"DIEAREA ALL {LAYERS['prBoundary'].gds} {LAYERS['prBoundary'].drawing}")
    return "\n".join(lines) + "\n"


def stream(def_file: Path, cell_lef: Path, lib_gds: Path, top: str, out_gds: Path) -> list[str]:
    """Write `out_gds` (top cell `top`) from `def_file`; return the cell masters it placed.
    ToolError when KLayout fails (a placed cell without layout, an orphan cell, an
    unreadable DEF) or does not reach its last line."""
    klayout = require("klayout")
    for f, what in ((def_file, "routed DEF"), (cell_lef, "cell LEF"), (lib_gds, "library GDS"),
                    (TECH_LEF, "the kit's tech LEF")):
        require_file(f, what)
    out_gds = Path(out_gds).resolve()
    work = out_gds.parent
    work.mkdir(parents=True, exist_ok=True)
    out_gds.unlink(missing_ok=True)
    lmap = work / "layers.map"
    lmap.write_text(layer_map())
    args = {"in_def": Path(def_file).resolve(), "lef": f"{TECH_LEF},{Path(cell_lef).resolve()}",
            "map": lmap, "gds": Path(lib_gds).resolve(), "top": top, "out": out_gds}
    cmd = [klayout, "-b", "-r", str(FLOW_DIR / "stream_out.py")]
    for k, v in args.items():
        cmd += ["-rd", f"{k}={v}"]
    stdout, stderr = run_out(cmd, work, TIMEOUT_S)
    log = stdout + stderr
    (work / "stream.log").write_text(log)
    lines = log.splitlines()
    if "STREAM: done" not in lines or not out_gds.exists():
        raise ToolError(f"KLayout stream-out of {top} did not finish (no 'STREAM: done' or no GDS):\n{log[-2000:]}")
    cells = next((ln.split()[2:] for ln in lines if ln.startswith("STREAM: cells ")), None)
    if not cells:
        raise ToolError(f"KLayout stream-out of {top} names no placed cell")
    return cells
