# The tree CLA in ixant12 cells: transistor count, drives, latency

Written by `python -m ixant.blocks report` (`make cla8`); tests/5_block/test_cla8_netlist.py
regenerates it on every `make test` and fails on any difference. Netlists from
`python -m ixant.blocks netlist --bits n` (ixant/blocks/tree_cla.py); the tree and the
timing convention: block/cla8cmp/README.md.

## Transistor count of the CLA part (the comparator and its inverter excluded)

From the hand CDL of each instance's cell (cdl/*.cdl). The paper's way: devices in parallel
(same model, gate, bulk and source/drain pair) count as one, as the paper counts P1
(ixant/cells/README_ant.md); as drawn: every finger. Terms of eq. (4) and the text before eq. (5).

### n = 8

| term | the paper | ours, the paper's way | ours, as drawn |
|---|---|---|---|
| o cells: G halves | 170 | 170 | 191 |
| o cells: P halves | 90 | 90 | 104 |
| inverters | 66 | 64 | 64 |
| p_i and g_i | 163 | 163 | 188 |
| S_i | 88 | 88 | 96 |
| total | 577 (eq. (5): 19n·log2 n + 11n + 33 = 577) | 575 | 643 |

Differences, term by term:

- inverters, the paper's way -2: T_I = 8n + 2 counts one inverter that
  makes the second clock; this block takes CLKB as a port (the two clocks come from the clock
  tree), so it has no clock inverter. Every other term equals the paper's.
- as drawn +7: P1 of ixant12__antand2_1 drawn as two fingers (1 more per cell, 7 cells)
- as drawn +1: P1 of ixant12__antmaj3_2 drawn as two fingers (1 more per cell, 1 cell)
- as drawn +1: P2 of ixant12__antmaj3_2 drawn as two fingers (1 more per cell, 1 cell)
- as drawn +12: P1 of ixant12__anto_1 drawn as two fingers (2 more per cell, 6 cells)
- as drawn +8: P1 of ixant12__anto_2 drawn as two fingers (2 more per cell, 4 cells)
- as drawn +8: P2 of ixant12__anto_2 drawn as two fingers (2 more per cell, 4 cells)
- as drawn +7: P1 of ixant12__antog_1 drawn as two fingers (1 more per cell, 7 cells)
- as drawn +8: P1 of ixant12__antsum_1 drawn as two fingers (1 more per cell, 8 cells)
- as drawn +8: P1 of ixant12__antxor2_2 drawn as two fingers (1 more per cell, 8 cells)
- as drawn +8: P2 of ixant12__antxor2_2 drawn as two fingers (1 more per cell, 8 cells)
- as drawn minus the paper's way: +68 = the fingers above (68).

### n = 16

| term | the paper | ours, the paper's way | ours, as drawn |
|---|---|---|---|
| o cells: G halves | 490 | 490 | 559 |
| o cells: P halves | 306 | 306 | 360 |
| inverters | 130 | 128 | 128 |
| p_i and g_i | 323 | 323 | 372 |
| S_i | 176 | 176 | 192 |
| total | 1425 (eq. (5): 19n·log2 n + 11n + 33 = 1425) | 1423 | 1611 |

Differences, term by term:

- inverters, the paper's way -2: T_I = 8n + 2 counts one inverter that
  makes the second clock; this block takes CLKB as a port (the two clocks come from the clock
  tree), so it has no clock inverter. Every other term equals the paper's.
- as drawn +15: P1 of ixant12__antand2_1 drawn as two fingers (1 more per cell, 15 cells)
- as drawn +1: P1 of ixant12__antmaj3_2 drawn as two fingers (1 more per cell, 1 cell)
- as drawn +1: P2 of ixant12__antmaj3_2 drawn as two fingers (1 more per cell, 1 cell)
- as drawn +28: P1 of ixant12__anto_1 drawn as two fingers (2 more per cell, 14 cells)
- as drawn +40: P1 of ixant12__anto_2 drawn as two fingers (2 more per cell, 20 cells)
- as drawn +40: P2 of ixant12__anto_2 drawn as two fingers (2 more per cell, 20 cells)
- as drawn +15: P1 of ixant12__antog_1 drawn as two fingers (1 more per cell, 15 cells)
- as drawn +16: P1 of ixant12__antsum_1 drawn as two fingers (1 more per cell, 16 cells)
- as drawn +16: P1 of ixant12__antxor2_2 drawn as two fingers (1 more per cell, 16 cells)
- as drawn +16: P2 of ixant12__antxor2_2 drawn as two fingers (1 more per cell, 16 cells)
- as drawn minus the paper's way: +188 = the fingers above (188).

### n = 32

| term | the paper | ours, the paper's way | ours, as drawn |
|---|---|---|---|
| o cells: G halves | 1290 | 1290 | 1487 |
| o cells: P halves | 882 | 882 | 1048 |
| inverters | 258 | 256 | 256 |
| p_i and g_i | 643 | 643 | 740 |
| S_i | 352 | 352 | 384 |
| total | 3425 (eq. (5): 19n·log2 n + 11n + 33 = 3425) | 3423 | 3915 |

Differences, term by term:

