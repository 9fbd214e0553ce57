# UNMET — what ixant12 still owes

The one list of every figure not yet met and every cell, block, check and planted fault
that the project owes and has not built. `.ci/run` prints it at the end of every run,
green or red; `tests/0_project/test_unmet.py` reads it and fails on a malformed row (a
missing field, a duplicate id). A row leaves the list in the commit whose test shows the
figure met or the item built. A test that shows a row's miss today carries
`@pytest.mark.unmet("Uxx", match=...)`: it runs on every CI run and is reported as that
listed miss (tests/conftest.py); when it passes, it fails until its row is removed. No
release while the list holds a row.

Fields: id; what; the limit and its source (the specification, the kit, or a paper by
title and section; "issue N" is the project issue that states it); the value measured now
or "not built"; the run that measured it (command, corner, date or commit). "The
specification" is the project's statement of the product in its issues.

## Figures not met

| id | what | limit | measured | run |
|---|---|---|---|---|
| U01 | Characterization of the whole library (27 cells) at tt, ss and ff | under 20 min wall on 8 cores (issue 3, speed target) | 15.7 core-hours of ngspice counted cold for the 24 cells of that run; 6300 s wall on 8 cores with 334 of 1446 decks from the cache; the three cells added later (antxor2_2, antmaj3_2, clkbuf_4): 1.61 core-hours, 1846 s wall at -j 3 for the two ANT cells (reports/char_added.md) | `make char`, tt_025C_1v80 + ss_100C_1v60 + ff_n40C_1v95, 2026-12-17, commit a062663 (reports/char.md) |
| U02 | Characterizer against the kit's own tables: median abs error of cell_rise and cell_fall for the kit's inv_1, buf_1, nand2_1 | within 10 % (issue 3, validation goal) | inv_1 14.9 %, buf_1 10.7 %, nand2_1 11.7 % (cell_rise alone 25.7 / 11.7 / 17.8 %); maj3_1 5.0 % and dlxtp_1 5.4 % meet it | `make char-validate`, tt_025C_1v80, commit a062663 (reports/char_validation.md); test tests/4_views_liberty/test_char_validation.py reads it |
| U03 | Characterizer against the kit's own tables: input pin capacitance | within 10 % (issue 3, validation goal) | nand2_1 A rise -13.0 %, maj3_1 B rise -14.0 %; the other 16 pin/edge values within 10 % | same run as U02; same test |
| U04 | Clock arcs (CLK->out) of the clocked cells in the Liberty state the worst evaluating input vector | each entry the worst over the evaluating vectors (the Liberty convention of the worst case; issue 20) | CLK->GO cell_rise of anto_1 0.0987 ns (the fastest vector, GH = 1 alone) against 0.1185 ns for the slowest (GL·PH, GH = 0) at tt, 0.0531 ns clock transition, about 2.8 fF; 0.1591 against 0.1942 ns at ss; the same in anto_2 and antog_1; mutual4_1 CLK->Y cell_rise 0.489 against 0.534 ns; antmaj3_1 CLK->X rise_transition 0.0488 against 0.0512 ns | values as read in issue 20 from the committed Liberty (commit a062663) beside bench runs of the slowest vector; not re-run by this project's tests |

## The block proof (the specification's demonstration)

| id | what | limit | measured | run |
|---|---|---|---|---|
| U13 | CLA8 + one comparator placed and routed by OpenROAD on ixant12 rows with two out-of-phase clocks, every library cell used, DRC/LVS/STA clean | built and clean (specification; issue 17) | not built | issue 17, 2026-12-17 |
| U14 | A second routed block `block/cmp3` (eq4nf_1, eq4k_1, mutual4_1), so that each of the 24 cells is placed, routed and signed off | built and clean (issue 17) | not built | issue 17, 2026-12-17 |
| U15 | Sum and carry of the extracted CLA8 block in ngspice 2.5 cycles after the operands, the four vectors, at tt, ss 100 C 1.6 V and ff -40 C 1.95 V | every bit beyond 0.1/0.9 VDD (specification; the tree-CLA paper, abstract) | not built | issue 19, 2026-12-17 |
| U16 | Energy per addition at 1.8 V tt, clock included, beside a static 8-bit adder synthesised by Yosys and routed on sky130_fd_sc_hd | measured and reported side by side (specification; issues 19 and 21) | not built | issues 19 and 21, 2026-12-17 |
| U17 | Planted design fault: ĝ_in and g_in swapped on the o cell, caught by LVS of the routed block and by the block simulation | caught (specification; the tree-CLA paper, section II-D) | Icarus (zero delay, the netlist): caught on all 17 o cells with the four vectors and the two p_i = 1 vectors, on 7 (level 1) with the four alone, so a block simulation of the four vectors alone reaches 7 of 17 (reports/cla8_faults.md); block LVS and block simulation not built | tests/5_block/test_cla8_faults.py on every `make test`; issues 17, 18, 19 |
| U18 | Planted design fault: node b cut between N2/N4 and the gate of N3, caught (LVS, the block simulation) | caught (specification; the tree-CLA paper, section II-A) | not built | issues 17, 18, 19, 2026-12-17 |
| U19 | Antenna check of the routed blocks | zero violations (issue 17) | not built | issue 17, 2026-12-17 |

