"""The schematic side of a block's LVS: a SPICE netlist made from OpenROAD's powered
Verilog (`write_verilog -include_pwr_gnd`), one X line per instance with its pins in the
order of the cell's `.subckt` line in the hand CDL, followed by those `.subckt`s copied
from cdl/.  Cells without devices (tap, fill) are left out, as Magic's extraction of the
layout leaves them out; their rails are checked by the cells' own structure test
(tests/2_cell_drc_lvs/test_lvs.py)."""
from __future__ import annotations

import re
from pathlib import Path

from ..cells import SPECS
from .verilog import Module, VerilogError

CDL_DIR = Path(__file__).resolve().parents[2] / "cdl"


def cdl_subckts(cdl_dir: Path = CDL_DIR) -> dict[str, tuple[list[str], str, bool]]:
    """{cell: (ports, text of .subckt .. .ends, has devices)} of every cell in the CDL files."""
    subs = {}
    for f in sorted(Path(cdl_dir).glob("*.cdl")):
        text = re.sub(r"\n\+", " ", f.read_text())
        for m in re.finditer(r"^\.subckt\s+(\S+)([^\n]*)\n(.*?)^\.ends\b[^\n]*", text, re.M | re.S | re.I):
            body = [ln for ln in m.group(3).splitlines() if ln.strip() and not ln.lstrip().startswith("*")]
            subs[m.group(1)] = (m.group(2).split(), m.group(0), bool(body))
    return subs


def write(mod: Module, cdl_dir: Path = CDL_DIR, source: str = "") -> str:
    """SPICE text of `mod` with the CDL of its cells.  VerilogError on an instance of a
    cell with no CDL, or with a pin its CDL does not have."""
    subs = cdl_subckts(cdl_dir)
    known = {s.name for s in SPECS}
    lines = [f"* {mod.name}: from {source or 'OpenROAD powered Verilog'}; cells from the hand CDL ({cdl_dir.name}/)",
             f".subckt {mod.name} {' '.join(mod.ports)}"]
    used = []
    for inst in mod.instances:
        if inst.cell not in subs or inst.cell not in known:
            raise VerilogError(f"instance {inst.name}: cell {inst.cell} is not an ixant12 cell with a CDL subcircuit")
        ports, _, devices = subs[inst.cell]
        extra = sorted(set(inst.pins) - set(ports))
        if extra:
            raise VerilogError(f"instance {inst.name} ({inst.cell}): pins {extra} are not in its CDL .subckt")
        if not devices:
            continue
        nets = [inst.pins.get(p, f"{inst.name}/{p}") for p in ports]   # an open pin: a net of its own
        lines.append(f"X{inst.name} {' '.join(nets)} {inst.cell}")
        if inst.cell not in used:
            used.append(inst.cell)
    lines.append(".ends")
    for cell in sorted(used):
        lines += ["", subs[cell][1]]
    return "\n".join(lines) + "\n"
