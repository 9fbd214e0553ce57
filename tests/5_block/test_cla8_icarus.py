"""The 8-bit tree CLA + comparator (block/cla8cmp/ixant12_cla8cmp.v) in Icarus on the
cells' Verilog models, zero delay (issue 13): the four vectors of the specification
2.5 cycles after the operands (and not at 2.0), the p_i = 1 vectors, every one of the
2^17 operand/carry combinations, and EQ on equal and unequal nibbles.  Timing
convention: block/cla8cmp/README.md."""
from __future__ import annotations

import pytest

from conftest import ROOT
from ixant.blocks import icarus as I
from ixant.check.tools import ToolError

N, TOP = 8, "ixant12_cla8cmp"
NETLIST = ROOT / "block" / "cla8cmp" / f"{TOP}.v"
HOLD = 3          # cycles each operand set is held (block/cla8cmp/README.md)
AT_2_5, AT_2_0 = 5, 4   # sample points, half-cycles after the pg stage first evaluates


@pytest.fixture(scope="module")
def sim(tmp_path_factory):
    return I.compile_bench(NETLIST, TOP, N, tmp_path_factory.mktemp("cla8_icarus"))


def run(sim, vectors, sample, hold=HOLD):
    vec = I.write_vectors(sim.parent / f"v{len(vectors)}_{sample}_{hold}.txt", vectors, N)
    return I.simulate(sim, hold, sample, vec)


def test_four_vectors_right_at_2_5_cycles(sim):
    sums, _ = run(sim, I.FOUR * 2, AT_2_5)
    assert [(s.s, s.cout) for s in sums[:4]] == [(0b0101_0101, 1), (0b0101_0100, 1), (0b1010_1010, 0),
                                                  (0b1010_1011, 0)], "the specification's sums"
    assert not I.wrong_sums(sums, N)


def test_sampling_at_2_0_cycles_fails_for_vectors_1_and_3(sim):
    """The latency's just-past case: half a cycle early the sum stage still holds its
    previous evaluation.  Judged on the second pass, so each vector follows another."""
    sums, _ = run(sim, I.FOUR * 2, AT_2_0)
    wrong = {s.v - 4 for s in I.wrong_sums(sums[4:], N)}
    assert {0, 2} <= wrong, f"vectors 1 and 3 must be wrong at 2.0 cycles; wrong: {sorted(v + 1 for v in wrong)}"


def test_p_vectors_right(sim):
    sums, _ = run(sim, I.FOUR + I.P_VECTORS, AT_2_5)
    assert all(s.a ^ s.b for s in sums[4:]), "the p vectors set some p_i"
    assert not I.wrong_sums(sums, N)


def test_exhaustive(sim):
    """Every {A, B, CIN} (2^17), each held 3 cycles, against A + B + CIN; EQ on every
    (CA, CB) = (A[3:0], B[3:0]) pair on the way (all 256 nibble pairs)."""
    sums, eqs = I.simulate(sim, HOLD, AT_2_5, exhaustive=True)
    assert len(sums) == 1 << (2 * N + 1)
    assert not (bad := I.wrong_sums(sums, N)), f"{len(bad)} wrong sums, first {bad[:3]}"
    assert not (bad := I.wrong_eqs(eqs)), f"{len(bad)} wrong EQ, first {bad[:3]}"
    assert len({(e.ca, e.cb) for e in eqs}) == 256


def test_eq_equal_and_unequal(sim):
    """EQ = 1 on equal nibbles, 0 when a single bit differs (each bit, each operand) or all do."""
    pairs = [(c, c) for c in range(16)] + [(c, c ^ (1 << k)) for c in (0, 5, 15) for k in range(4)]
    pairs += [(c ^ (1 << k), c) for c in (0, 10) for k in range(4)] + [(0, 15), (5, 10)]
    _, eqs = run(sim, [(0, 0, 0, ca, cb) for ca, cb in pairs], AT_2_5)
    assert [e.eq for e in eqs] == [int(ca == cb) for ca, cb in pairs]


def test_judges_catch_a_wrong_sum_and_eq():
    """The reference judges themselves, on stand-in samples (each side: right, off by one bit, unknown)."""
    right = I.Sample(0, 0xAA, 0xAA, 1, 0x55, 1)
    assert not I.wrong_sums([right], N)
    assert I.wrong_sums([I.Sample(0, 0xAA, 0xAA, 1, 0x54, 1)], N)
    assert I.wrong_sums([I.Sample(0, 0xAA, 0xAA, 1, 0x55, 0)], N)
    assert I.wrong_sums([I.Sample(0, 0xAA, 0xAA, 1, None, 1)], N)
    assert not I.wrong_eqs([I.EqSample(0, 3, 3, 1), I.EqSample(1, 3, 2, 0)])
    assert I.wrong_eqs([I.EqSample(0, 3, 3, 0)]) and I.wrong_eqs([I.EqSample(0, 3, 2, 1)])
    assert I.wrong_eqs([I.EqSample(0, 3, 3, None)])


# --------------------------------------------------------------------------- garbled
GOOD = "S 0 aa aa 1 55 1\nE 0 a a 1\nDONE 1\n/x/tb_cla.v:87: $finish called at 114990 (1ps)\n"


def test_parse_reads_the_bench_output():
    sums, eqs = I.parse(GOOD)
    assert (sums[0].s, sums[0].cout, eqs[0].eq) == (0x55, 1, 1)


@pytest.mark.parametrize("garbled, why", [
    (GOOD.replace("DONE 1\n", ""), "without its DONE line"),
    (GOOD.replace("DONE 1", "DONE 2"), "not one each per vector"),
    (GOOD.replace("E 0 a a 1\n", ""), "not one each per vector"),
    (GOOD.replace("S 0 aa aa 1 55 1", "S 0 aa aa 1 55"), "does not print"),
    ("ERROR vector file: line 3 is not A B CIN CA CB\n" + GOOD, "does not print"),
    (GOOD + "VCD warning: something\n", "does not print"),
    ("", "without its DONE line"),
])
def test_parse_refuses_garbled_output(garbled, why):
    with pytest.raises(ToolError, match=why):
        I.parse(garbled)


def test_bad_vector_file_fails(sim):
    bad = sim.parent / "bad.txt"
    bad.write_text("aa aa 1 a a\naa zz\n")
    with pytest.raises(ToolError, match="does not print"):
        I.simulate(sim, HOLD, AT_2_5, bad)


def test_netlist_with_an_unknown_cell_fails_to_compile(run_dir):
    bad = run_dir / "bad.v"
    bad.write_text(NETLIST.read_text().replace("ixant12__antsum_1 sum_3", "ixant12__antsum_9 sum_3"))
    with pytest.raises(ToolError, match="iverilog"):
        I.compile_bench(bad, TOP, N, run_dir / "sim")
