"""ngspice runner with the kit's combined models.

Each ngspice process spends ~7 s loading models, so a deck should carry many
measurements; independent decks run in parallel (`run_many`).  Decks are plain
SPICE text; this module adds the model library line for the corner, writes the
kit's spinit beside the deck as .spiceinit, runs ngspice in batch mode and
returns the `name = value` lines that `meas`/`print` produced.  A run that
cannot run or that ngspice reports an error in raises ToolError (`run`); a gate
reads the measures it judges through `measured`, which fails on a measure
without a value.
"""
from __future__ import annotations

import os
import re
import signal
import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from .check.tools import SPICE_LIB, SPINIT, ToolError

# corner name -> (model section, temperature C, VDD V), named as the kit's Liberty corners
CORNERS = {
    "tt_025C_1v80": ("tt", 25.0, 1.80),
    "ss_100C_1v60": ("ss", 100.0, 1.60),
    "ff_n40C_1v95": ("ff", -40.0, 1.95),
}


@dataclass
class Deck:
    name: str
    body: str          # circuit + .tran/.control; no model line, no .end
    section: str       # model library section: tt, ss, ff, tt_mm, ...
    temp: float
    lib: str = ""      # model library file; "" = the kit's combined models (SPICE_LIB)
    # node voltages to keep (a `.save` card); empty: ngspice keeps every vector, which
    # for the large latch-constraint decks (~400 instances) reached 4-8 GB per process.
    # Not part of the deck's identity (run_cached's key): it changes no result
    save: tuple = ()


