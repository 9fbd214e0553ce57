"""Input patterns for the comparators.

Equality (A0..A3, B0..B3): the output depends only on which bits differ, and
each bit's pair sees one of four (A, B) states, so the set below covers, for
every bit, both unequal polarities alone (the one-unequal worst case, at each
position incl. the far end of NODE_1), all-equal states with every pair in
each of its two equal states (PMOS on / NMOS on: the charge-sharing states),
and multi-bit mismatches, arranged so that every output transition
(0->0, 0->1, 1->0, 1->1) occurs after each kind of pattern.  Mutual (D0..D3):
all 16 vectors, every ordered pair consecutively (de Bruijn)."""
from __future__ import annotations

import random


def eq_vec(a: int, b: int) -> dict[str, int]:
    v = {}
    for i in range(4):
        v[f"A{i}"] = (a >> i) & 1
        v[f"B{i}"] = (b >> i) & 1
    return v


def eq_patterns(seed: int = 1) -> list[dict[str, int]]:
    seq: list[tuple[int, int]] = []
    for i in range(4):
        for pol in (0, 1):
            # equal (all pairs 0/0 = PMOS on) -> one unequal bit -> equal (all 1/1 = NMOS on) -> same unequal
            a, b = (1 << i, 0) if pol else (0, 1 << i)
            seq += [(0, 0), (a, b), (15, 15), (a, b), (a, b)]
            # the far bit unequal with the rest equal in mixed states
            a2, b2 = (0b0101 | (1 << i), 0b0101 & ~(1 << i)) if pol else (0b0101 & ~(1 << i), 0b0101 | (1 << i))
            seq += [(a2, b2), (0b1010, 0b1010)]
    seq += [(15, 0), (0, 15), (0b1100, 0b1100), (0b0110, 0b1001), (5, 5)]
    rnd = random.Random(seed)
    for _ in range(12):
        a = rnd.randrange(16)
        b = a if rnd.random() < 0.4 else rnd.randrange(16)
        seq.append((a, b))
    return [eq_vec(a, b) for a, b in seq]


def mutual_patterns() -> list[dict[str, int]]:
    import sys
    from pathlib import Path
    sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "ant"))
    import tb  # the ANT bench's de Bruijn sequence
    return [{f"D{i}": (s >> i) & 1 for i in range(4)} for s in tb.de_bruijn_pairs(16)]


def patterns(kind: str) -> list[dict[str, int]]:
    return mutual_patterns() if kind.startswith("mutual") else eq_patterns()


def quick(kind: str) -> list[dict[str, int]]:
    """A short set for sizing runs: far-bit mismatch both polarities after
    each equal state, repeated mismatch, and back."""
    if kind.startswith("mutual"):
        seq = [0, 1, 15, 14, 14, 0, 8, 7, 15, 0]
        return [{f"D{i}": (s >> i) & 1 for i in range(4)} for s in seq]
    seq = [(0, 0), (8, 0), (15, 15), (0, 8), (0, 8), (5, 5), (13, 5), (10, 10), (15, 0), (0, 0)]
    return [eq_vec(a, b) for a, b in seq]
