"""A simulation that cannot run, or runs but does not measure, fails its gate.

Garbled decks (tests/cases/garbled/*.spice, each file's first lines say what is wrong
and what must catch it) run through ixant.sim.run with a model library of one empty
section (tests/cases/garbled/no_models.lib: they need no transistors, and ngspice starts
in well under a second): each must raise ToolError naming ngspice's error line, also
where ngspice exits 0.  A missing ngspice, a time-out, a crash (a signal) raise
ToolError.  A crossing that never happens is not a failed run: sim.run returns and the
gates' sim.measured names the measure; the static post-layout gate (static_gate.judge,
the judging of test_postlayout_sim.py) fails that way on a real extracted inverter whose
input never switches.  bench/ant/tb.judge (the ANT and comparator gates' sample check)
counts a missing or NaN sample as a failure, by name."""
from __future__ import annotations

import math
import os
import sys
import time
from pathlib import Path

import pytest

from conftest import BUILD, CASES, ROOT
from ixant import sim
from ixant.cells import BY_NAME
from ixant.check import magic
from ixant.check.tools import ToolError
from static_gate import deck as static_deck, judge as static_judge

sys.path.insert(0, str(ROOT / "bench" / "ant"))
import tb  # noqa: E402

GARBLED = CASES / "garbled"
NO_MODELS = GARBLED / "no_models.lib"
WORK = BUILD / "sim_garbled"

# deck file -> what sim.run's ToolError must say: ngspice's exit and its error line
RUN_FAILS = {
    "unknown_subckt": r"(?s)exited 1 .*Error: unknown subckt: x9 y z nosuchsub",
    "undefined_param": r"(?s)exited 1 .*Undefined parameter \[nosuchparam\]",
    "bad_instance_line": r"(?s)exited 0 .*'r2 y' is not a valid resistor instance line, ignored",
    "meas_no_vector": r"(?s)exited 0 .*Error: no such vector as v\(nonode\)",
    "meas_trig_no_vector": r"(?s)exited 0 .*Error: measure  dn  trig\(TARG\) : no such vector as 'v\(nonode\)'",
    "meas_syntax": r"(?s)exited 0 .*Error: meas failed due to missing token",
    "unknown_command": r"(?s)exited 0 .*frobnicate: no such command available in ngspice",
    "timestep_too_small": r"(?s)exited 0 .*Timestep too small.*run simulation\(s\) aborted",
}


def _deck(name: str, body: str | None = None) -> sim.Deck:
    return sim.Deck(name, body if body is not None else (GARBLED / f"{name}.spice").read_text(), "tt", 25.0,
                    lib=str(NO_MODELS))


def test_every_garbled_deck_has_a_case():
    decks = {p.stem for p in GARBLED.glob("*.spice")}
    assert decks == set(RUN_FAILS) | {"no_crossing"}, decks ^ (set(RUN_FAILS) | {"no_crossing"})


@pytest.mark.parametrize("case", list(RUN_FAILS))
def test_garbled_deck_fails_the_run(case):
    """Gate: ixant.sim.run.  Damage: tests/cases/garbled/<case>.spice (its first lines).
    ngspice's error line is in the ToolError, whatever its exit code."""
    with pytest.raises(ToolError, match=RUN_FAILS[case]):
        sim.run(_deck(case), WORK / case)


def test_a_good_deck_runs():
    """Control: the garbled decks' circuit without the damage runs and measures."""
    body = (GARBLED / "no_crossing.spice").read_text().replace("val=5 rise=1", "val=0.9 rise=1")
    m = sim.measured(sim.run(_deck("good", body), WORK / "good"), ["vy", "d"])
    assert m["vy"] > 1.7 and 0 < m["d"] < 100e-12, m


def test_no_crossing_returns_and_measured_names_it():
    """Gate: ixant.sim.measured.  Damage: a delay whose target level (5 V) is never
    reached (tests/cases/garbled/no_crossing.spice).  sim.run returns (the margin benches
    and the characterizer read such measures as "no value"); measured names `d` with
    ngspice's line, and passes `vy`."""
    m = sim.run(_deck("no_crossing"), WORK / "no_crossing")
    assert "d" not in m and m["vy"] > 1.7
    assert sim.measured(m, ["vy"]) == {"vy": m["vy"]}
    with pytest.raises(ToolError, match=r"1 measure\(s\) without a value(.*\n)*  d: Error: measure  d  trig\(TARG\) "
                                        r": out of interval"):
        sim.measured(m, ["vy", "d"])


def test_measured_names_every_missing_and_nan_measure():
    """Gate: ixant.sim.measured.  Damage: one measure NaN (ngspice's "name = failed"
    form, parse_measures), one absent; both named in one ToolError."""
    m = sim.parse_measures("a = 1.0\nb = failed\n")
    assert m["a"] == 1.0 and math.isnan(m["b"])
    with pytest.raises(ToolError, match=r"2 measure\(s\) without a value in here:\n  b: NaN\n  c: not in ngspice's output"):
        sim.measured(m, ["a", "b", "c"], where="here")


