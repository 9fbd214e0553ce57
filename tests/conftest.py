"""Shared set-up of the test run.

Run root: build/test, removed when the run starts; every test writes under its
own folder there (the `run_dir` fixture, or a folder named after its module),
and the library GDS is written once per run (`lib_gds`).

No skips: a test that skips or xfails is turned into a failure.  A known miss is a
row of UNMET.md, and the test that shows it carries `@pytest.mark.unmet(id,
match=regex)`: it runs on every run; when it fails with a message matching
`match` it is reported as that listed miss (printed at the end of the run) and
does not fail CI; when it fails otherwise (a crash, a missing tool) it fails;
when it passes it fails too, asking for the row to leave UNMET.md in that commit.
"""
from __future__ import annotations

import os
import re
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
TESTS = Path(__file__).resolve().parent
sys.path[:0] = [str(ROOT), str(TESTS)]

from ixant.cells import SPECS  # noqa: E402
from ixant.writers.gds import write_gds  # noqa: E402
import unmet  # noqa: E402

BUILD = ROOT / "build" / "test"          # the run root
CASES = TESTS / "cases"                   # test inputs the project writes itself
FIXTURES = TESTS / "fixtures"             # files taken from elsewhere (each with its source)
UNMET = ROOT / "UNMET.md"
LISTED: list[tuple[str, str, str]] = []   # (id, test, first line of its failure)


def pytest_configure(config):
    config.addinivalue_line("markers", "unmet(id, match): the test shows the listed miss `id` of UNMET.md "
                                       "when it fails with a message matching `match`")


def pytest_sessionstart(session):
    if BUILD.exists():
        shutil.rmtree(BUILD)
    BUILD.mkdir(parents=True)


@pytest.hookimpl(hookwrapper=True)
def pytest_runtest_makereport(item, call):
    settle_report(item, call, (yield).get_result(), unmet.read(UNMET), LISTED)


def settle_report(item, call, rep, rows: dict, listed: list) -> None:
    """The project's rules on one test report (changed in place): a skip or xfail is a
    failure; a test marked unmet(id, match=...) is judged by unmet.judge against
    `rows`, a listed miss appended to `listed` and reported as passed."""
    if hasattr(rep, "wasxfail") or rep.skipped:
        why = getattr(rep, "wasxfail", None) or (rep.longrepr[2] if isinstance(rep.longrepr, tuple) else rep.longrepr)
        rep.outcome = "failed"
        rep.longrepr = (f"{item.nodeid} skipped or xfailed ({why}): this project has no skips; "
                        "a known miss is a row of UNMET.md and its test carries @pytest.mark.unmet")
        return
    mark = item.get_closest_marker("unmet")
    if mark is None or rep.when != "call" or not (rep.passed or rep.failed):
        return
    uid, pattern = mark.args[0], mark.kwargs["match"]
    # the failure is the exception's own message, not the traceback (which quotes the
    # test's source, `match=` pattern included)
    failure = f"{call.excinfo.typename}: {call.excinfo.value}" if call.excinfo else ""
    kind, msg = unmet.judge(uid, pattern, rows, rep.passed, failure)
    if kind == "listed":
        listed.append((uid, item.nodeid, msg))
        rep.outcome = "passed"
    else:
        rep.outcome = "failed"
        rep.longrepr = f"{item.nodeid} {msg}"


def pytest_terminal_summary(terminalreporter):
    if LISTED:
        terminalreporter.section("listed misses (rows of UNMET.md: reported, not CI failures)")
        for uid, node, first in LISTED:
            terminalreporter.write_line(f"{uid}  {node}\n      {first}")


def patched_copy(source: Path, patch: Path, dest: Path) -> Path:
    """Copy `source` to `dest` and apply the unified diff `patch` (from tests/cases/) to
    the copy with GNU patch, without fuzz (its context must match exactly); a patch
    that does not apply cleanly raises, so a patch that no longer fits its file fails
    its test instead of damaging something else.  The text before the diff is the
    patch's description (a deliberate test bug, and what must catch it)."""
    import subprocess
    from ixant.check.tools import require
    dest.parent.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(source, dest)
    p = subprocess.run([require("patch"), "--forward", "--batch", "--fuzz=0", "--no-backup-if-mismatch", "-r", "-",
                        str(dest), str(patch)], capture_output=True, text=True, timeout=60)
    if p.returncode != 0:
        raise RuntimeError(f"{patch.name} does not apply to {source}:\n{p.stdout}{p.stderr}")
    return dest


def path_without(tool: str, where) -> str:
    """A PATH with every program of the current PATH but `tool`."""
    bin_dir = where / f"bin_without_{tool}"
    bin_dir.mkdir()
    for d in os.environ["PATH"].split(os.pathsep):
        if not os.path.isdir(d):
            continue
        for name in os.listdir(d):
            src = os.path.join(d, name)
            if name != tool and not (bin_dir / name).exists() and os.access(src, os.X_OK) and os.path.isfile(src):
                (bin_dir / name).symlink_to(src)
    return str(bin_dir)


@pytest.fixture
def run_dir(request) -> Path:
    """A fresh folder for this test alone under the run root."""
    d = BUILD / "runs" / re.sub(r"[^\w.-]+", "_", request.node.nodeid)
    if d.exists():
        shutil.rmtree(d)
    d.mkdir(parents=True)
    return d


@pytest.fixture(scope="session")
def cells():
    return {s.name: s.build() for s in SPECS}


@pytest.fixture(scope="session")
def lib_gds(cells):
    p = BUILD / "lib" / "ixant12.gds"
    write_gds(list(cells.values()), p)
    return p