## Checks CI owes (the specification's CI items)

| id | what | limit | measured | run |
|---|---|---|---|---|
| U22 | Committed LEF, Verilog and Liberty equal to the regenerated ones | byte-equal, failing on any difference (specification; issue 15) | not built: `make test` runs `make`, which rewrites lib/ixant12.lef and lib/ixant12.v before they are compared; Verilog and Liberty are not compared | issue 15, 2026-12-17 |
| U23 | One arc per cell (the slowest) re-simulated by a bench other than the characterizer's deck builder, at tt and ss | within 10 % of its table (specification; issue 15) | not built: tests/4_views_liberty/test_char.py re-simulates 9 seeded points through the characterizer's own deck code | issue 15, 2026-12-17 |
| U24 | Every Liberty entry type (delay, transition, pin capacitance, leakage, internal power, setup/hold) cross-checked by an independent simulation per cell family | tight enough to catch a factor of 2, a swapped edge and min for max (issue 15) | not built: pin capacitance is only held to a 0.5-20 fF window; leakage, internal power and setup/hold are not re-simulated | issue 15, 2026-12-17 |
| U25 | KLayout XOR of diffusion, poly, li1 and met1 of each cell against every sky130_fd_sc_hd cell of its width | no equal pair; a kit cell renamed into a copy is caught (specification; issue 15) | not built | issue 15, 2026-12-17 |
| U26 | Post-layout simulation compared with the Verilog model run in Icarus, every logic cell, tt and ss | equal outputs (issue 15) | not built: the post-layout tests compare with the declared function in Python | issue 15, 2026-12-17 |
| U27 | A case just past each gate's limit on each side, and a one-item-fails case for each check over several corners, cells, pins or layers | each gate fails just outside and passes just inside (issue 20) | built for the tap spacing (33 sites fails; the passing case is 30 sites, not 32) and for the block flow: sign-off setup at ss, hold at ff, max transition at ss and max capacitance at ff each just past in that corner alone with a twin just inside, one output of fifteen unconstrained, a met1 shape one grid step under and exactly at m1.2, one derate and one corner's RC changed in the specification (tests/5_block/test_block_faults.py, test_block_spec.py); not built for the dynamic-margin limits, the Liberty recompute tolerance, the pin-capacitance window and the cell-level checks over corners and cells | issue 20, 2026-12-17; block flow: issue 14, `make test`, 2026-12-17 |
| U28 | Min and max cannot trade places unnoticed: a test on unequal inputs in both orders for each worst/least/greatest value judged, reported or written to Liberty | fails on a patched copy with min and max swapped (issue 20) | not built | issue 20, 2026-12-17 |
| U29 | LVS port-order check: CDL `.subckt` order equal to the .mag, the extracted subcircuit, the LEF and the Verilog pin orders | built (issue 18) | not built (netgen pairs pins by name; see U37) | issue 18, 2026-12-17 |
| U60 | ngspice `meas` over a window outside the run gives a value without an error: `integ` past the stop time prints `= 0 from= nan`, `max` past it `= 0 at= 0`, `avg` with from > to a value; `sim.run` and `sim.measured` accept them | a measure without a real value fails its gate (issue 12: a check that cannot run fails) | accepted as 0 (not caught) | ngspice-45 on small decks, 2026-12-17 (found while hardening ixant/sim.py; no project deck is known to hit it) |

## Planted faults owed (damaged copies)

| id | what | limit | measured | run |
|---|---|---|---|---|
| U30 | A spacing cut one grid step below its rule on li1, diffusion and poly, in one cell per family; the twin exactly at the rule | caught by Magic `drc(full)` and by KLayout, each; the twin passes (specification; issue 18) | not built | issue 18, 2026-12-17 |
| U31 | The only contact (licon or mcon) of a node removed | caught by LVS and by the post-layout simulation (specification; issue 18) | not built | issue 18, 2026-12-17 |
| U32 | Two inputs of an asymmetric cell swapped in the layout (antmaj3 CIN/A, antsum C/P_N, the o cell GH/GL) | caught by LVS and by the post-layout simulation (specification; issue 18) | not built | issue 18, 2026-12-17 |
| U33 | Node b cut between N2/N4 and the gate of N3 in each ANT and o cell; one inner node cut per comparator | caught by LVS and by the post-layout simulation (specification; issue 18) | not built | issue 18, 2026-12-17 |
| U34 | A LEF pin moved off its shape in a copy of the committed lib/ixant12.lef | caught by the LEF-against-layout check (specification; issue 18) | not built: the check reads a LEF that `make` regenerated over the committed one | issue 18, 2026-12-17 |
| U35 | A Liberty delay table halved (one per family, tt and ss) | caught by the Liberty-against-simulation check (specification; issues 15 and 18) | not built: with buf_1's tt cell_rise halved every Liberty test passed (issue 15, tried in a copy) | issue 15, 2026-12-17 |
| U36 | LVS alone: one device's W, and separately its L, just past the tolerance of the kit's netgen setup; the same change just inside it | just past fails, just inside matches (specification; issue 18) | not built: the existing control changes W 0.65 -> 0.42 um, far past it; issue 18 saw W +1.5 % mismatch and +0.8 % match in a copy | issue 18, 2026-12-17 |
| U37 | LVS alone: two ports swapped in the `.subckt` line of the CDL | LVS fails (specification; issue 18) | LVS matches: netgen pairs pins by name | tests/2_cell_drc_lvs/test_lvs_ports.py::test_lvs_fails_on_swapped_subckt_ports, listed miss on every `make test` run |

