"""Thin wrappers over Magic (batch, -dnull): drc(full) counts and extraction.

A check that cannot run fails (ToolError), never passes.  What Magic 8.3.629 does
with a damaged input, as run here (tests/2_cell_drc_lvs/test_check_garbled.py):

- a cell name not in the GDS: `load` prints "Cell <name> couldn't be read" and
  "Creating new cell", makes an empty cell (box 0 0 1 1), and DRC of it finds no
  errors.  Caught by that message and by the empty-box test (IXANT-EMPTY-CELL).
- a truncated GDS (cut anywhere, also at a record boundary or to 0 bytes):
  `gds read` prints 'Error while reading cell "<cell>" (byte position <n>):
  Unexpected EOF.' on stderr, keeps the cells read before the cut, and exits 0;
  a cell read before the cut loads and is checked normally.  Caught by that message.
- a GDS that is not there: "Cannot open <path> to read GDS-II stream input."
- an unknown DRC style: "The DRC styles are: ..." and the style stays drc(fast);
  caught by requiring 'DRC style is now "<style>"'.
- a Tcl error in the script: 'Error parsing "run.tcl": ...', the rest of the
  script is skipped and Magic exits 0; caught by that message and by the
  completion markers (IXANT-DRC-DONE <cell>, IXANT-EXT-DONE), which are required.

Magic's output of each run is written to the run folder (drc.log, <cell>.ext.log);
old outputs (the log, the netlist, every .ext) are deleted before a run so that a
file of an earlier run is never read as this run's result."""
from __future__ import annotations

import re
from pathlib import Path

from .tools import MAGICRC, ToolError, require_file, run

# lines of Magic's output that mean the input could not be read (see the module text)
READ_ERRORS = re.compile(r"^(Error while reading cell .*|Cannot open .* to read GDS-II stream input\.)$", re.M)
SCRIPT_ERROR = re.compile(r'^Error parsing "run\.tcl": .*$', re.M)
DRC_LINE = re.compile(r"IXANT-DRC\t([^\t]+)\t([^\t]+)\t(-?\d+) (-?\d+) (-?\d+) (-?\d+)")


def _magic(script: str, cwd: Path, timeout: int = 900) -> str:
    cwd.mkdir(parents=True, exist_ok=True)
    (cwd / "run.tcl").write_text(script)
    return run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), "run.tcl"], cwd, timeout)


def _source(source: Path) -> Path:
    source = Path(source).resolve()
    return require_file(source, "GDS for Magic" if source.suffix == ".gds" else ".mag folder for Magic")


def _load(source: Path, cell: str) -> str:
    """Tcl that loads `cell` from a GDS or from a .mag directory, and fails loudly if empty."""
    if source.suffix == ".gds":
        head = f"gds readonly true\ngds read {{{source}}}\n"
    else:
        head = f"addpath {{{source}}}\n"
    return head + f"""load {cell}
select top cell
set bb [box values]
if {{[lindex $bb 2] - [lindex $bb 0] < 10}} {{ puts "IXANT-EMPTY-CELL {cell}"; quit -noprompt }}
"""


def check_read(out: str, source: Path, cells: list[str]) -> None:
    """ToolError if Magic's output shows that `source` or one of `cells` could not be
    read, that a cell came out empty, or that the run script stopped on a Tcl error."""
    bad = READ_ERRORS.findall(out)
    if bad:
        raise ToolError(f"Magic could not read {source} (damaged or truncated GDS): " + "; ".join(bad[:3]))
    for cell in cells:
        if f"Cell {cell} couldn't be read" in out:
            raise ToolError(f"Magic found no cell {cell} in {source} (\"Cell {cell} couldn't be read\")")
        if f"IXANT-EMPTY-CELL {cell}" in out.splitlines():
            raise ToolError(f"Magic loaded an empty cell {cell} from {source}")
    m = SCRIPT_ERROR.search(out)
    if m:
        raise ToolError(f"Magic stopped on an error in its script: {m.group(0)}")


def drc(source: Path, cell: str, workdir: Path, style: str = "drc(full)") -> dict[str, list]:
    """Run Magic DRC on `cell`; return {rule text: [boxes (DBU)]}.  Zero errors = {}."""
    return drc_many(source, [cell], workdir, style)[cell]


def drc_script(source: Path, cells: list[str], style: str) -> str:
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
    return script + "quit -noprompt\n"


def drc_many(source: Path, cells: list[str], workdir: Path, style: str = "drc(full)") -> dict[str, dict]:
    """Magic DRC on several top cells of one GDS in a single Magic run.
    Magic's output is kept in workdir/drc.log (deleted before the run)."""
    source = _source(source)
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    log = workdir / "drc.log"
    log.unlink(missing_ok=True)
    out = _magic(drc_script(source, cells, style), workdir)
    log.write_text(out)
    return parse_drc(out, cells, source, style)


def parse_drc(out: str, cells: list[str], source: Path, style: str = "drc(full)") -> dict[str, dict]:
    """{cell: {rule text: [boxes]}} from the output of a drc_script() run.
    ToolError if the input was not read (check_read), the style was not set, a
    cell has no completion marker, or an IXANT-DRC line does not split into
    cell, rule text and four integer box coordinates of a cell that was asked for."""
    check_read(out, source, cells)
    if f'DRC style is now "{style}"' not in out:
        raise ToolError(f"Magic did not set DRC style {style} (no 'DRC style is now \"{style}\"')")
    lines = out.splitlines()
    done = {ln[len("IXANT-DRC-DONE "):] for ln in lines if ln.startswith("IXANT-DRC-DONE ")}
    for cell in cells:
        if cell not in done:
            raise ToolError(f"Magic DRC did not finish for {cell} (no IXANT-DRC-DONE {cell}):\n{out[-2000:]}")
    res: dict[str, dict] = {c: {} for c in cells}
    for line in lines:
        if not line.startswith("IXANT-DRC") or line.startswith("IXANT-DRC-DONE "):
            continue
        m = DRC_LINE.fullmatch(line)
        if not m or m.group(1) not in res:
            raise ToolError(f"malformed IXANT-DRC line in Magic's output: {line!r}")
        cell, msg = m.group(1), m.group(2)
        res[cell].setdefault(msg, []).append(tuple(int(v) for v in m.groups()[2:]))
    return res


def extract(source: Path, cell: str, workdir: Path, parasitics: bool = False) -> Path:
    """Extract `cell` to SPICE in workdir: LVS netlist, or (parasitics=True) the
    same with every parasitic capacitance kept (cthresh 0).  Returns the netlist path.
    The netlist, every .ext and the log of an earlier run in workdir are deleted first."""
    source = _source(source)
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    out_name = f"{cell}.{'pex' if parasitics else 'lvs'}.spice"
    p = workdir / out_name
    log = workdir / f"{cell}.ext.log"
    for old in [p, log, *workdir.glob("*.ext")]:
        old.unlink(missing_ok=True)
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
    log.write_text(out)
    check_read(out, source, [cell])
    if "IXANT-EXT-DONE" not in out.splitlines():
        raise ToolError(f"Magic extraction of {cell} did not finish (no IXANT-EXT-DONE):\n{out[-2000:]}")
    for f in (workdir / f"{cell}.ext", p):
        if not f.exists():
            raise ToolError(f"Magic extraction of {cell} wrote no {f.name}:\n{out[-2000:]}")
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
