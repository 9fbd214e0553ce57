"""ngspice runner with the kit's combined models.

Each ngspice process spends ~7 s loading models, so a deck should carry many
measurements; independent decks run in parallel (`run_many`).  Decks are plain
SPICE text; this module adds the model library line for the corner, writes the
kit's spinit beside the deck as .spiceinit, runs ngspice in batch mode and
returns the `name = value` lines that `meas`/`print` produced.
"""
from __future__ import annotations

import os
import re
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


def run(deck: Deck, workdir: Path, timeout: int = 1800, env: dict | None = None) -> dict[str, float]:
    workdir = Path(workdir)
    write_spiceinit(workdir)
    text = (f"* {deck.name}\n.lib {deck.lib or SPICE_LIB} {deck.section}\n.temp {deck.temp}\n"
            f".option seed=1\n{deck.body}\n" + (f".save {' '.join(deck.save)}\n" if deck.save else "") + ".end\n")
    path = workdir / f"{deck.name}.spice"
    path.write_text(text)
    full_env = {**os.environ, **env} if env else None
    p = subprocess.run(["ngspice", "-b", path.name], cwd=workdir, capture_output=True, text=True, timeout=timeout,
                       env=full_env)
    out = p.stdout + p.stderr
    (workdir / f"{deck.name}.log").write_text(out)
    if p.returncode != 0 or "fatal" in out.lower():
        raise ToolError(f"ngspice failed on {path}:\n{out[-3000:]}")
    return parse_measures(out)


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