## Cells owed

| id | what | limit | measured | run |
|---|---|---|---|---|
| U40 | ixant12__antxor2_2 with every check the existing cells pass | held 1 at 5 ANT inputs + 10 fF at all five corners, and every dynamic-margin bench and the 200-sample Monte Carlo passing at that load (issue 16) | held 1: met, up to 8 inputs + 10 fF at every corner; views, DRC, LVS, Liberty, datasheet, energy built; race, charge sharing, hold, noise, fmax (1.5 GHz at ss 100 C) and the Monte Carlo (0 of 200 failing at tt and ss 100 C) pass; the clock-slew sweep fails at ss 100 C and ss -40 C: every sample passes only up to a 30 ps CLK 20-80 % slew against 143 / 176 ps required (a buf_2 leaf of two of the set's heaviest CLK pins, antmaj3_2's 6.84 fF): the evaluated 0 through N4 + N2 is late under a slow CLK edge | `make margins` (bench/ant/margins.py -j 8), five corners, 2026-12-17, on the tree committed with this row (reports/ant_margins.md) |
| U41 | ixant12__antmaj3_2 with every check the existing cells pass | as U40 (issue 16) | held 1: met, up to 8 inputs + 10 fF at every corner; views, DRC, LVS, Liberty, datasheet, energy built; fails at ss 100 C with 5 inputs + 10 fF: charge sharing (2 evaluated 0s of 449 above 0.1 VDD, also at ss -40 C), fmax 1.25 GHz against 1.5 GHz, Monte Carlo 85 of 200 samples, the clock-slew sweep at tt, ss 100 C and ss -40 C (fails from 10 ps at ss); and the post-layout functional test at ss_100C_1v60 (5 of 449 evaluated 1s below 0.9 VDD, 1.39-1.43 V); it needs a stronger output stage than N2 0.76 um (its na pad) allows | same run as U40; tests/3_extraction_sim/test_ant_postlayout.py::test_extracted_ant_cells_function[ss_100C_1v60], listed miss on every `make test` run |
| U44 | The 1x ANT cells (antand2_1, antmaj3_1, antxor2_1, antsum_1) against the ANT set's clock-slew requirement at ss_n40C_1v60 | every sample passing at the slower edge of a buf_2 leaf of two CLK pins of the set's largest C_clk + 10 fF (bench 2 of bench/ant/margins.py; issue 4) | 162 / 165 / 166 / 166 ps pass against 176 ps required: the 2x cells' CLK pins (6.84 fF against 6.03 fF) raise the set's leaf; before them the same cells passed their 166 ps. A clock leaf of clkbuf_4 keeps 9 such pins within 150 ps at ss 100 C (reports/clkbuf_leaf.md) | `make margins`, 2026-12-17, same run as U40 |
| U43 | ANT outputs of the CLA8 netlist whose pin load is past the verified held-1 load of the largest drive of their cell | pin load ≤ held_fanout receivers (the load of the dynamic-margin benches, ixant/cells/spec.py; no issue owes a 2x antog) | 12 outputs at n = 8: six G-only carries (antog_1, up to 2.17x), g_0 (antmaj3_2, 1.07x) and p_2 .. p_6 (antxor2_2, 1.07x: five receivers whose pins are larger than the benches' antand2 A) (reports/block_cla8.md) | `python -m ixant.blocks report` (make cla8), tt Liberty pin capacitances, 2026-12-17, commit 2fbab83; tests/5_block/test_cla8_netlist.py compares the report on every `make test` |

## The next release

| id | what | limit | measured | run |
|---|---|---|---|---|
| U50 | 8- and 16-input dynamic comparators | built with every view and check (specification, next release; the comparator paper, section II-B) | not built | specification, 2026-12-17 |
| U51 | ANT N-blocks in sky130_fd_pr__nfet_01v8_lvt | built with every view and check (specification, next release) | not built | specification, 2026-12-17 |
| U52 | A 32-bit tree CLA | built and proved as the CLA8: Icarus proof, routed and signed off, extracted simulation (U13, U15) (specification, next release; the tree-CLA paper, the 32-bit adder of its title) | netlist generated and its latency (3.5 cycles) and operand hold (4 cycles) measured in Icarus on 4096 random vectors (reports/block_cla8.md); no exhaustive-style proof, not routed, not simulated after extraction | `python -m ixant.blocks report` (make cla8), 2026-12-17 |
| U53 | A long-hold mode of the ANT cells for slow clocks | built with its margins (specification, next release) | not built | specification, 2026-12-17 |
