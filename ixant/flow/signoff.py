"""The reading of a sign-off log (block/flow/signoff.tcl): the corners and the RC each
was timed with, the worst setup (max) and hold (min) slack per corner, the pin nearest
its max slew and its max capacitance per corner, and everything that fails sign-off.
A section the reader cannot find fails, never passes: a corner without a max or a min
path or without its slew or capacitance row, a missing annotation count."""
from __future__ import annotations

import re
from dataclasses import dataclass, field

from .openroad import problems as log_problems

CORNER = re.compile(r"SIGNOFF: corner (\S+) liberty (\S+) rules (\S+) spef (\S+)")
RULES = re.compile(r".*rules\.openrcx\.sky130A\.(min|nom|max)\.spef_extractor")
SLACK = re.compile(r"^\s+(-?[\d.]+)\s+slack \((MET|VIOLATED)\)\s*$")
LIMIT = re.compile(r"^(\S+)\s+(-?[\d.]+)\s+(-?[\d.]+)\s+(-?[\d.]+) \((MET|VIOLATED)\)\s*$")
LIMIT_HEAD = {"max slew": "slew", "max capacitance": "capacitance"}


@dataclass
class Signoff:
    rc: dict[str, str] = field(default_factory=dict)                  # corner -> min/nom/max
    slack: dict[tuple[str, str], float] = field(default_factory=dict)  # (corner, max|min) -> worst ns
    limits: dict[tuple[str, str], tuple[str, float, float]] = field(default_factory=dict)
    # (corner, slew|capacitance) -> (pin, limit, value) of the pin with the least slack
    problems: list[str] = field(default_factory=list)


def read(log: str) -> Signoff:
    s = Signoff(problems=log_problems(log))
    lines = log.splitlines()
    for line in lines:
        m = CORNER.fullmatch(line.strip())
        if m:
            r = RULES.fullmatch(m.group(3))
            if not r:
                s.problems.append(f"corner {m.group(1)}: rules file {m.group(3)} is not one of the kit's OpenRCX rules")
            else:
                s.rc[m.group(1)] = r.group(1)
    if not s.rc:
        s.problems.append("no 'SIGNOFF: corner' line: no corner was extracted")
    for what in ("unannotated drivers", "partially unannotated drivers"):
        counts = re.findall(rf"^Found (\d+) {what}\.$", log, re.M)
        if not counts:
            s.problems.append(f"no 'Found N {what}' line: the parasitic annotation was not reported")
        elif any(int(n) for n in counts):
            s.problems.append(f"{counts[0]} {what}: some nets have no parasitics")
    corner, kind, limit = None, None, None
    for line in lines:
        if line.startswith("SIGNOFF: "):
            corner = line.split()[2] if line.startswith("SIGNOFF: timing ") else None
            kind = limit = None
            continue
        if corner is None:
            continue
        head = line.strip()
        m = re.fullmatch(r"Path Type: (max|min)", head)
        if m:
            kind, limit = m.group(1), None
        if head in LIMIT_HEAD:
            limit = LIMIT_HEAD[head]
            continue
        m = SLACK.match(line)
        if m and limit is None:
            v = float(m.group(1))
            key = (corner, kind)
            s.slack[key] = min(v, s.slack.get(key, v))
            if m.group(2) == "VIOLATED":
                s.problems.append(f"{corner} {kind}: a path with slack {v} ns (VIOLATED)")
        m = LIMIT.match(line)
        if m and limit is not None:
            pin, lim, val, _, verdict = m.groups()
            s.limits[(corner, limit)] = (pin, float(lim), float(val))
            if verdict == "VIOLATED":
                s.problems.append(f"{corner}: max {limit} of {pin} {val} past its limit {lim} (VIOLATED)")
    for c in s.rc:
        for k in ("max", "min"):
            if (c, k) not in s.slack:
                s.problems.append(f"{c}: no {k} path reported (nothing constrained?)")
        for k in LIMIT_HEAD.values():
            if (c, k) not in s.limits:
                s.problems.append(f"{c}: no max {k} row reported")
    return s
