"""KLayout sky130A_mr.drc with feol/beol/offgrid switched on (they default off).

A check that cannot run fails (ToolError), never passes:
- KLayout 0.30.8 exits 1 on a cell name not in the GDS ("'source': Cell name <cell>
  not found in input layout") and on a truncated GDS ("'source': Unexpected
  end-of-file (position=..., record number=..., cell=...)"), and writes no report;
  tools.run raises on the exit code, and a missing report fails as well.
- the deck logs "FEOL section", "BEOL section" and "OFFGRID-ANGLES section" on stdout
  when those rule groups run, and `release <version>` as its last line: check_log
  requires all of them (a section that did not run checked nothing).
- the .lyrdb is read strictly (read_report).

KLayout's stdout of each run is kept as workdir/<cell>.klayout.log; it and the report
are deleted before a run, so a file of an earlier run is never read."""
from __future__ import annotations

import re
import xml.etree.ElementTree as ET
from collections import Counter
from pathlib import Path

from .tools import KLAYOUT_DRC, ToolError, require_file, run_out

# the lines sky130A_mr.drc logs when a rule group runs (log("...") in the deck)
SECTIONS = {"feol": "FEOL section", "beol": "BEOL section", "offgrid": "OFFGRID-ANGLES section"}
RELEASE = re.compile(r"release \S+")


def drc(gds: Path, cell: str, workdir: Path, threads: int = 2) -> Counter:
    """{rule name: number of report items} of sky130A_mr.drc on `cell`; zero errors = empty."""
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    gds = require_file(Path(gds).resolve(), "GDS for KLayout DRC")
    report = workdir / f"{cell}.lyrdb"          # absolute: a relative path resolves against the GDS
    log = workdir / f"{cell}.klayout.log"
    for old in (report, log):
        old.unlink(missing_ok=True)
    out, _ = run_out(["klayout", "-b", "-r", str(KLAYOUT_DRC), "-rd", f"input={gds}",
                      "-rd", f"top_cell={cell}", "-rd", f"report={report}", "-rd", "feol=1", "-rd", "beol=1",
                      "-rd", "offgrid=1", "-rd", "floating_met=0", "-rd", f"thr={threads}"], workdir, timeout=900)
    log.write_text(out)
    check_log(out, cell)
    if not report.exists():
        raise ToolError(f"KLayout wrote no report for {cell}")
    return read_report(report, cell)


def check_log(log: str, cell: str = "") -> None:
    """ToolError unless KLayout's stdout shows the feol, beol and offgrid sections ran
    and the deck ran to its end (`release <version>` as the last non-blank line)."""
    lines = [ln.strip() for ln in log.splitlines()]
    for group, text in SECTIONS.items():
        if text not in lines:
            raise ToolError(f"KLayout DRC of {cell}: the {group} section did not run (no {text!r} in its log)")
    body = [ln for ln in lines if ln]
    if not body or not RELEASE.fullmatch(body[-1]):
        raise ToolError(f"KLayout DRC of {cell} did not run to the end of the deck "
                        f"(last log line {body[-1] if body else ''!r}, want 'release <version>')")


def read_report(report: Path, cell: str = "") -> Counter:
    """{category: item count} of a .lyrdb.  ToolError if it is not a report database,
    has no <categories> or <items>, or an item has no category or one that the
    report does not declare."""
    try:
        root = ET.parse(report).getroot()
    except ET.ParseError as e:
        raise ToolError(f"KLayout report {report} is not readable XML: {e}") from None
    cats, items = root.find("categories"), root.find("items")
    if root.tag != "report-database" or cats is None or items is None:
        raise ToolError(f"KLayout report {report} has no report-database/categories/items")
    declared = set()

    def walk(node, prefix):
        for c in node.findall("category"):
            name = (c.findtext("name") or "").strip()
            if not name:
                raise ToolError(f"KLayout report {report} declares a category without a name")
            declared.add(prefix + name)
            sub = c.find("categories")
            if sub is not None:
                walk(sub, prefix + name + ".")
    walk(cats, "")
    count: Counter = Counter()
    for i, item in enumerate(items.findall("item")):
        text = (item.findtext("category") or "").strip()
        if len(text) >= 2 and text[0] == text[-1] == "'":      # KLayout quotes names with a dot: 'li.1'
            text = text[1:-1]
        if not text:
            raise ToolError(f"KLayout report {report}: item {i} of {cell} has no category")
        if text not in declared:
            raise ToolError(f"KLayout report {report}: item {i} of {cell} has category {text!r}, "
                            "which the report does not declare")
        count[text] += 1
    return count
