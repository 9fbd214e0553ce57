# GH/GL swap on each o cell of the CLA8: which vectors catch it

Written by tests/5_block/test_cla8_faults.py on every `make test`, which fails when this file
differs from what it found: the patch tests/cases/faults/cla8_swap_gh_gl_<instance>.patch (GH and GL,
the tree-CLA paper's g^_in and g_in of eq. (1), swapped on one o cell) applied to a copy of
block/cla8cmp/ixant12_cla8cmp.v; Icarus on lib/ixant12.v, zero delay, operands held 3 cycles, sums
sampled 2.5 cycles after the pg stage first evaluates them (block/cla8cmp/README.md).

| instance | level | bit | cell | the four vectors | the four + the two p_i = 1 vectors |
|---|---|---|---|---|---|
| o1_1 | 1 | 1 | ixant12__antog_1 | caught | caught |
| o1_2 | 1 | 2 | ixant12__anto_1 | caught | caught |
| o1_3 | 1 | 3 | ixant12__anto_1 | caught | caught |
| o1_4 | 1 | 4 | ixant12__anto_2 | caught | caught |
| o1_5 | 1 | 5 | ixant12__anto_2 | caught | caught |
| o1_6 | 1 | 6 | ixant12__anto_2 | caught | caught |
| o1_7 | 1 | 7 | ixant12__anto_2 | caught | caught |
| o2_2 | 2 | 2 | ixant12__antog_1 | not caught | caught |
| o2_3 | 2 | 3 | ixant12__antog_1 | not caught | caught |
| o2_4 | 2 | 4 | ixant12__anto_1 | not caught | caught |
| o2_5 | 2 | 5 | ixant12__anto_1 | not caught | caught |
| o2_6 | 2 | 6 | ixant12__anto_1 | not caught | caught |
| o2_7 | 2 | 7 | ixant12__anto_1 | not caught | caught |
| o3_4 | 3 | 4 | ixant12__antog_1 | not caught | caught |
| o3_5 | 3 | 5 | ixant12__antog_1 | not caught | caught |
| o3_6 | 3 | 6 | ixant12__antog_1 | not caught | caught |
| o3_7 | 3 | 7 | ixant12__antog_1 | not caught | caught |

The four vectors catch 7 of 17; with the two p_i = 1 vectors, 17 of 17.
The four have every p_i = 0, so a swapped cell shows only where its GH and GL carry different values
with P = 0: at level 1 (g_i against g_{i-1}, alternating in 1010_1010 and 0101_0101); from level 2 on,
GH and GL are generates two or four bits apart, equal in these patterns.
