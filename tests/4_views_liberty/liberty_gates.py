"""The Liberty readers' gates, one function each: the problems each reader (with the
project's checks around it) finds in a .lib file, [] for a good one.  test_char.py runs
them on the committed lib/ixant12__<corner>.lib, test_liberty_garbled.py on damaged
copies of the tt file, which each gate must reject.

A reader that cannot run (not on PATH, time-out) raises ToolError: a check that cannot
run fails.  Table shapes: OpenSTA compares a table's rows with its axes itself; Yosys
(`read_liberty -lib`) reads cells and pins, not tables, and liberty-parser accepts a
table whose shape differs from its axes, so their gates add `table_shape_problems`."""
from __future__ import annotations

import re
import subprocess
from pathlib import Path

from ixant import sim
from ixant.cells import SPECS
from ixant.char.arcs import from_spec, liberty_arcs
from ixant.char.characterize import TABLES, tables_of
from ixant.char.kit import sta_read_script
from ixant.char.kitref import brace_problems, cell_block, read_cell
from ixant.check.tools import ToolError, require

# every cell must be in the committed libraries except PENDING: the cells whose
# Liberty is withheld (CellSpec.liberty_withheld: its tables break a library rule,
# the reason is stated there); the cells present are checked like every other cell.
PENDING = {s.name for s in SPECS if s.liberty_withheld}
SCOPE = [s for s in SPECS if s.name not in PENDING]


def _tool(cmd: list[str], cwd: Path | None = None, timeout: int = 120) -> str:
    """stdout + stderr of a reader, with "EXIT n" appended when it exits non-zero;
    ToolError when it is not on PATH or runs past `timeout`."""
    require(cmd[0])
    try:
        p = subprocess.run(cmd, capture_output=True, text=True, timeout=timeout, cwd=cwd)
    except subprocess.TimeoutExpired:
        raise ToolError(f"{cmd[0]} ran past its {timeout} s time-out: {' '.join(cmd)}") from None
    return p.stdout + p.stderr + ("" if p.returncode == 0 else f"\nEXIT {p.returncode}")


def in_lib(text: str) -> list:
    """The library's cells (SPECS order) that the text has a cell group for."""
    return [s for s in SPECS if f'cell ("{s.name}")' in text]


# ---------------------------------------------------------------- OpenSTA

def sta_output(path: Path, workdir: Path) -> str:
    workdir.mkdir(parents=True, exist_ok=True)
    tcl = workdir / "read.tcl"
    tcl.write_text(sta_read_script(path))
    return _tool(["sta", "-no_init", "-no_splash", "-exit", str(tcl)])


def sta_problems_in(out: str) -> list[str]:
    """OpenSTA's warning / error lines and a non-zero exit."""
    return [ln for ln in out.splitlines() if re.search(r"\b(warning|error)\b|EXIT", ln, re.I)]


def sta_problems(path: Path, workdir: Path) -> list[str]:
    """OpenSTA `read_liberty` + `report_lib_cell` of every cell: its warnings, errors,
    non-zero exit, and every library cell (SCOPE) it does not report."""
    out = sta_output(path, workdir)
    return sta_problems_in(out) + [f"OpenSTA reports no cell {s.name}" for s in SCOPE
                                   if f"Cell {s.name}\n" not in out]


# ---------------------------------------------------------------- table shapes (liberty-parser's tree)

def _strings(v) -> list[str]:
    return [str(x).strip('"') for x in (v if isinstance(v, list) else [v])]


def _index_len(group, templates: dict, key: str) -> int | None:
    own = group.get_attributes(key)
    if own:
        return len([x for x in _strings(own[0])[0].split(",") if x.strip()])
    t = templates.get(str(group.args[0]).strip('"')) if group.args else None
    if t is not None and t.get_attributes(key):
        return len([x for x in _strings(t.get_attributes(key)[0])[0].split(",") if x.strip()])
    return None