def write_spiceinit(workdir: Path) -> None:
    """The kit's spinit as workdir/.spiceinit, plus `set num_threads=1`: ngspice sets
    its OpenMP thread count from that variable (not from OMP_NUM_THREADS), and its
    second thread spun: 16.8 s of CPU for a 10.6 s run alone, results identical
    single-threaded in 9.6 s.  We run one ngspice per core instead."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / ".spiceinit").write_text(Path(SPINIT).read_text().rstrip("\n") + "\nset num_threads=1\n")


# Lines of ngspice's output after which a run did not do what its deck asked, though ngspice
# often exits 0 after them.  Found by running small garbled decks with ngspice-45 (the
# examples quoted below are its words; the decks of tests/cases/garbled/ are run by
# tests/3_extraction_sim/test_sim_garbled.py).  Each pattern is searched anywhere in a line
# (ngspice glues some messages to its "Reference value" progress output), case-insensitive.
ERROR_LINES = [
    r"\berror\b\s*(?::|on line)",      # "Error: unknown subckt", "Error: no such vector as v(x)",
                                      # "Error: measure x trig(TARG) : no such vector as 'v(n)'",
                                      # "Error: meas failed due to missing token", "Error: RHS ... invalid",
                                      # "Error: no such device or model name", "Error on line 5 ...",
                                      # "ERROR: fatal error in ngspice"
    r"timestep too small",            # "doAnalyses: TRAN:  Timestep too small; time = ..."
    r"simulation\(s\) aborted",       # "run simulation(s) aborted", "tran simulation(s) aborted"
    r"no such command available",     # "frobnicate: no such command available in ngspice"
    r"is not a valid .* line, ignored",   # "Warning: 'r2 y' is not a valid resistor instance line, ignored!"
    r"can't find model",              # "warning, can't find model 'x' from line"
    r"warning from checkvalid",       # "vector x is not available or has zero length" (let, print)
    r"undefined parameter",
    r"cannot compute substitute",
    r"\bfatal\b",
]
# a `meas` whose crossing / time point never happens in its window: not a failed run; the
# measure has no value (run() leaves it out, or NaN for ngspice's "name = failed" form) and
# `measured` names it.  The characterizer's bisection decks and the margin benches rely on this.
MEAS_NO_VALUE = re.compile(r"error:\s*measure\s+(\S+)\s+\w+\(\w+\)\s*:\s*out of interval", re.I)
_ERROR_RE = re.compile("|".join(f"(?:{e})" for e in ERROR_LINES), re.I)


class Measures(dict):
    """run()'s result: {name: value} as parse_measures gives it, plus `failed`
    ({name: ngspice's line} for measures whose crossing or time point was out of the
    run's interval) and `log` (the run's log file), for the messages of `measured`."""

    def __init__(self, values: dict, failed: dict | None = None, log: Path | None = None):
        super().__init__(values)
        self.failed = failed or {}
        self.log = log


def log_errors(out: str) -> list[str]:
    """The lines of an ngspice log that say the run failed (ERROR_LINES); a measure
    that found no crossing in its window (MEAS_NO_VALUE) is not one of them."""
    bad = []
    for line in out.splitlines():
        if _ERROR_RE.search(MEAS_NO_VALUE.sub("", line)):
            bad.append(line.strip())
    return bad


def deck_text(deck: Deck, seed: int = 1) -> str:
    """The file run() writes: model library line, temperature, `.option seed`, the body."""
    return (f"* {deck.name}\n.lib {deck.lib or SPICE_LIB} {deck.section}\n.temp {deck.temp}\n"
            f".option seed={seed}\n{deck.body}\n" + (f".save {' '.join(deck.save)}\n" if deck.save else "") + ".end\n")


def run(deck: Deck, workdir: Path, timeout: int = 1800, env: dict | None = None, seed: int = 1) -> Measures:
    """Run `deck` in `workdir` (ngspice -b, `.option seed=<seed>`); -> its measures.

    The deck's old log (and .raw) are removed first.  ToolError, with the log's lines,
    when ngspice is not on PATH, runs past `timeout` seconds, is killed by a signal,
    exits non-zero, or prints a line of ERROR_LINES (it often exits 0 after an error).
    A measure without a value (no crossing in its window) is not an error here: it is
    missing from the result (NaN for the "name = failed" form); gates read their
    measures through `measured`, which fails on those."""
    workdir = Path(workdir)
    write_spiceinit(workdir)
    path = workdir / f"{deck.name}.spice"
    log = workdir / f"{deck.name}.log"
    for old in (log, workdir / f"{deck.name}.raw"):
        old.unlink(missing_ok=True)
    path.write_text(deck_text(deck, seed))
    full_env = {**os.environ, **env} if env else None
    try:
        p = subprocess.run(["ngspice", "-b", path.name], cwd=workdir, capture_output=True, text=True,
                           timeout=timeout, env=full_env)
    except FileNotFoundError as e:
        raise ToolError(f"ngspice is not on PATH (needed to run {path}): {e}") from None
    except subprocess.TimeoutExpired as e:
        part = "".join(x.decode(errors="replace") if isinstance(x, bytes) else x
                       for x in (e.stdout, e.stderr) if x)
        log.write_text(part + f"\nError: ixant.sim killed ngspice after its {timeout} s time-out\n")
        raise ToolError(f"ngspice ran past its {timeout} s time-out on {path} (killed; log {log})") from None
    out = p.stdout + p.stderr
    log.write_text(out)
    errors = log_errors(out)
    if p.returncode < 0:
        sig = signal.Signals(-p.returncode).name
        raise ToolError(f"ngspice was killed by {sig} on {path} (log {log}):\n" + "\n".join(errors[:20]) +
                        f"\n--- end of log ---\n{out[-2000:]}")
    if p.returncode != 0 or errors:
        raise ToolError(f"ngspice exited {p.returncode} on {path} with {len(errors)} error line(s) (log {log}):\n" +
                        "\n".join(errors[:20]) + f"\n--- end of log ---\n{out[-2000:]}")
    failed = {m.group(1).lower(): m.group(0) for m in MEAS_NO_VALUE.finditer(out)}
    return Measures(parse_measures(out), failed, log)


def measured(m: dict, names, where: str = "") -> dict[str, float]:
    """{name: value} of the named measures of a run()/run_cached() result; ToolError naming
    every one that has no value (missing, or NaN: ngspice found no crossing in its window,
    or the deck never measured it)."""
    out, bad = {}, []
    failed = getattr(m, "failed", {})
    for n in names:
        v = m.get(n.lower())
        if v is None or v != v:
            why = failed.get(n.lower()) or ("NaN" if v is not None else "not in ngspice's output")
            bad.append(f"{n}: {why}")
        else:
            out[n] = v
    if bad:
        log = getattr(m, "log", None)
        raise ToolError(f"{len(bad)} measure(s) without a value{' in ' + where if where else ''}"
                        f"{f' (log {log})' if log else ''}:\n  " + "\n  ".join(bad))
    return out


def run_cached(deck: Deck, workdir: Path, cache: Path, timeout: int = 1800, env: dict | None = None,
               stats: dict | None = None) -> dict[str, float]:
    """run(), answered from `cache` when a deck with the same text, corner and
    included files ran to completion before (so an interrupted sweep resumes).
    `stats` (if given) gets "cached" (bool) and "seconds": the wall time of the
    ngspice run, for a cached deck the one recorded when it ran (None if older
    than that record)."""
    import hashlib
    import json
    import time
    h = hashlib.sha1(f"{deck.section}|{deck.temp}|{deck.lib}|{deck.body}".encode())
    for line in deck.body.splitlines():
        if line.lower().startswith(".include"):
            h.update(Path(line.split(None, 1)[1].strip()).read_bytes())
    f = Path(cache) / f"{h.hexdigest()}.json"
    secs = f.with_suffix(".seconds")
    if f.exists():
        if stats is not None:
            stats.update(cached=True, seconds=float(secs.read_text()) if secs.exists() else None)
        return json.loads(f.read_text())
    t0 = time.time()
    r = run(deck, workdir, timeout, env)
    dt = time.time() - t0
    f.parent.mkdir(parents=True, exist_ok=True)
    f.write_text(json.dumps(r))
    secs.write_text(f"{dt:.1f}\n")
    if stats is not None:
        stats.update(cached=False, seconds=dt)
    return r


def parse_measures(out: str) -> dict[str, float]:
    res: dict[str, float] = {}
    for m in re.finditer(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?\d+)?)", out, re.M):
        res[m.group(1).lower()] = float(m.group(2))
    for m in re.finditer(r"^\s*([A-Za-z_][\w.]*)\s*=\s*failed", out, re.M):
        res.setdefault(m.group(1).lower(), float("nan"))
    return res


def run_many(decks: list[Deck], workdir: Path, jobs: int = 4, progress: bool = True) -> list[dict[str, float]]:
    done = [0]

    def one(d: Deck):
        r = run(d, Path(workdir) / d.name)
        done[0] += 1
        if progress:
            print(f"  ngspice [{done[0]}/{len(decks)}] {d.name}", flush=True)
        return r
    with ThreadPoolExecutor(max(1, jobs)) as ex:
        return list(ex.map(one, decks))
