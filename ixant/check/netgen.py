"""netgen LVS.  netgen exits 0 even on a mismatch, and also when it could not
compare at all (netgen 1.5.321: a CDL without the subcircuit prints "Cannot find
cell <cell> in file <cdl>", a file whose type it cannot tell prints "ReadNetlist:
don't know type of file", and neither writes a report), so the report and the JSON
are both required and read: `verdict` is the pure reading of them.

Every line of the report must be one of the netgen report line forms below, else
ToolError naming the line: a report the parser cannot read is never a pass.  The
forms were collected from real reports (tests/2_cell_drc_lvs: every cell with
devices, extracted from the GDS and from the .mag, all matching) and from runs made
to mismatch on damaged copies of the CDL or of the extracted netlist (a wrong W, a
wrong L, a swapped gate net, gate and drain swapped, a device removed, a device
added in parallel, a finger removed, a pin renamed, an extra pin, a device of the
wrong type, two inputs swapped, an open and a short in the layout netlist; and on
every cell with devices: the first W 0.2 um wider, the first device's gate on another
pin, the last device removed), and from the LVS of routed blocks (ixant/flow: the row-cell
block and its planted faults).  Each form below was seen in those reports; a form
not seen (e.g. netgen's "Networks match locally but not globally." or "Subcell(s)
failed matching.") is not accepted."""
from __future__ import annotations

import json
import re
from dataclasses import dataclass
from pathlib import Path

from .tools import NETGEN_SETUP, ToolError, require_file, run


@dataclass
class LvsResult:
    match: bool
    report: str
    reason: str


N = r"\S+"                       # a cell, device class, net, pin or instance name
MISMATCH = r"(?: \*\*Mismatch\*\*)?"
# a property error: " w circuit1: 0.65   circuit2: 0.42   (delta=43%, cutoff=1%)"
PROPERTY = re.compile(rf" {N} circuit1: \S+ +circuit2: \S+ +\(delta=[\d.]+%, cutoff=[\d.]+%\)")

# lines that span the page (after trailing blanks are removed)
LINE_FORMS = [re.compile(p) for p in (
    r"",
    r"-+\|-+",
    r"-+",
    r"Subcircuit pins:",
    r"Subcircuit summary:",
    rf"Circuit [12] cell {N} and Circuit [12] cell {N} are black boxes\.",
    rf"Warning: Equate pins:  cell {N} is a placeholder, treated as a black box\.",
    r"Cell pin lists are equivalent\.",
    rf"Cell pin lists for {N} and {N} altered to match\.",
    rf"Device classes {N} and {N} are equivalent\.",
    rf"Class {N} \(\d+\):  Merged \d+ parallel devices\.",
    rf"Cell {N} \(\d+\) disconnected node: {N}",
    r"Resolving symmetries by property value\.",
    r"Resolving symmetries by pin name\.",
    r"Resolving symmetries by net name\.",                      # a routed block (ixant/flow)
    r"Netlists match with \d+ symmetr(?:y|ies)\.",              # the same; the final result decides
    rf"Flattening instances of {N} in cell {N} \(\d+\) makes a better match",   # a block mismatch
    r"Making another compare attempt\.",                         # the same, after flattening
    r"Netlists match uniquely\.",
    r"Netlists match uniquely with property errors\.",
    r"Netlists match uniquely with port errors\.",
    r"Netlists do not match\.",
    r"Port matching may fail to disambiguate symmetries\.",
    r"NET mismatches: Class fragments follow \(with fanout counts\):",
    r"DEVICE mismatches: Class fragments follow \(with node fanout counts\):",
    rf"{N}:{N} vs\. {N}:{N}:",                                   # property error: instance pair
    PROPERTY.pattern,
    r"Final result: Circuits match uniquely\.",
    r"Final result: Top level cell failed pin matching\.",
    r"Final result: Netlists do not match\.",
    r"\.",                                                       # after "Circuits match uniquely."
    r"Property errors were found\.",
    r"The following cells had property errors:",
    rf" {N}",                                                    # a cell in that list
)]

