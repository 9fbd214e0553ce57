# ixant12

A SKY130 (sky130A) standard-cell library on a 12-track row, built around
all-N-transistor (ANT) dynamic logic for clocked arithmetic, with our own
layout generator, hand-written CDL, and views checked by the kit's tools.

## Set-up on a fresh machine

```
make        # builds every cell and view under build/, refreshes lib/ (makes .venv itself)
make test   # runs the checks
```

`make` writes `build/gds/ixant12.gds` (all cells, one library), `build/mag/<cell>.mag`,
and refreshes the committed `lib/ixant12.lef` and `lib/ixant12.v`. The hand CDL is in `cdl/`.
`make test` runs Magic `drc(full)` and KLayout `sky130A_mr.drc` on cells in tapped,
abutted, rail-sharing rows; netgen LVS against the CDL; post-extraction ngspice runs at
tt/ss/ff; LEF-against-GDS checks; OpenROAD pin access; unit tests; and a determinism check.
Other targets (heavy ones commit a short report under `reports/`):

| target | what | time |
|---|---|---|
| `make char` | Liberty `lib/ixant12__{tt_025C_1v80,ss_100C_1v60,ff_n40C_1v95}.lib` for every cell whose Liberty is not withheld, reports/char.md | cold: 15.7 core-hours of ngspice (reports/char.md; the four comparators about two thirds of it, their setup/hold bisections the largest part; the o cells ~2, the static cells 0.06), ~2 h on 8 cores; resumable: finished decks are cached in build/char/lib/cache with their run time |
| `make char-validate` | the same engine on kit cells vs the kit's .lib: reports/char_validation.md | ~40 min |
| `python -m ixant.char --only CELL ...` | characterizes only the named cells and puts their groups into the committed Liberty files (every other cell's group kept), reports/char_added.md | the three cells of issue 16: 1.61 core-hours, 31 min at -j 3 |
| `make margins` | ANT dynamic-margin benches + Monte Carlo + the held-1 fan-out sweep (k inputs + 10 fF, the 1x and 2x drives side by side), post-extraction: reports/ant_margins.md | 41 min at -j 5 with the 1x cells' decks partly from the cache (2026-12-17) |
| `make clk-leaf` | clock-tree leaf: clkbuf_4, buf_2 and the kit's clkbuf_4 (extracted) driving k ANT CLK pins + wire at five corners, against the ANT cells' CLK slew limit of reports/ant_margins.md: reports/clkbuf_leaf.md | ~1 min on 6 cores |
| `make margins-ocell` | the same for the "o" cells, one bench per output: reports/ocell_margins.md | ~24 min on 8 cores |
| `make margins-cmp` | the same for the comparators: reports/cmp_margins.md | ~22 min on 8 cores |
| `make energy` | energy per evaluation beside the kit cells, one bench: reports/energy.md | ~10 min |
| `make datasheets` | lib/datasheets/<cell>.md from the committed Liberty, CDL and reports (pictures in build/datasheets/) | ~2 min |
| `make report` | reports/row_cells.md | minutes |
| `make block-rowcells` | the block flow (section "Block flow") on `block/rowcells`: routed, streamed out, DRC (Magic, KLayout), LVS, OpenSTA at three corners; reports/block_rowcells.md | ~10 s (also run by `make test`) |
| `make cla8` | the 8-bit tree CLA + comparator netlist `block/cla8cmp/ixant12_cla8cmp.v` from the generator, and reports/block_cla8.md (transistor count beside the tree-CLA paper's eq. (5), drives, latency and operand hold in Icarus) | ~30 s |

Needs on PATH: magic 8.3, netgen, klayout 0.30, ngspice, iverilog, openroad, sta (OpenSTA),
yosys, and make, patch, python3 (3.11, for the venv); the kit in `$PDK_ROOT/$PDK` (default
`/opt/pdk/sky130A`). `.ci/run` installs the Debian packages it uses (`.ci/install-packages`:
make, python3, python3-venv, python3-pip, patch, ca-certificates), checks that every tool is on
PATH (`.ci/check-tools`, failing with the names of those missing), runs `make test` and prints
`UNMET.md` at the end, green or red.

Running the heavy targets: every ngspice runs single-threaded (`sim.write_spiceinit` adds
`set num_threads=1` to the kit's spinit: ngspice takes its OpenMP thread count from that
variable, not from OMP_NUM_THREADS, and its second thread only spun, +70 % CPU). Two heavy
targets side by side share the cores; a background one started with `setsid` is its own
scheduler autogroup, where `nice` has no effect against the other sessions: lower it with
`echo 19 > /proc/<pid>/autogroup`. Do not run `make` while `make char` runs (it rewrites
the GDS the characterizer extracts from).

## Layout of the code

```
ixant/geom.py        Rect, Label, Pin, Instance (8 orientations), Cell; 5 nm grid in integer DBU
ixant/tech.py        sky130A layers (GDS numbers) and the rule table, named after the kit's rules
ixant/template.py    the ixant12 row, stated once (tracks, rails, nwell/implant edge, pin grid)
ixant/draw.py        drawing primitives: row frame, transistor strips, contacts, li1
ixant/pins.py        pin shapes (li1 net of the labelled bar) shared by the GDS and LEF writers
ixant/cells/         one generator module per family + spec.py (pins, function, class)
ixant/writers/       gds (gdstk as stream writer only), mag, lef, verilog
ixant/check/         thin wrappers: Magic DRC/extraction, netgen, KLayout, device-less structure
ixant/sim.py         ngspice runner with the kit's combined models and the three corners
ixant/rows.py        rows for checking in context: tapped rows, pairs, multi-row tapped blocks
ixant/build.py       `make` entry point
ixant/char/          characterizer (arcs from declared functions, ngspice benches, Liberty writer,
                     kit validation), datasheets and their helpers
ixant/blocks/        blocks of library cells: the n-bit tree CLA generator (tree_cla.py), structural
                     Verilog, transistor count, Icarus runner, reports/block_cla8.md
ixant/flow/          the block flow's runner (run.py: route, stream, drc, lvs, signoff, spec), the
                     readers of its outputs (OpenROAD logs, sign-off log, applied SDC, Verilog), the
                     LVS schematic from the powered Verilog + hand CDL, reports/block_<design>.md
block/flow/          the flow's scripts: openroad.tcl (floorplan .. route), signoff.tcl + corners.tcl
                     (OpenRCX + OpenSTA), stream_out.py (KLayout)
block/spec.toml      each block's constraints and the sign-off corners, stated once
block/rowcells/      the row-cell block: netlist, SDC, floorplan (ports, straps, density)
block/cla8cmp/       the generated CLA8 + comparator netlist, its Icarus bench, its timing convention (README)
cdl/                 hand-written CDL, one file per family
lib/                 committed views (LEF, Verilog, Liberty per corner, datasheets/)
bench/ant, bench/cmp dynamic-margin benches of the ANT and comparator cells (post-extraction)
bench/energy         energy per evaluation beside the kit cells (`--add --cells ...`: new rows into reports/energy.json)
bench/clk            the clock-tree leaf bench (CLK pins per leaf against the ANT cells' CLK slew limit)
bench/openroad       pin-access design for OpenROAD (gen_design.py, pin_access.tcl, its runner pin_access.py)
tests/               the checks, a ladder of folders (section "Tests"); tests/cases/ inputs we write
                     for tests (garbled inputs, planted faults as patches), tests/fixtures/ files taken
                     from elsewhere, each with its source
reports/             short reports of the heavy runs
UNMET.md             the one list of what the library still owes
.ci/run              CI: Debian packages, tool check, `make test`, UNMET.md printed at the end
```

Why `pins.py` exists beside the writers: a signal pin is the whole li1 net of its
labelled bar, so the GDS pin purpose (xx/16) and the LEF PORT come from one function and
are equal by construction (the test compares them anyway).

## Tests

`make test` runs pytest on `tests/`, whose folders climb a ladder, each run in turn. It took
19.6 min on 8 cores (`pytest --durations` on a clean clone of commit 60efd63, `HOME` empty,
2026-12-17; the DRC of cells in rows about 7.5 min of it, the comparators' post-layout decks
4.4 min); the same DRC and comparator tests took the same time on the commit before this
ladder (88dbed0). With the CLA8 tests added (about 1 min of them), pytest took 11.5 min in
`.ci/run` on a clean clone of commit 66551c5, `HOME` empty, 2026-12-17, on the same 8 cores. With the
block flow's tests added (the row-cell block routed and signed off, its planted faults), it
took 12.7 min (763 s) in `.ci/run` on a clean clone of commit 5316f03, `HOME` empty, 2026-12-17. With the
issue-16 cells and tests added, pytest took 9.5 min (572 s, 329 tests) in `.ci/run` on a clean
clone of commit 205d1be, `HOME` empty, 2026-12-17, on the same 8 cores.

| folder | what |
|---|---|
| `tests/0_project` | the unmet list (UNMET.md) and its rules, no skips, the tools on PATH and `.ci/run` without one |
| `tests/1_geometry` | geometry core, rule table, drawing primitives, writers |
| `tests/2_cell_drc_lvs` | each cell's Magic `drc(full)` and KLayout DRC in tapped and abutted rows, netgen LVS against the CDL |
| `tests/3_extraction_sim` | post-extraction ngspice of every cell at tt, ss and ff; the clock-tree leaf gate (clkbuf_4 at ss 100 C: 8 pins and the reported count pass, one more fails) |
| `tests/4_views_liberty` | LEF against the layout, Verilog, Liberty (three readers, completeness, re-simulated points), datasheets, the characterizer's validation goal |
| `tests/5_block` | OpenROAD pin access on ixant12 rows, OpenSTA on a two-phase ANT chain; the row-cell block through the block flow (DRC in both tools, LVS, sign-off at three corners, every row cell in the merged GDS, its report), the specification against what the flow applied, planted block faults and limits just past/inside; the CLA8 generator, its transistor count and report, its Icarus proof (four vectors, p_i vectors, exhaustive, EQ) and the GH/GL swap planted on each o cell |

**Run folders.** The run root `build/test` is removed when a pytest run starts; each test
writes under its own folder there (`run_dir`, or one named after its module), tools run one
process per folder, ngspice single-threaded with fixed seeds. Every limit on a run is a count
(steps, vectors, iterations); the wall-clock time-outs on tool processes are hang guards that
only ever fail a check.

**No skips; listed misses.** A test that skips or xfails fails (tests/conftest.py). What the
library does not meet yet is a row of `UNMET.md`; a test that shows such a miss carries
`@pytest.mark.unmet("Uxx", match=...)`, runs on every run and is reported under "listed
misses" at the end of pytest's output instead of failing CI. It fails if it fails for another
reason, and it fails when it passes, until its row leaves `UNMET.md`. Today: U02 and U03 (the
characterizer's validation goal, tests/4_views_liberty/test_char_validation.py), U37 (LVS
matches a CDL with two `.subckt` ports swapped, tests/2_cell_drc_lvs/test_lvs_ports.py) and U41
(antmaj3_2 at its verified load at ss 100 C, tests/3_extraction_sim/test_ant_postlayout.py).

**A check that cannot run fails.** The tool wrappers delete an earlier run's report before
each run and fail, naming the tool, when it is missing, times out, crashes, writes no report,
or writes one without its completion marker or with a line the reader does not know. Each
gate has garbled-input tests that must fail it:

| gate | garbled inputs (each a test that asserts the gate fails with a message) | tests |
|---|---|---|
| Magic `drc(full)` | a truncated GDS; a cell missing from the GDS; output without the completion marker; a malformed result line | tests/2_cell_drc_lvs/test_check_garbled.py |
| KLayout `sky130A_mr.drc` | a truncated GDS; a cell missing from the GDS; a log without its FEOL, BEOL or OFFGRID section (three cases); a log without its last line | tests/2_cell_drc_lvs/test_check_garbled.py |
| netgen LVS | a CDL without the subcircuit; a report cut in half; the JSON missing; a swapped net (a mismatch, not a pass) | tests/2_cell_drc_lvs/test_check_garbled.py |
| tool runner | a missing executable; a time-out | tests/2_cell_drc_lvs/test_check_garbled.py |
| ngspice run (`sim.run`) | decks on which ngspice stops or errs (an unknown subcircuit, an undefined parameter, an invalid instance line, a `meas` on a missing vector (two forms), a `meas` cut short, an unknown command, "Timestep too small"; several exit 0); a missing ngspice; a time-out; a crash (SIGSEGV); a non-zero exit | tests/3_extraction_sim/test_sim_garbled.py, decks in tests/cases/garbled/*.spice |
| post-layout measures (`sim.measured`, the static gate, `tb.judge`) | an output that never crosses its threshold (a deck, and an extracted inv_1 whose input never switches); a measure missing or NaN | tests/3_extraction_sim/test_sim_garbled.py |
| Liberty readers (OpenSTA, Yosys, liberty-parser, the project's read_cell + table shapes) | a .lib with a syntax error (a closing brace removed); a table missing a row; each on every reader | tests/4_views_liberty/test_liberty_garbled.py, patches in tests/cases/garbled/lib_*.patch |
| OpenROAD pin access | a LEF without the site | tests/5_block/test_openroad.py::test_lef_without_site_fails |
| block flow (`ixant.flow`) | an SDC naming an undefined clock, an SDC line cut short (the flow stops after routing); openroad, and klayout, removed from PATH; a DEF placing a cell the library GDS lacks (stream-out stops); a sign-off log without its annotation count, a corner's hold paths, a corner's capacitance row, or a corner's extraction line; an applied-SDC line of no known form; a specification without a key | tests/5_block/test_block_faults.py, test_block_spec.py, patches in tests/cases/garbled/sdc_*.patch |
| CLA Icarus bench (`ixant.blocks.icarus`) | output without its DONE line, with a count that does not add up, a line cut short, an ERROR line, an unknown line; a vector file with a short line; a netlist with an unknown cell (no compile) | tests/5_block/test_cla8_icarus.py |
| CI tool check | openroad, and sta, removed from a copy of PATH: `.ci/run` fails naming it (and prints UNMET.md), `tools.require` and the OpenROAD runner raise naming it | tests/0_project/test_tools.py |
| UNMET.md reader | a row missing a field; an empty field; a duplicate id; a malformed id; rows under no header; the file missing | tests/0_project/test_unmet.py |

## Block flow

`python -m ixant.flow <design>` (`make block-rowcells`) takes `block/<design>/` (netlist,
SDC, floorplan.tcl) through these steps, one folder each under `build/block/<design>/`:

1. **route** (`block/flow/openroad.tcl`): `initialize_floorplan -site ixant12`, the kit's hd
   tracks, `tapcell -distance 14` (`ixant.rows.TAP_DISTANCE_UM`, section "Tap spacing"),
   the design's fixed ports, a power grid of met1 rails on every row edge joined by met4
   straps (the straps are the VPWR/VGND pins), global and detailed placement, spacers, and
   global and detailed routing on met1-met4. Spacers: the free gaps of the rows, counted row
   by row, take decaps (decap_8, decap_4) in the even ones and fill (fill_8, fill_4) in the
   odd ones, fill_2/fill_1 for what is left; OpenROAD's `insert_decap` needs an IR-drop
   analysis the flow does not run, and `filler_placement` would take decap over fill of the
   same width. The flow stops here (FlowError) on any ERROR, any WARNING but the kit tech
   LEF's DRT-0349, detailed-route violations or pins without access.
2. **stream** (`block/flow/stream_out.py` in KLayout): the routed DEF to GDS with a layer
   map written from `ixant/tech.py`, the cells' layout merged from `build/gds/ixant12.gds`;
   a placed cell without layout, or a cell nothing instantiates, stops it.
3. **drc**: Magic `drc(full)` and KLayout `sky130A_mr.drc` (feol, beol, offgrid) on the
   merged GDS; zero in both.
4. **lvs**: Magic extraction of the merged GDS; netgen (the kit's setup) against a SPICE
   netlist made from OpenROAD's powered Verilog with the hand CDL as the cells
   (`ixant/flow/lvs_netlist.py`); "Circuits match uniquely" with no property error. The
   tap and fill cells, which have no devices, are in neither netlist.
5. **signoff** (`block/flow/signoff.tcl`): OpenRCX parasitics of the routed design with the
   kit's rules at each corner (`block/flow/corners.tcl`: tt with nom, ss with max, ff with
   min) and OpenSTA (OpenROAD's timer, reading the routed database, which knows the power
   nets) at each corner: every net annotated, no unconstrained endpoint, setup and hold
   slack >= 0, max slew and max capacitance within their limits. (OpenSTA alone on the
   written Verilog takes VPWR/VGND for unconstrained output ports.)
6. **spec**: the constraints OpenSTA applied (its `write_sdc`) and the corner/RC pairs of the
   sign-off log against `block/spec.toml`.

The routed row-cell block, its verdicts and slacks: reports/block_rowcells.md. ORFS's
`make lvs` is not used: as installed here it fails before comparing (its platform CDL and
LVS deck do not read the kit's cells), so LVS is Magic extraction and netgen as above.

## The ixant12 template

| item | value |
|---|---|
| row | 12 tracks x 0.34 um = 4.08 um; `SITE ixant12` 0.46 x 4.08 um, `SYMMETRY Y` |
| rails | VGND / VPWR met1 0.48 um centred on the row edges, li1 0.17 um under them, mcons every 0.46 um |
| nwell | from y = 2.21 um to the top, 0.19 um past the left/right edges; nsdm below / psdm above the same edge, 0.19 um past the row edge |
| diffusion | NMOS y 0.235 .. 1.87 um, PMOS 2.39 .. 3.845 um, 0.135 um from a left/right edge |
| pins | li1 bars centred on x = 0.23 + 0.46 i, y = 0.17 + 0.34 j |
| devices | `sky130_fd_pr__nfet_01v8`, `__pfet_01v8`; `__pfet_01v8_hvt` for precharge/keeper only |

The nwell edge sits above mid-row because ANT cells carry more NMOS (N1..N4 + N-block)
than PMOS (P1..P3). No logic cell has taps; `ixant12__tap_1` is the only one.

**Withheld Liberty.** A cell whose tables break a library rule is characterized only on
request and not written by `make char` (`CellSpec.liberty_withheld` states why; tests,
reports/char.md and the datasheet quote it). Now: none (the comparators' earlier output
stage crept and broke load monotonicity; ixant/cells/README_cmp.md, section 8).

**Liberty of the clocked cells.** `python -m ixant.char --clocked all` (what `make char` runs)
adds the ANT, "o" and comparator cells: latch groups (`enable : "CLK"`, `data_in` = the N-block
function), one transparent data->out arc per pin and output (the evaluating edge only; where
several side-input states sensitize a pin they are measured apart and stated once, each table
entry the worst: OpenSTA pairs every data->out arc of a latch with a setup check), the clock arc
after an evaluation, setup/hold of the evaluating data edge against CLK falling and setup of the
other edge against CLK rising (it must settle before the evaluation starts; OpenSTA reads it as
the closing edge of a CLK-low phase, which gives that deadline: tests/5_block/test_sta_chain.py checks it).
Setup/hold values come from a bisection run inside ngspice (`alter` of the data edge between
transients of one process, 4 ps resolution, the passing end taken), ~6x less simulation than the
earlier three-pass sweep. Leakage of a precharged cell with CLK high is read at DC (1 ms), where the clock edge's
feedthrough charge on node a has drained; a state that does not hold at DC (a comparator's
floating NODE_1) is averaged 40-50 ns after the edge instead; with CLK low (output floating)
always 40-50 ns after the clock fell, inside the measured hold time.

<!-- tap -->
**Tap spacing.** Magic `drc(full)` implements the kit's latch-up rules LU.2 (n-diffusion to a
contacted p-tap) and LU.3 (p-diffusion to a contacted n-tap) as a reach of R = 15.0 um from the
tap, grown in square steps through the same substrate or nwell region. (The foundry's default
is 6 um, relaxed to 15 um only under `areaid.lowTapDensity`; the kit's own flow, ORFS sky130hd,
places taps 14 um apart against the 15 um check, and we take the same target.) In a placed block
each substrate band and each nwell band is shared by two rows, because rows alternate R0/MX and
share rails. OpenROAD `tapcell -distance d` puts the first tap d (snapped down to whole sites)
from the row start, a tap every d in the first and last rows, and a checkerboard every 2d in
the inner rows, so each band sees a tap every d_s, and the worst diffusion is at the row start:
a cell there has diffusion from x = 0.135 um (`EDGE_DIFF`), and the nearest tap contact is at
x = d_s + 0.145 um (licon offset in `ixant12__tap_1`), in its own row or the row sharing the band,
at most one row height away in y, which the square growth does not add. So

    d_s + 0.145 - 0.135 <= 15.0   =>   d_s <= 14.99 um   =>   at most 32 sites (14.72 um).

We use `tapcell -distance 14` (d_s = 13.80 um, 30 sites: 1.19 um of margin for the row end and
for interior cells, which are within d_s/2 of a tap). `tests/2_cell_drc_lvs/test_drc.py` checks an 8-row block
built exactly like that with an inverter at the farthest position (inner row, site 0): zero
errors in `drc(full)`; and a control with 33 sites (15.18 um) between taps that must show LU.2
and LU.3 errors.
<!-- tap -->

## Rules we keep

- Our own layout only: no kit cell copied, renamed or traced. Kit cells appear only as references in benches.
- A DRC count is zero or the cell is not done; nothing is waived. A lone logic cell fails
  nwell.4/LU in `drc(full)` by construction, so cells are checked in tapped rows.
- GDS, waveforms, `.raw`, `.ext` and extraction output live under `build/` (git-ignored).