def table_shape_problems(lib) -> list[str]:
    """Every group with `values` (a table) against its axes: its own index_1/index_2, or
    else its template's (lu_table_template / power_lut_template named by the group's
    argument): len(index_1) rows of len(index_2) numbers (one row of len(index_1) for a
    1-D table, one number for a table with no axis)."""
    templates = {str(t.args[0]).strip('"'): t for kind in ("lu_table_template", "power_lut_template")
                 for t in lib.get_groups(kind)}
    out = []

    def walk(g, where):
        here = f"{where}/{g.group_name}({','.join(str(a).strip(chr(34)) for a in g.args)})"
        vals = g.get_attributes("values")
        if vals:
            rows = [[x for x in r.split(",") if x.strip()] for r in _strings(vals[0])]
            n1, n2 = _index_len(g, templates, "index_1"), _index_len(g, templates, "index_2")
            want = (n1 or 1, n2) if n2 else (1, n1 or 1)
            got = (len(rows), sorted({len(r) for r in rows}))
            if got != (want[0], [want[1]]):
                out.append(f"{here}: values has {got[0]} row(s) of {'/'.join(map(str, got[1]))} number(s), "
                           f"its axes want {want[0]} x {want[1]}")
        for c in g.groups:
            walk(c, here)
    for c in lib.groups:
        walk(c, "")
    return out


def _parse(path: Path):
    """-> (liberty-parser's library group or None, [problem])."""
    from liberty.parser import parse_liberty
    try:
        return parse_liberty(Path(path).read_text()), []
    except Exception as e:          # the parser's own exception types: a syntax error
        return None, [f"liberty-parser cannot parse {path}: {type(e).__name__}: {str(e)[:300]}"]


# ---------------------------------------------------------------- Yosys

def yosys_problems(path: Path) -> list[str]:
    """Yosys `read_liberty -lib`: its warnings, errors and a non-zero exit; then the
    table shapes (Yosys reads cells and pins only, not the tables)."""
    out = _tool(["yosys", "-q", "-p", f"read_liberty -lib {path}"])
    bad = [ln for ln in out.splitlines() if re.search(r"warning|error|EXIT", ln, re.I)]
    lib, perr = _parse(path)
    return bad + (table_shape_problems(lib) if lib is not None else [f"table shapes not checked: {perr[0]}"])


# ---------------------------------------------------------------- liberty-parser

def liberty_parser_problems(path: Path, corner: str) -> list[str]:
    """liberty-parser reads the file; every library cell (SCOPE) and no cell outside
    SPECS is in it; the corner, thresholds and nominal voltage; the table shapes."""
    lib, bad = _parse(path)
    if lib is None:
        return bad
    names = {str(c.args[0]).strip('"') for c in lib.get_groups("cell")}
    bad += [f"cell {s.name} missing" for s in SCOPE if s.name not in names]
    bad += [f"cell {n} is not a library cell" for n in sorted(names - {s.name for s in SPECS})]
    want = {"default_operating_conditions": corner, "nom_voltage": sim.CORNERS[corner][2],
            "slew_lower_threshold_pct_rise": 20.0, "slew_lower_threshold_pct_fall": 20.0,
            "slew_upper_threshold_pct_rise": 80.0, "slew_upper_threshold_pct_fall": 80.0,
            "input_threshold_pct_rise": 50.0, "output_threshold_pct_fall": 50.0}
    for k, w in want.items():
        v = lib.get_attributes(k)
        got = str(v[0]).strip('"') if v else None
        ok = got is not None and (got == w if isinstance(w, str) else abs(float(got) - w) <= 1e-6 * abs(w))
        if not ok:
            bad.append(f"{k} is {got!r}, want {w!r}")
    return bad + table_shape_problems(lib)


# ---------------------------------------------------------------- the project's reader: read_cell + 7x7

