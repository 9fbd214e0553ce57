"""Simulation cost of a characterization, from its logs: the seconds each ngspice
deck took (the runner prints one line per deck), summed per corner and per cell
family, and the wall time that work needs on N cores at best (sum / N).

    python bench/char_cost.py build/logs/char*.log [--cores 8]

A run that was interrupted and resumed answers finished decks from its cache in
~0 s, so give every log of the run: each deck counts once, with its longest time.
"""
from __future__ import annotations

import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path

LINE = re.compile(r"^\s*\[(?P<stage>[a-z+]+)[^\]]*\]\s+(?P<deck>\S+)\s+(?P<s>[0-9.]+) s$")
CORNER = re.compile(r"(tt_025C_1v80|ss_100C_1v60|ff_n40C_1v95)")


def family(deck: str) -> str:
    if "_con_" in deck:
        return deck.split("_con_")[0] + " constraints"
    if deck.startswith("con_"):
        return "constraints"
    m = re.match(r"(.*?)_?(probe|static|tab)", deck)
    return (m.group(1) or "static cells") if m else "other"


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("logs", nargs="+")
    ap.add_argument("--cores", type=int, default=8)
    a = ap.parse_args(argv)
    decks: dict[str, float] = {}
    for f in a.logs:
        for line in Path(f).read_text().splitlines():
            m = LINE.match(line)
            if m:
                decks[m["deck"]] = max(decks.get(m["deck"], 0.0), float(m["s"]))
    if not decks:
        print("no deck lines found", file=sys.stderr)
        return 2
    per = defaultdict(float)
    per_corner = defaultdict(float)
    for d, s in decks.items():
        c = CORNER.search(d)
        c = c.group(1) if c else "?"
        per[(c, family(d))] += s
        per_corner[c] += s
    total = sum(decks.values())
    print(f"{len(decks)} decks, {total / 3600:.2f} core-hours of ngspice; on {a.cores} cores at least "
          f"{total / a.cores / 60:.0f} min of wall time")
    for c in sorted(per_corner):
        print(f"  {c}: {per_corner[c] / 3600:.2f} core-hours")
        for (cc, fam), s in sorted(per.items(), key=lambda x: -x[1]):
            if cc == c:
                print(f"      {fam:22s} {s / 60:8.1f} core-min")
    return 0


if __name__ == "__main__":
    sys.exit(main())
