"""Icarus runs of a tree CLA block (block/cla8cmp/tb_cla.v) on the cells' Verilog
models, zero delay, and the judgement of what it printed against a reference adder.

The bench prints one "S" line per vector (the sum as it stands `sample` half-cycles
after the pg stage first evaluates the vector), one "E" line per vector (EQ after the
comparator's CLK phase), then "DONE <vectors>"; any other line (an Icarus error or
warning, a line cut short) fails the run, as does a count that does not add up."""
from __future__ import annotations

import random
import re
from dataclasses import dataclass
from pathlib import Path

from ..check.tools import ToolError, require, run

ROOT = Path(__file__).resolve().parents[2]
BENCH = ROOT / "block" / "cla8cmp" / "tb_cla.v"
MODELS = ROOT / "lib" / "ixant12.v"
TIMEOUT = 900              # a hang guard on one vvp run; every limit of the run itself is a count

# the four vectors of the specification: (A, B, CIN) -> S, COUT (the tree-CLA paper, Figs. 11-13)
FOUR = [(0b1010_1010, 0b1010_1010, 1), (0b1010_1010, 0b1010_1010, 0),
        (0b0101_0101, 0b0101_0101, 0), (0b0101_0101, 0b0101_0101, 1)]
# vectors with p_i = 1 that exercise the G path of every o cell (../shared/notes/block_flow.md)
P_VECTORS = [(0b1001_1101, 0b0101_1100, 0), (0b0111_1100, 0b0010_1001, 1)]

# %h prints x / z for an unknown digit, X / Z for a partly unknown one
_S = re.compile(r"S (\d+) ([0-9a-f]+) ([0-9a-f]+) ([01]) ([0-9a-fxzXZ]+) ([01xz])")
_E = re.compile(r"E (\d+) ([0-9a-f]) ([0-9a-f]) ([01xz])")
_DONE = re.compile(r"DONE (\d+)")
_FINISH = re.compile(r"\S*tb_cla\.v:\d+: \$finish called at \d+ \(1ps\)")


@dataclass
class Sample:
    v: int
    a: int
    b: int
    cin: int
    s: int | None        # None: an x or z bit
    cout: int | None


@dataclass
class EqSample:
    v: int
    ca: int
    cb: int
    eq: int | None


def compile_bench(netlist: Path, top: str, n: int, workdir: Path) -> Path:
    """iverilog of the bench, `netlist` and the cells' models -> workdir/sim."""
    require("iverilog")
    netlist, workdir = Path(netlist).resolve(), Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    out = workdir / "sim"
    out.unlink(missing_ok=True)
    log = run(["iverilog", "-g2005", f"-DDUT={top}", f"-DN={n}", "-o", str(out), str(BENCH), str(netlist),
               str(MODELS)], workdir)
    if log.strip() or not out.exists():
        raise ToolError(f"iverilog: {netlist.name}: no clean compile:\n{log[-1500:]}")
    return out


def write_vectors(path: Path, vectors, n: int) -> Path:
    """Vector file of (A, B, CIN) or (A, B, CIN, CA, CB); CA, CB default to A[3:0], B[3:0]."""
    w = (n + 3) // 4
    lines = []
    for vec in vectors:
        a, b, cin, *cmp = vec
        ca, cb = cmp or (a & 15, b & 15)
        lines.append(f"{a:0{w}x} {b:0{w}x} {cin:x} {ca:x} {cb:x}")
    path.write_text("\n".join(lines) + "\n")
    return path


def simulate(sim: Path, hold: int, sample: int, vectors: Path | None = None,
             exhaustive: bool = False) -> tuple[list[Sample], list[EqSample]]:
    require("vvp")
    sim = Path(sim).resolve()
    args = ["vvp", "-n", str(sim), f"+hold={hold}", f"+sample={sample}"]
    args += ["+exhaustive"] if exhaustive else [f"+vectors={Path(vectors).resolve()}"]
    return parse(run(args, sim.parent, timeout=TIMEOUT))


def _int(text: str) -> int | None:
    return None if re.search(r"[xzXZ]", text) else int(text, 16)


def parse(out: str) -> tuple[list[Sample], list[EqSample]]:
    """The bench's printout -> (sum samples, EQ samples); ToolError on anything else."""
    sums, eqs, done = [], [], None
    for line in out.splitlines():
        if (m := _S.fullmatch(line)):
            sums.append(Sample(int(m[1]), int(m[2], 16), int(m[3], 16), int(m[4]), _int(m[5]), _int(m[6])))
        elif (m := _E.fullmatch(line)):
            eqs.append(EqSample(int(m[1]), int(m[2], 16), int(m[3], 16), _int(m[4])))
        elif (m := _DONE.fullmatch(line)) and done is None:
            done = int(m[1])
        elif _FINISH.fullmatch(line):
            if done is None:
                break
        else:
            raise ToolError(f"vvp: a line the CLA bench does not print: {line[:200]!r}")
    if done is None:
        raise ToolError("vvp: the CLA bench ended without its DONE line")
    if not (len(sums) == len(eqs) == done) or [s.v for s in sums] != list(range(done)) \
            or [e.v for e in eqs] != list(range(done)):
        raise ToolError(f"vvp: DONE {done}, but {len(sums)} sum and {len(eqs)} EQ lines, not one each per vector")
    return sums, eqs


def wrong_sums(sums: list[Sample], n: int) -> list[Sample]:
    """The samples whose S, COUT differ from A + B + CIN (an x or z is wrong)."""
    mask = (1 << n) - 1
    return [s for s in sums if (s.s, s.cout) != ((s.a + s.b + s.cin) & mask, (s.a + s.b + s.cin) >> n)]


def wrong_eqs(eqs: list[EqSample]) -> list[EqSample]:
    return [e for e in eqs if e.eq != int(e.ca == e.cb)]


def random_vectors(n: int, count: int, seed: int) -> list[tuple[int, int, int]]:
    rng = random.Random(seed)
    return [(rng.getrandbits(n), rng.getrandbits(n), rng.getrandbits(1)) for _ in range(count)]