# the two halves of a table row "<left, 43 wide>|<right>": kinds of contents.  netgen
# cuts a column's text at 42 characters: seen as "sky130_fd_pr__pfet_01v8 (6->5) **Mismatch*"
# and "sky130_fd_pr__pfet_01v8_hvt (1) **Mismatch" (mismatch runs on anto_1, eq4k_1)
COL = 43
CUT_MARK = [" **Mismatch**"[:k] for k in range(2, 13)]    # what a cut leaves of the marker
KINDS = {
    "circuit": rf"Circuit [12]: {N}",
    "devcount": rf"{N} \(\d+(?:->\d+)?\){MISMATCH}",             # class (count) or (before->after merge)
    "ndev": rf"Number of devices: \d+{MISMATCH}",
    "nnet": rf"Number of nets: \d+{MISMATCH}",
    "noelem": r"\(no matching element\)",
    "pin": rf"{N}{MISMATCH}",                                    # a pin name; a black box's pin number
    "nopin": rf"\(no pin, node is {N}\)|\(no matching pin\)",
    "net": rf"Net: {N}",
    "nonet": r"\(no matching net\)",
    "inst": rf"Instance: {N}",
    "noinst": r"\(no matching instance\)",
    # a device pin (class/number) or, in a block, a cell pin (cell/name), and its count
    "fanout": rf"  (?:{N}/(?:\d+|\(\d+(?:\|\d+)+\)|[A-Za-z_]\w*)|\(\d+(?:,\d+)*\)|\d+) = (?:\d+|\(\d+(?:,\d+)*\))",
    "empty": r"",
}
KINDS = {k: re.compile(v) for k, v in KINDS.items()}
ROW_PAIRS = {("circuit", "circuit"), ("devcount", "devcount"), ("devcount", "noelem"), ("noelem", "devcount"),
             ("ndev", "ndev"), ("nnet", "nnet"), ("pin", "pin"), ("pin", "nopin"), ("nopin", "pin"),
             ("net", "net"), ("net", "nonet"), ("nonet", "net"), ("inst", "inst"), ("inst", "noinst"),
             ("noinst", "inst"), ("fanout", "fanout"), ("fanout", "empty"), ("empty", "fanout"),
             ("empty", "empty")}


MARKABLE = ("devcount", "ndev", "nnet", "pin")             # the kinds that carry the marker


def _kinds(text: str) -> set[str]:
    kinds = {k for k, rx in KINDS.items() if rx.fullmatch(text)}
    if len(text) == COL - 1:                                   # cut by netgen: a marker cut short
        for cut in CUT_MARK:
            if text.endswith(cut):
                kinds |= {k for k in MARKABLE if KINDS[k].fullmatch(text[:-len(cut)])}
        # a long node name cut before its ')': seen in a block's report,
        # "(no pin, node is ixant12__buf_2:chain_4/n1" (tests/5_block/test_block_faults.py)
        if re.fullmatch(rf"\(no pin, node is {N}", text):
            kinds.add("nopin")
    return kinds


def known_line(line: str) -> bool:
    """True if `line` (trailing blanks removed) is one of the netgen report line forms."""
    if any(rx.fullmatch(line) for rx in LINE_FORMS):
        return True
    if len(line) > COL and line[COL] == "|":
        left, right = line[:COL].rstrip(), line[COL + 1:]
        return any((a, b) in ROW_PAIRS for a in _kinds(left) for b in _kinds(right))
    return False


def lvs(layout: Path, layout_cell: str, schematic: Path, schem_cell: str, workdir: Path) -> LvsResult:
    """netgen LVS of `layout_cell` in `layout` against `schem_cell` in `schematic`.
    The report (<layout_cell>.lvs.out) and JSON of an earlier run are deleted first."""
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    layout = require_file(Path(layout).resolve(), "layout netlist for netgen")
    schematic = require_file(Path(schematic).resolve(), "schematic netlist for netgen")
    rpt = workdir / f"{layout_cell}.lvs.out"
    for old in (rpt, rpt.with_suffix(".json")):
        old.unlink(missing_ok=True)
    out = run(["netgen", "-batch", "lvs", f"{layout} {layout_cell}", f"{schematic} {schem_cell}",
               str(NETGEN_SETUP), str(rpt), "-json"], workdir)
    return read_result(rpt, layout_cell, schem_cell, out)


