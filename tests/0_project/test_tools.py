"""A missing tool fails the run with its name.

Each case builds a copy of this run's PATH (a folder of links to every program on
PATH) without one tool and runs the real entry point in it: `.ci/run` must stop
before `make test` with a message naming the tool and still print UNMET.md; the
Python wrapper (`tools.require`) and the OpenROAD bench must raise naming it.  The
tools are openroad and sta.  The README lists every tool of ixant/check/tools.py."""
from __future__ import annotations

import os
import re
import signal
import subprocess

import pytest

from conftest import ROOT, path_without
from ixant.check import tools

REMOVED = ["openroad", "sta"]


def _run_ci(path: str) -> tuple[int, str]:
    """.ci/run with `path`; it must stop at the tool check, so 300 s is far more than it
    needs (a run that got past the check would start `make test`: killed, and failed)."""
    p = subprocess.Popen(["sh", ".ci/run"], cwd=ROOT, env=dict(os.environ, PATH=path), stdout=subprocess.PIPE,
                         stderr=subprocess.STDOUT, text=True, start_new_session=True)
    try:
        out, _ = p.communicate(timeout=300)
    except subprocess.TimeoutExpired:
        os.killpg(p.pid, signal.SIGKILL)
        p.communicate()
        pytest.fail(".ci/run went on past its tool check with a tool missing")
    return p.returncode, out


@pytest.mark.parametrize("tool", REMOVED)
def test_ci_run_fails_naming_a_missing_tool(tool, run_dir):
    rc, out = _run_ci(path_without(tool, run_dir))
    assert rc != 0, out
    assert f"missing tool(s) on PATH: {tool} " in out, out
    assert "==== UNMET.md" in out and "| U01 |" in out, "UNMET.md not printed on a red run"


def test_tool_check_passes_with_every_tool():
    p = subprocess.run(["sh", ".ci/check-tools"], cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert p.returncode == 0, p.stdout + p.stderr
    for t in tools.TOOLS:
        assert t in p.stdout


@pytest.mark.parametrize("tool", REMOVED)
def test_require_names_a_missing_tool(tool, run_dir, monkeypatch):
    monkeypatch.setenv("PATH", path_without(tool, run_dir))
    with pytest.raises(tools.ToolError, match=f"^{tool} is not on PATH"):
        tools.require(tool)


def test_openroad_bench_fails_without_openroad(run_dir, monkeypatch):
    import sys
    sys.path.insert(0, str(ROOT / "tests" / "5_block"))
    from test_openroad import LEF, run_bench
    monkeypatch.setenv("PATH", path_without("openroad", run_dir))
    with pytest.raises(tools.ToolError, match="^openroad is not on PATH"):
        run_bench(LEF, run_dir / "bench")


def test_readme_lists_every_tool():
    needs = (ROOT / "README.md").read_text().split("Needs on PATH:", 1)[1].split("\n\n", 1)[0]
    assert [t for t in tools.TOOLS if not re.search(rf"\b{t}\b", needs)] == []
