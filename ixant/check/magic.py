"""Thin wrappers over Magic (batch, -dnull): drc(full) counts and extraction."""
from __future__ import annotations

import re
from pathlib import Path

from .tools import MAGICRC, ToolError, run


def _magic(script: str, cwd: Path, timeout: int = 900) -> str:
    cwd.mkdir(parents=True, exist_ok=True)
    (cwd / "run.tcl").write_text(script)
    return run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), "run.tcl"], cwd, timeout)


def _load(source: Path, cell: str) -> str:
    """Tcl that loads `cell` from a GDS or from a .mag directory, and fails loudly if empty."""
    source = Path(source).resolve()
    if source.suffix == ".gds":
        head = f"gds readonly true\ngds read {{{source}}}\n"
    else:
        head = f"addpath {{{source}}}\n"
    return head + f"""load {cell}
select top cell
set bb [box values]
if {{[lindex $bb 2] - [lindex $bb 0] < 10}} {{ puts "IXANT-EMPTY-CELL"; quit -noprompt }}
"""


def drc(source: Path, cell: str, workdir: Path, style: str = "drc(full)") -> dict[str, list]:
    """Run Magic DRC on `cell`; return {rule text: [boxes (DBU)]}.  Zero errors = {}."""
    return drc_many(source, [cell], workdir, style)[cell]


def drc_many(source: Path, cells: list[str], workdir: Path, style: str = "drc(full)") -> dict[str, dict]:
    """Magic DRC on several top cells of one GDS in a single Magic run."""
    source = Path(source).resolve()
    script = f"gds readonly true\ngds read {{{source}}}\ndrc style {style}\n"
    for cell in cells:
        script += f"""load {cell}
select top cell
set bb [box values]
if {{[lindex $bb 2] - [lindex $bb 0] < 10}} {{ puts "IXANT-EMPTY-CELL {cell}" }}
drc check
drc catchup
foreach {{msg boxes}} [drc listall why] {{
  foreach b $boxes {{ puts "IXANT-DRC\t{cell}\t$msg\t$b" }}
}}
puts "IXANT-DRC-DONE {cell}"
"""
    script += "quit -noprompt\n"
    out = _magic(script, workdir)
    res: dict[str, dict] = {c: {} for c in cells}
    for cell in cells:
        if f"IXANT-EMPTY-CELL {cell}" in out:
            raise ToolError(f"Magic loaded an empty cell {cell} from {source}")
        if f"IXANT-DRC-DONE {cell}" not in out:
            raise ToolError(f"Magic DRC did not finish for {cell}:\n{out[-2000:]}")
    for line in out.splitlines():
        if line.startswith("IXANT-DRC\t"):
            _, cell, msg, box = line.split("\t")
            res[cell].setdefault(msg, []).append(tuple(int(float(v)) for v in box.split()))
    return res


def extract(source: Path, cell: str, workdir: Path, parasitics: bool = False) -> Path:
    """Extract `cell` to SPICE in workdir: LVS netlist, or (parasitics=True) the
    same with every parasitic capacitance kept (cthresh 0).  Returns the netlist path."""
    out_name = f"{cell}.{'pex' if parasitics else 'lvs'}.spice"
    cap = "extract do capacitance\nextract do coupling\nextract do adjust\n" if parasitics else \
          "extract no capacitance\nextract no coupling\n"
    thr = "ext2spice cthresh 0\next2spice rthresh 0\n" if parasitics else ""
    script = _load(source, cell) + f"""extract do local
{cap}extract all
ext2spice lvs
{thr}ext2spice -o {out_name}
puts "IXANT-EXT-DONE"
quit -noprompt
"""
    out = _magic(script, workdir)
    p = Path(workdir) / out_name
    if "IXANT-EXT-DONE" not in out or not p.exists():
        raise ToolError(f"Magic extraction of {cell} failed:\n{out[-2000:]}")
    if parasitics:
        p.write_text(canonical_caps(p.read_text()))
    return p


def canonical_caps(text: str) -> str:
    """Magic writes the parasitic capacitors in hash-table order, which changes from
    run to run; sort them (node pair, then value) and renumber, so that the same
    layout always gives the same netlist text (content-hashed simulation caches)."""
    lines = text.split("\n")
    idx = [i for i, ln in enumerate(lines) if re.match(r"C\d+\s+\S+\s+\S+\s+\S+\s*$", ln)]
    if not idx:
        return text
    caps = sorted((tuple(sorted(lines[i].split()[1:3])), lines[i].split()[3]) for i in idx)
    for k, (i, ((a, b), v)) in enumerate(zip(idx, caps)):
        lines[i] = f"C{k} {a} {b} {v}"
    return "\n".join(lines)


def subckt_ports(netlist: Path, cell: str) -> list[str]:
    """Port order of `cell` in an extracted netlist (Magic orders by port index)."""
    text = Path(netlist).read_text().replace("\n+", " ")
    m = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+(.*)$", text, re.M | re.I)
    if not m:
        raise ToolError(f"no .subckt {cell} in {netlist}")
    return m.group(1).split()
