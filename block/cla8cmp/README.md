# ixant12_cla8cmp: the 8-bit tree CLA and one comparator

`ixant12_cla8cmp.v` is written by `python -m ixant.blocks netlist --bits 8` (`make cla8`,
generator `ixant/blocks/tree_cla.py`; `--bits 16` and `--bits 32` come from the same code).
Do not edit it: `tests/5_block/test_cla8_netlist.py` fails when it differs from a fresh one.
Counts, drives and the Icarus figures below are in `reports/block_cla8.md`; which vectors catch
the planted GH/GL swap on each o cell is in `reports/cla8_faults.md`.

Ports: `CLK, CLKB, A[7:0], B[7:0], CIN, S[7:0], COUT, CA[3:0], CB[3:0], EQ` (and `VPWR, VGND`
with `USE_POWER_PINS`, as in `lib/ixant12.v`).

## The tree

The tree-CLA paper, sections II-C and II-D: g_i = A_i·B_i (`ixant12__antand2`), g_0 = A_0·B_0 +
CIN·(A_0 + B_0) (`ixant12__antmaj3`), p_i = A_i ⊕ B_i (`ixant12__antxor2`, fed by `ixant12__inv_1`
complements), log2 n levels of "o" cells (eq. (1)), S_i = C_{i-1} ⊕ p_i (`ixant12__antsum`, fed by
inverted carries and p's), C_{-1} = CIN, COUT = C_7. Level L has an o cell at every bit i ≥ 2^(L-1)
joining the group ending at i (GH, PH) with the group ending at i − 2^(L-1) (GL, PL); a cell whose
group reaches bit 0 (i < 2^L) needs no P half and is `ixant12__antog`. That is 17 o cells at n = 8,
7 of them G-only: the paper's eq. (3)-(4) counts. Instance names say stage and bit: `pg_gen_3`,
`pg_prop_3`, `o2_5` (level 2, bit 5), `sum_3`, `inv_an_3`, `inv_bn_3`, `inv_cn_3` (C_N into bit 3),
`inv_pn_3`; the comparator is `cmp_eq4` (`ixant12__eq4_1`, the comparator paper's Fig. 1(d) with N0)
and `cmp_inv_eq`.

Each ANT output gets the smallest drive of its cell whose verified held-1 load covers the pin
capacitance it drives; at n = 8 that puts `ixant12__anto_2` at o1_4 .. o1_7 (each drives a full o
cell's PH, two gates). Fifteen outputs (every p_i, g_0 and six G-only carries) drive more than any
drive the library has was verified for (`reports/block_cla8.md`, UNMET.md U43): the 2x cells of
issue 16 are owed before the routed block.

## Timing convention

Two clocks, `CLK` and `CLKB`, out of phase. Every ANT cell is a latch transparent while its clock is
high: it evaluates then and holds while its clock is low, and its data inputs must be stable while
its clock is high. Stage s (pg = 0, o levels 1, 2, 3, sum = 4) is clocked by `CLK` when s is even
and by `CLKB` when s is odd, so it evaluates in half-cycle s after the operands are first evaluated:

```
t0: the rising CLK edge that first evaluates operand set k; T: one clock cycle

               t0      +0.5T   +T      +1.5T   +2T     +2.5T   +3T
               |       |       |       |       |       |       |
CLK          __/‾‾‾‾‾‾‾\_______/‾‾‾‾‾‾‾\_______/‾‾‾‾‾‾‾\_______/‾‾‾‾
CLKB         ‾‾\_______/‾‾‾‾‾‾‾\_______/‾‾‾‾‾‾‾\_______/‾‾‾‾‾‾‾\____
evaluates       pg      o1      o2      o3      sum
A, B, CIN    =X== k, held 3 cycles ============================X= k+1
S, COUT      //////////////////////////////////////////|== k ==|///
EQ           ==========|= EQ of CA, CB at t0 =|///////////////////
                                                       ^ S, COUT valid: t0 + 2.5T
/// : not the result of one operand set (a stage mixing operands of two sets, or x)
```

- **Operands**: `A`, `B`, `CIN` change only while `CLK` is low (no later than the comparator's and
  the pg cells' setup before `CLK` rises), are first evaluated at the next rising `CLK` edge
  (t0), and are **held 3 cycles**, until the rising `CLK` edge at t0 + 3T.
- **S and COUT** are valid at the falling `CLK` edge **2.5 cycles after t0** (the end of the sum
  stage's evaluation, half-cycle 4: (log2 n)/2 + 1 cycles, the paper's abstract and section II-D)
  and stay valid until the sum stage evaluates again at t0 + 3T. At 2.0 cycles (the rising edge
  that starts the sum stage) they still hold the previous evaluation: the Icarus proof checks that
  vectors 1 and 3 of the specification are wrong there.
- **EQ** (= 1 when `CA` = `CB`; `cmp_inv_eq` inverts the comparator's mismatch output): `CA`, `CB`
  settle 400 ps before `CLK` rises (`lib/ixant12.v`, `ixant12__eq4_1`) and stay stable while `CLK`
  is high; EQ is valid at the falling `CLK` edge half a cycle after, until `CLK` rises again.

**Why three cycles.** Skip links join stages on the same phase: g_0 (stage 0) feeds level 2, C_1
(level 1) feeds level 3, and every p_i (stage 0) and the carries C_2, C_3 (level 2) feed the sum
stage. A same-phase link carries its source's *current* evaluation, so it is right only while the
source still works on the same operands as the rest of the consumer's inputs. The sum stage
(half-cycle 4) reads p_i from the pg stage in the same half-cycle, so the operands must still be
there in half-cycle 4: held through the third rising `CLK` edge, i.e. 3 cycles. In general
ceil((log2 n + 2)/2) cycles: 3 at n = 8 and 16, 4 at n = 32.

**Operands that change every cycle** (measured, not assumed). The paper (section II-D) says the tree
pipelines without latches on two out-of-phase clocks. In Icarus, zero delay, 4096 random vectors
(seed 13), sampled at the end of the sum stage's first evaluation of each vector
(`python -m ixant.blocks report`, the run behind `reports/block_cla8.md`, regenerated and compared
by every `make test`):

| n | operands held | right sums |
|---|---|---|
| 8 | 1 cycle (a new operand every cycle) | 14 of 4096 |
| 8 | 2 cycles | 19 of 4096 |
| 8 | 3 cycles | 4096 of 4096 |
| 16 | 3 cycles | 4096 of 4096 (1 of 4096 at 1 or 2 cycles) |
| 32 | 4 cycles | 4096 of 4096 (1 of 4096 at 1, 2 or 3 cycles) |

So the tree as the paper counts it (577 transistors) is not a latch-free pipeline: back-to-back
operands need a latch on each same-phase skip link, which the count does not hold. This block takes
one operand set every 3 cycles.

## The Icarus proof

`tests/5_block/test_cla8_icarus.py` runs `tb_cla.v` (this folder) on the netlist and `lib/ixant12.v`
in Icarus, zero delay (`iverilog -g2005`, no `-gspecify`): the clocks are non-overlapping (CLK high
0.1-4.9 ns, CLKB high 5.1-9.9 ns of each 10 ns cycle) so that two adjacent latches are never
transparent in the same time step. It checks

- the four vectors of the specification (1010_1010 + 1010_1010 + 1 = 0101_0101 carry 1, + 0 =
  0101_0100 carry 1; 0101_0101 + 0101_0101 + 0 = 1010_1010 carry 0, + 1 = 1010_1011 carry 0), right at
  2.5 cycles, and vectors 1 and 3 wrong at 2.0 cycles;
- the p_i = 1 vectors `10011101 + 01011100 + 0` and `01111100 + 00101001 + 1`;
- all 2^17 operand/carry combinations against A + B + CIN (operands held 3 cycles);
- EQ on all 256 nibble pairs and on single-bit differences in each position.

**Planted fault** (the specification's ĝ_in/g_in swap): GH and GL swapped on one o cell, a patch per
o cell (`tests/cases/faults/cla8_swap_gh_gl_<instance>.patch`, all 17), each applied to a copy of the
netlist (`tests/5_block/test_cla8_faults.py`). The four vectors alone catch it in the 7 level-1 cells
only (they have every p_i = 0: a swap shows only where GH and GL differ with P = 0); with the two
p_i = 1 vectors all 17 are caught (`reports/cla8_faults.md`). A block simulation limited to the four
vectors would therefore see the swap in 7 of the 17 o cells (UNMET.md U17).