- inverters, the paper's way -2: T_I = 8n + 2 counts one inverter that
  makes the second clock; this block takes CLKB as a port (the two clocks come from the clock
  tree), so it has no clock inverter. Every other term equals the paper's.
- as drawn +31: P1 of ixant12__antand2_1 drawn as two fingers (1 more per cell, 31 cells)
- as drawn +1: P1 of ixant12__antmaj3_2 drawn as two fingers (1 more per cell, 1 cell)
- as drawn +1: P2 of ixant12__antmaj3_2 drawn as two fingers (1 more per cell, 1 cell)
- as drawn +60: P1 of ixant12__anto_1 drawn as two fingers (2 more per cell, 30 cells)
- as drawn +136: P1 of ixant12__anto_2 drawn as two fingers (2 more per cell, 68 cells)
- as drawn +136: P2 of ixant12__anto_2 drawn as two fingers (2 more per cell, 68 cells)
- as drawn +31: P1 of ixant12__antog_1 drawn as two fingers (1 more per cell, 31 cells)
- as drawn +32: P1 of ixant12__antsum_1 drawn as two fingers (1 more per cell, 32 cells)
- as drawn +32: P1 of ixant12__antxor2_2 drawn as two fingers (1 more per cell, 32 cells)
- as drawn +32: P2 of ixant12__antxor2_2 drawn as two fingers (1 more per cell, 32 cells)
- as drawn minus the paper's way: +492 = the fingers above (492).

## Cells and drives at n = 8

| cell | instances |
|---|---|
| ixant12__antand2_1 | 7 |
| ixant12__antmaj3_2 | 1 |
| ixant12__anto_1 | 6 |
| ixant12__anto_2 | 4 |
| ixant12__antog_1 | 7 |
| ixant12__antsum_1 | 8 |
| ixant12__antxor2_2 | 8 |
| ixant12__eq4_1 | 1 |
| ixant12__inv_1 | 33 |
| total | 75 |

Each ANT output gets the smallest drive whose verified load covers the input pin capacitance
it drives (tt Liberty, the larger of rise and fall; wire not counted). The verified load is
held_fanout receivers (ixant12__antand2_1 pin A, 1.836 fF each), the load at which
the dynamic-margin benches verify the held 1 (ixant/cells/spec.py). Outputs whose load is past
the verified load of the largest drive the library has (12 at n = 8; UNMET.md U43):

| net | driver | cell | pin load fF | verified fF | ratio |
|---|---|---|---|---|---|
| g_1_1 | o1_1 | ixant12__antog_1 | 7.95 | 3.67 | 2.17 |
| g_2_2 | o2_2 | ixant12__antog_1 | 6.12 | 3.67 | 1.67 |
| g_2_3 | o2_3 | ixant12__antog_1 | 6.12 | 3.67 | 1.67 |
| g_3_4 | o3_4 | ixant12__antog_1 | 4.28 | 3.67 | 1.16 |
| g_3_5 | o3_5 | ixant12__antog_1 | 4.28 | 3.67 | 1.16 |
| g_3_6 | o3_6 | ixant12__antog_1 | 4.28 | 3.67 | 1.16 |
| g_0_0 | pg_gen_0 | ixant12__antmaj3_2 | 9.79 | 9.18 | 1.07 |
| p_0_2 | pg_prop_2 | ixant12__antxor2_2 | 9.81 | 9.18 | 1.07 |
| p_0_3 | pg_prop_3 | ixant12__antxor2_2 | 9.81 | 9.18 | 1.07 |
| p_0_4 | pg_prop_4 | ixant12__antxor2_2 | 9.81 | 9.18 | 1.07 |
| p_0_5 | pg_prop_5 | ixant12__antxor2_2 | 9.81 | 9.18 | 1.07 |
| p_0_6 | pg_prop_6 | ixant12__antxor2_2 | 9.81 | 9.18 | 1.07 |

At n = 16: 28, n = 32: 60 such outputs.

## Latency and operand hold (Icarus, zero delay)

block/cla8cmp/tb_cla.v on lib/ixant12.v (iverilog -g2005, no -gspecify), non-overlapping clocks
of period 10 ns; 4096 random vectors (Python random, seed 13), each held `hold` cycles; the
sum sampled as it stands at the end of the sum stage's first evaluation of each vector
(`sample` = log2 n + 2 half-cycles after the pg stage's first evaluating edge).

| n | sum stage clock | latency (cycles) | right sums, hold 1 | right sums, hold 2 | right sums, hold 3 | right sums, hold 4 |
|---|---|---|---|---|---|---|
| 8 | CLK | 2.5 | 14 of 4096 | 19 of 4096 | 4096 of 4096 | 4096 of 4096 |
| 16 | CLKB | 3 | 1 of 4096 | 1 of 4096 | 4096 of 4096 | 4096 of 4096 |
| 32 | CLK | 3.5 | 1 of 4096 | 1 of 4096 | 1 of 4096 | 4096 of 4096 |

Operands that change every cycle (hold 1) do not give a pipeline: the same-phase skip links
(block/cla8cmp/README.md) mix the new operands with the stages still working on the old ones.
