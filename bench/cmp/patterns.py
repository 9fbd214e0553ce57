"""Input patterns for the comparators.

Equality (A0..A3, B0..B3): the output depends only on which bits differ, and
each bit's pair sees one of four (A, B) states, so the set below covers, for
every bit, both unequal polarities alone (the one-unequal worst case, at each
position incl. the far end of NODE_1, bit 3), all-equal states with every pair
in each of its two equal states (PMOS on / NMOS on: the charge-sharing
states), and multi-bit mismatches, arranged so that every output transition
(0->0, 0->1, 1->0, 1->1) occurs.  Mutual (D0..D3):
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
            a, b = (1 << i, 0) if pol else (0, 1 << i)
            # equal (all pairs 0/0: PMOS on) -> one unequal bit -> equal (all 1/1:
            # NMOS on) -> the same unequal bit, twice (Y held at 1 across a cycle)
            seq += [(0, 0), (a, b), (15, 15), (a, b)]
            if i == 3:
                # the far bit: also after itself, and with the other pairs in mixed states
                a2, b2 = (0b0101 | a, 0b0101 & ~(1 << i)) if pol else (0b0101 & ~(1 << i), 0b0101 | b)
                seq += [(a, b), (a2, b2), (0b1010, 0b1010)]
    seq += [(15, 0), (0, 15), (0b1100, 0b1100), (0b0110, 0b1001), (5, 5)]
    rnd = random.Random(seed)
    for _ in range(6):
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


def mutual_set() -> list[dict[str, int]]:
    """All 16 vectors, each unequal one after an equal state (alternately 0000 /
    1111) and the single-PMOS / single-NMOS ones also back to back: 36 cycles
    instead of the 257 of every ordered pair."""
    seq: list[int] = []
    for v in range(1, 15):
        seq += [15 if v % 2 else 0, v]
    for v in (7, 11, 13, 14, 1, 2, 4, 8):        # one 0 (one PMOS) / one 1 (one NMOS)
        seq.append(v)
    return [{f"D{i}": (s >> i) & 1 for i in range(4)} for s in seq]


# steady-state measurement prefix: equal x3, one-unequal (far bit / one PMOS) x3,
# equal.  Cycle 2: energy of an equal evaluation after an equal one; cycle 5: of
# an unequal one after an unequal one; cycle 3: CLK->Y rise; cycle 6: CLK->Y fall.
E_EQ, E_NE, D_RISE, D_FALL = 2, 5, 3, 6


def prefix(kind: str) -> list[dict[str, int]]:
    if kind.startswith("mutual"):
        return [{f"D{i}": (s >> i) & 1 for i in range(4)} for s in (15, 15, 15, 7, 7, 7, 15)]
    return [eq_vec(a, b) for a, b in ((0, 0), (0, 0), (0, 0), (8, 0), (8, 0), (8, 0), (0, 0))]


def test_set(kind: str) -> list[dict[str, int]]:
    return prefix(kind) + (mutual_set() if kind.startswith("mutual") else eq_patterns())
