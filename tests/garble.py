"""Apply a unified diff from tests/cases/garbled/ (a deliberate test bug) to a copy of a
file.  Strict: every hunk must match its context and removed lines exactly at the line
numbers it states (no offset, no fuzz), else ValueError naming the patch and line, so a
patch that no longer fits its file fails the test instead of damaging something else.
Text before the `---` line is the patch's description and is skipped (GNU patch reads
the same files with `patch -p1`)."""
from __future__ import annotations

import re
from pathlib import Path

HUNK = re.compile(r"@@ -(\d+)(?:,(\d+))? \+(\d+)(?:,(\d+))? @@")


def apply(patch: Path, src: Path, dst: Path) -> Path:
    """Write `src` with `patch` applied to `dst`; -> dst."""
    lines = Path(src).read_text().splitlines(keepends=True)
    plines = Path(patch).read_text().splitlines()
    i = next((k for k, ln in enumerate(plines) if ln.startswith("--- ")), None)
    if i is None or not plines[i + 1].startswith("+++ "):
        raise ValueError(f"{patch}: no unified diff (---/+++ lines) in it")
    out, pos, i = [], 0, i + 2            # pos: 0-based index into `lines` copied so far
    while i < len(plines):
        m = HUNK.match(plines[i])
        if not m:
            raise ValueError(f"{patch}: line {i + 1}: expected a hunk header, got {plines[i]!r}")
        start = int(m.group(1)) - (0 if m.group(2) == "0" else 1)
        n_old = int(m.group(2) or 1)
        if start < pos:
            raise ValueError(f"{patch}: hunks overlap or are out of order at line {i + 1}")
        out += lines[pos:start]
        k, i = start, i + 1
        while i < len(plines) and not plines[i].startswith("@@"):
            tag, body = plines[i][:1], plines[i][1:]
            if tag in (" ", "-"):
                have = lines[k].rstrip("\n") if k < len(lines) else None
                if have != body:
                    raise ValueError(f"{patch}: does not apply to {src} at line {k + 1}: "
                                     f"want {body!r}, the file has {have!r}")
                if tag == " ":
                    out.append(lines[k])
                k += 1
            elif tag == "+":
                out.append(body + "\n")
            elif plines[i].startswith("\\"):          # "\ No newline at end of file"
                pass
            else:
                raise ValueError(f"{patch}: line {i + 1}: not a diff line: {plines[i]!r}")
            i += 1
        if k - start != n_old:
            raise ValueError(f"{patch}: a hunk covers {k - start} old lines, its header says {n_old}")
        pos = k
    out += lines[pos:]
    Path(dst).parent.mkdir(parents=True, exist_ok=True)
    Path(dst).write_text("".join(out))
    return Path(dst)
