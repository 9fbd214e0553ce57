"""UNMET.md, the one list of what the library owes: its reader.

A row is a line of a table that starts with `| U`: five cells (id, what, limit and
its source, measured now, run) separated by `|` (which no cell may contain), none
empty, the id `U` and two or more digits, each id once, under the header
`| id | what | limit | measured | run |`.  A row that breaks this raises
UnmetFormatError naming the line, so a broken list fails the run instead of
hiding rows."""
from __future__ import annotations

import re
from pathlib import Path

FIELDS = ("id", "what", "limit", "measured", "run")
ID = re.compile(r"U\d{2,}$")


class UnmetFormatError(ValueError):
    pass


def read(path: Path) -> dict[str, dict[str, str]]:
    """{id: {field: text}} of every row of the list at `path`."""
    path = Path(path)
    if not path.exists():
        raise UnmetFormatError(f"{path} is missing: the unmet list must exist (an empty table if nothing is owed)")
    rows: dict[str, dict[str, str]] = {}
    header = False
    for n, line in enumerate(path.read_text().splitlines(), 1):
        s = line.strip()
        if s.startswith("| id |"):
            cells = [c.strip() for c in s.strip("|").split("|")]
            if cells != list(FIELDS):
                raise UnmetFormatError(f"{path.name}:{n}: header {cells} is not {list(FIELDS)}")
            header = True
            continue
        if not s.startswith("| U"):
            continue
        if not header:
            raise UnmetFormatError(f"{path.name}:{n}: row before the table header")
        if not s.endswith("|"):
            raise UnmetFormatError(f"{path.name}:{n}: row does not end with '|'")
        cells = [c.strip() for c in s[1:-1].split("|")]
        if len(cells) != len(FIELDS):
            raise UnmetFormatError(f"{path.name}:{n}: {len(cells)} fields, want {len(FIELDS)} ({', '.join(FIELDS)})")
        row = dict(zip(FIELDS, cells))
        empty = [f for f, v in row.items() if not v or v == "-"]
        if empty:
            raise UnmetFormatError(f"{path.name}:{n}: empty field(s) {empty}")
        if not ID.match(row["id"]):
            raise UnmetFormatError(f"{path.name}:{n}: id {row['id']!r} is not U followed by digits")
        if row["id"] in rows:
            raise UnmetFormatError(f"{path.name}:{n}: duplicate id {row['id']}")
        rows[row["id"]] = row
    if not header:
        raise UnmetFormatError(f"{path.name}: no table header '| id | what | limit | measured | run |'")
    return rows


def judge(uid: str, pattern: str, rows: dict, passed: bool, failure: str) -> tuple[str, str]:
    """Outcome of a test marked unmet(uid, match=pattern), `failure` being its exception
    ("Type: message"): ("listed", the failure's first line) when it failed as the listed
    miss, else ("failed", why the run must fail)."""
    if uid not in rows:
        return "failed", f"marked unmet({uid!r}), which is not a row of UNMET.md"
    if passed:
        return "failed", f"passes: {uid} ({rows[uid]['what']}) is met; remove its row from UNMET.md in this commit"
    if not re.search(pattern, failure):
        return "failed", f"fails, but not as the listed miss {uid} (want a message matching {pattern!r}):\n{failure}"
    return "listed", (failure.splitlines() or [""])[0][:300]