def completeness_problems(path: Path) -> list[str]:
    """ixant.char.kitref over the whole file: braces balance (brace_problems), every cell
    of the file cut out (cell_block) and read (read_cell); per cell: pg_pins, related
    power/ground pins on every signal pin, leakage per input state with `when`, input
    caps, arcs with the declared kinds and `when`s, the declared tables of each timing
    arc at 7x7, and every table read_cell returns with as many rows and columns as its
    index_1 / index_2."""
    text = Path(path).read_text()
    bad = brace_problems(text)
    for s in in_lib(text):
        try:
            d = read_cell(path, s.name, text)
            block = cell_block(text, s.name)
        except Exception as e:              # ValueError of cell_block, the parser's errors, a missing attribute
            bad.append(f"{s.name}: read_cell fails: {type(e).__name__}: {str(e)[:300]}")
            continue
        for pg in ("VPWR", "VGND", "VPB", "VNB"):
            if f'pg_pin ("{pg}")' not in block:
                bad.append(f"{s.name}: no pg_pin {pg}")
        npins = len(s.inputs) + (1 if s.clock else 0) + len(s.outputs)
        for rel in ('related_power_pin : "VPWR"', 'related_ground_pin : "VGND"'):
            if block.count(rel) != npins:
                bad.append(f"{s.name}: {block.count(rel)} pins with {rel}, want {npins}")
        if "cell_leakage_power" not in block:
            bad.append(f"{s.name}: no cell_leakage_power")
        if s.inputs and not s.clock:
            if len(d["leakage"]) != 2 ** len(s.inputs):
                bad.append(f"{s.name}: {len(d['leakage'])} leakage states, want {2 ** len(s.inputs)}")
            if set(d["caps"]) != set(s.inputs):
                bad.append(f"{s.name}: input caps of {sorted(d['caps'])}, want {sorted(s.inputs)}")
            elif not all(0.5e-3 < v < 20e-3 for rf in d["caps"].values() for v in rf):
                bad.append(f"{s.name}: input caps outside 0.5..20 fF: {d['caps']}")
        cc = from_spec(s)
        want = [(a.related, a.pin, a.kind, a.when) for a in liberty_arcs(cc)]
        got = [(a["related"], a["pin"], a["type"], a["when"]) for a in d["arcs"] if a["type"] != "internal_power"]
        if sorted(got) != sorted(want):
            bad.append(f"{s.name}: arcs {sorted(got)}, want {sorted(want)}")
            continue
        kinds = {(a.related, a.pin, a.kind, a.when): a for a in liberty_arcs(cc)}
        for a in d["arcs"]:
            arc = f"{s.name} {a['related']}->{a['pin']} {a['type']} {a['when']}".rstrip()
            for t, (i1, i2, v) in a["tables"].items():
                rows, cols = (len(i1), len(i2)) if i2 else (1, len(i1))
                if len(v) != rows or any(len(r) != cols for r in v):
                    bad.append(f"{arc} {t}: {len(v)} row(s) of {sorted({len(r) for r in v})}, "
                               f"its index_1/index_2 want {rows} x {cols}")
            if a["type"] not in ("combinational", "rising_edge"):
                continue
            want_t = tables_of(cc, kinds[(a["related"], a["pin"], a["type"], a["when"])])
            got_t = [t for t in TABLES if t in a["tables"]]
            if sorted(got_t) != sorted(want_t):
                bad.append(f"{arc}: tables {sorted(got_t)}, want {sorted(want_t)}")
            for t in want_t:
                if t not in a["tables"]:
                    continue
                i1, i2, v = a["tables"][t]
                if not (len(i1) == 7 and len(i2) == 7 and len(v) == 7 and all(len(r) == 7 for r in v)):
                    bad.append(f"{arc} {t}: index {len(i1)} x {len(i2)}, values {len(v)} row(s) of "
                               f"{sorted({len(r) for r in v})}, want 7x7")
    return bad