def read_result(rpt: Path, layout_cell: str, schem_cell: str, log: str = "") -> LvsResult:
    """verdict() of the report `rpt` and its JSON (rpt with suffix .json), both required.
    `log` (netgen's output) is quoted when the report is missing."""
    rpt = Path(rpt)
    js = rpt.with_suffix(".json")
    if not rpt.exists():
        raise ToolError(f"netgen wrote no report {rpt.name} ({layout_cell} vs {schem_cell}); "
                        f"its output ends:\n{log[-1500:]}")
    if not js.exists():
        raise ToolError(f"netgen wrote no JSON {js.name} ({layout_cell} vs {schem_cell})")
    try:
        data = json.loads(js.read_text())
    except json.JSONDecodeError as e:
        raise ToolError(f"netgen JSON {js} is not readable: {e}") from None
    return verdict(rpt.read_text(), data, layout_cell, schem_cell)


def verdict(report: str, data, layout_cell: str, schem_cell: str) -> LvsResult:
    """LVS result from netgen's report text and its JSON data (pure).

    ToolError (the report cannot be read): a line of no known form, no or several
    `Final result:` lines, a match without the '.' line that ends it, a JSON whose
    last (top) entry does not name the two cells or lacks its device/net/bad lists.
    match=False with the reasons: a final result other than 'Circuits match
    uniquely.', property errors, '**Mismatch**' lines, JSON bad nets or elements,
    a JSON `properties` key, device or net counts that differ."""
    lines = [ln.rstrip() for ln in report.splitlines()]
    for i, ln in enumerate(lines):
        if not known_line(ln):
            raise ToolError(f"netgen report line {i + 1} is not a known netgen report line: {ln!r}")
    finals = [i for i, ln in enumerate(lines) if ln.startswith("Final result:")]
    if len(finals) != 1:
        raise ToolError(f"netgen report has {len(finals)} 'Final result:' lines, want 1 "
                        "(the report is incomplete or not one comparison)")
    final = lines[finals[0]][len("Final result: "):]
    after = next((ln for ln in lines[finals[0] + 1:] if ln), None)
    reasons = []
    if final != "Circuits match uniquely.":
        reasons.append(f"Final result: {final}")
    elif after not in (".", "Property errors were found."):
        raise ToolError(f"netgen report ends after 'Final result: {final}' without its '.' "
                        f"or property line (next line {after!r})")
    if "Property errors were found." in lines:
        props = [" ".join(ln.split()) for ln in lines if PROPERTY.fullmatch(ln)]
        reasons.append("property errors: " + "; ".join(props[:5]))
    bad = [ln for ln in lines if "**Mismatch" in ln]       # also a marker cut at the column end
    if bad:
        reasons.append(f"{len(bad)} '**Mismatch**' lines, e.g. {' '.join(bad[0].split())!r}")

    if not isinstance(data, list) or not data or not isinstance(data[-1], dict):
        raise ToolError("netgen JSON is not a list of comparisons")
    top = data[-1]
    if top.get("name") != [layout_cell, schem_cell]:
        raise ToolError(f"netgen JSON's top entry names {top.get('name')!r}, not [{layout_cell!r}, {schem_cell!r}]")
    missing = [k for k in ("devices", "nets", "badnets", "badelements") if k not in top]
    if missing:
        raise ToolError(f"netgen JSON's top entry has no {missing}")
    if top["badnets"]:
        reasons.append(f"JSON: {len(top['badnets'])} bad net groups")
    if top["badelements"]:
        reasons.append(f"JSON: {len(top['badelements'])} bad element groups")
    if "properties" in top:
        reasons.append("JSON: property errors")
    try:
        dev = [sorted((str(name), int(n)) for name, n in side) for side in top["devices"]]
        nets = [int(n) for n in top["nets"]]
    except (TypeError, ValueError):
        raise ToolError(f"netgen JSON's devices/nets are not lists of counts: {top['devices']!r} {top['nets']!r}") from None
    if len(dev) != 2 or dev[0] != dev[1]:
        reasons.append(f"JSON: device counts differ {top['devices']}")
    if len(nets) != 2 or nets[0] != nets[1]:
        reasons.append(f"JSON: net counts differ {top['nets']}")
    return LvsResult(not reasons, report, "; ".join(reasons))