@pytest.fixture(scope="module")
def inv_pex(lib_gds):
    s = BY_NAME["ixant12__inv_1"]
    net = magic.extract(lib_gds, s.name, WORK / "pex" / s.name, parasitics=True)
    return s, {s.name: (net, magic.subckt_ports(net, s.name))}


def test_static_gate_fails_on_an_input_that_never_switches(inv_pex):
    """Gate: the static post-layout gate (static_gate.judge, as test_postlayout_sim.py
    runs it).  Damage: the extracted ixant12__inv_1 at tt with its input held at 0 V
    (static_gate.deck with vin = a DC source), so neither delay's output crossing
    happens.  The run itself succeeds; judge fails naming d0_a and d0_b."""
    s, pex = inv_pex
    d = static_deck("tt_025C_1v80", pex, cells=[s], name="static_input_held", vin="VIN in 0 0")
    m = sim.run(d, WORK / "static_input_held")
    assert m["lo0"] > 0.9 * 1.8                         # the run did run: the output sits at 1
    with pytest.raises(ToolError, match=r"2 measure\(s\) without a value in the static post-layout run at "
                                        r"tt_025C_1v80(.*\n)*  d0_a: Error: measure  d0_a (.*\n)*  d0_b: "):
        static_judge(m, "tt_025C_1v80", cells=[s])


def test_missing_ngspice_fails_and_leaves_no_old_log(monkeypatch, tmp_path):
    """Gate: ixant.sim.run.  Damage: PATH without ngspice.  ToolError says so; the deck's
    log of an earlier run is removed before the run, so no stale log stays beside it."""
    wd = WORK / "missing"
    wd.mkdir(parents=True, exist_ok=True)
    (wd / "missing.log").write_text("lo0 = 1.0\n")                 # an earlier run's log
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(ToolError, match="ngspice is not on PATH"):
        sim.run(_deck("missing", "R1 a 0 1k\n"), wd)
    assert not (wd / "missing.log").exists()


def test_timeout_fails():
    """Gate: ixant.sim.run.  Damage: a transient of 10 ms at a 1 fs step against a 2 s
    time-out.  ToolError names the time-out; the log says ngspice was killed."""
    body = "V1 a 0 PULSE(0 1 0 1p 1p 1n 2n)\nR1 a y 1k\nC1 y 0 5f\n.tran 1f 10m 0 1f\n.control\nrun\n.endc\n"
    t0 = time.time()
    with pytest.raises(ToolError, match=r"ran past its 2 s time-out"):
        sim.run(_deck("timeout", body), WORK / "timeout", timeout=2)
    assert time.time() - t0 < 30
    assert "killed ngspice after its 2 s time-out" in (WORK / "timeout" / "timeout.log").read_text()


def _fake_ngspice(tmp_path: Path, script: str) -> None:
    b = tmp_path / "bin"
    b.mkdir()
    (b / "ngspice").write_text("#!/bin/sh\n" + script)
    os.chmod(b / "ngspice", 0o755)


def test_crash_fails(monkeypatch, tmp_path):
    """Gate: ixant.sim.run.  Damage: an ngspice that dies of SIGSEGV (a stand-in script on
    PATH; the real one segfaulted on a `meas` after an invalid `let`).  ToolError names
    the signal."""
    _fake_ngspice(tmp_path, "echo 'Circuit: * crash'\nkill -SEGV $$\n")
    monkeypatch.setenv("PATH", f"{tmp_path / 'bin'}:{os.environ['PATH']}")
    with pytest.raises(ToolError, match="ngspice was killed by SIGSEGV"):
        sim.run(_deck("crash", "R1 a 0 1k\n"), WORK / "crash")


def test_nonzero_exit_fails(monkeypatch, tmp_path):
    """Gate: ixant.sim.run.  Damage: an ngspice that prints a measure and exits 3 (a
    stand-in script on PATH).  ToolError names the exit code."""
    _fake_ngspice(tmp_path, "echo 'x = 1.0'\nexit 3\n")
    monkeypatch.setenv("PATH", f"{tmp_path / 'bin'}:{os.environ['PATH']}")
    with pytest.raises(ToolError, match="ngspice exited 3 "):
        sim.run(_deck("exit3", "R1 a 0 1k\n"), WORK / "exit3")


def test_ant_judge_counts_missing_and_nan_samples():
    """Gate: bench/ant/tb.judge (test_ant_postlayout.py, and through bench/cmp/cmptb.judge
    test_cmp_postlayout.py).  Damage: one sample absent, one NaN, beside a good one.
    Both are failures, each with its name."""
    checks = [("c0e0", 1, "eval"), ("c0e1", 0, "hold"), ("c0e2", 1, "recv")]
    bad = tb.judge({"c0e0": 1.8, "c0e1": float("nan")}, checks, 1.8)
    assert [b[0] for b in bad] == ["c0e1", "c0e2"], bad
