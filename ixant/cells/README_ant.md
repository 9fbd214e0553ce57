# ANT (all-N-transistor) cells

Four clocked cells, and two of them in a 2x drive (section "2x cells"), built around the ANT block of Wang et al., *A 1.25 GHz 32-bit
tree-structured carry lookahead adder using modified ANT logic* (Fig. 1, Table I,
section II-A), re-sized for SKY130 sky130A at 1.8 V.

| cell | function (N-block) | pins | transistors: ours (drawn fingers) / paper | size |
|---|---|---|---|---|
| `ixant12__antand2_1` | g = A·B (Fig. 2a) | A B CLK → X | 9 (10) / 9 | 11 sites, 5.06 x 4.08 um |
| `ixant12__antmaj3_1` | g0 = A·B + CIN·(A+B) (Fig. 2b) | A B CIN CLK → X | 12 (13) / 12 | 15 sites, 6.90 x 4.08 um |
| `ixant12__antxor2_1` | p = A·B_N + A_N·B = A ⊕ B (Fig. 3) | A A_N B B_N CLK → X | 11 (12) / 11 | 14 sites, 6.44 x 4.08 um |
| `ixant12__antsum_1` | S = C·P_N + C_N·P = C ⊕ P (Fig. 4) | C C_N P P_N CLK → S | 11 (12) / 11 | 14 sites, 6.44 x 4.08 um |
| `ixant12__antxor2_2` | as antxor2_1, 2x output stage (5 inputs + 10 fF) | A A_N B B_N CLK → X | 11 (13) / 11 | 14 sites, 6.44 x 4.08 um |
| `ixant12__antmaj3_2` | as antmaj3_1, 2x output stage (5 inputs + 10 fF) | A B CIN CLK → X | 12 (14) / 12 | 15 sites, 6.90 x 4.08 um |

The transistor count is the paper's: P1 is one device of 2.0 um drawn as two
1.0 um fingers (the CDL lists both fingers, XP1 and XP1B, as LVS sees them).

Paper counts: eq. (5) and the text give 20n + 3 transistors for all p_i and g_i
(9 per g_i, 11 per p_i, +3 for g_0 = 12) and 11n for the S_i; the complements
(A_N, B_N, C_N, P_N) come from inverters counted separately (T_I = 8n + 2), so in
this library they are `ixant12__inv_1` cells outside the ANT cells.

## Topology: reading of Fig. 1

```
          VPWR        VPWR            VPWR
           |           |               |
   CLK -o| P1     a -o| P2      a -o| P3
           |           |               |
           a ----------+---- X         b
           |           |               |
       [N-block]  CLK -| N4            |
           |           |               |
           x           b --------------+----| N3 (drain a, source VGND)
           |           |
   CLK ---| N1    a ---| N2
           |           |
          VGND        VGND
```

| device | drain | gate | source | role |
|---|---|---|---|---|
| P1 | a | CLK | VPWR | precharges a while CLK = 0 |
| N-block | a | data | x | the cell's function |
| N1 | x | CLK | VGND | evaluation footer |
| P2 | out | a | VPWR | output pull-up |
| N4 | out | CLK | b | clocked pull-down switch |
| N2 | b | a | VGND | output pull-down |
| P3 | b | a | VPWR | feedback: charges b when a falls |
| N3 | a | b | VGND | feedback: discharges a when b is high |

Argument from the four cases of section II-A:

1. *CLK = 0: "P1 is on and the gate of P2 is precharged to Vdd. Then P2 is off and
   N4 is off."* P1 connects a to VDD under CLK = 0, so it is a PMOS with gate CLK.
   P2's gate is a.  N4 is off at CLK = 0, so it is an NMOS with gate CLK, and with
   P2 and N4 off the output floats ("stays at the previous state"): N4 is the only
   pull-down path to the output, so it sits in series between the output and
   the pull-down N2.
2. *CLK = 1, N-block "pass": "the charge at node a should be grounded through the N
   block and N1"* - the N-block and a CLK-gated footer N1 in series from a to ground.
   *"N4 is on and N2 is also on at the beginning"* - N2's gate is a (on while a is
   still high).  *"If the previous state of output is high, then N3 will be turned
   [on] via N4"* - N3's gate is the node b between N4 and N2 (charged from the
   output through N4), and *"N3 provides another fast discharging path for the
   charge at node a"* - N3 runs from a to ground.  *"When a drops below the
   threshold of PMOS, P2 and P3 start to be on. The output will then be charged via
   paths P2 and P3-N4"*: P3 has gate a and drives b, which reaches the output
   through N4.
3. *CLK = 1, previous output low, "pass": "when V_a - V_dd < V_tp, P3 will be on such
   that the gate of N3 will be charged to V_dd"* - P3 drains to b = N3's gate: the
   P3/N3 feedback pair latches a low while b is high.
4. *CLK = 1, "stop": "There will be no discharging path for node a because N3 will be
   off via N4"* (b follows the low output through N4), and with a previous high
   output *"the output will be ground via N4 and N2 before the voltage at node a
   starts to drop"* - the N4 + N2 stack pulls the output down.

The closing paragraph's race ("b will be charged through N4, but discharged through
N2 initially. If a drops fast enough, N2 will be turned off very quickly") fixes
the key sizing condition: the N-block + N1 path must beat N2/N4 and N3.

Behaviour: the output is driven only while CLK = 1 (P2 pulls up when the function
is true, N4+N2 pull down when false) and floats while CLK = 0, so the cell is a
**dynamic latch transparent while CLK is high, with the N-block function as
data**.  Inputs must be stable during CLK = 1 (they come from a stage on the
opposite clock, which holds during our evaluation); a 1→0 input change during
evaluation cannot recharge a.

## Sizes (SKY130, 1.8 V)

| device | W/L (um) | Table I (0.35 um) | why |
|---|---|---|---|
| N-block (each) | 1.26 / 0.15 | 5 / 0.35 | a must fall fast: N-block + N1 strongest path |
| N1 | 1.26 / 0.15 | 10 / 0.35 | footer, same width as the stack (no diffusion step in the stack) |
| N2, N4 | 0.55 / 0.15 (maj3: 0.47 / 0.15) | 10 / 0.35 | weaker than the N-block path: race margin > 0 (see below) |
| N3 | 0.42 / 1.0 | 3 / 0.35 | long channel: P1 must win the precharge fight against N3 whose gate b is still at VDD after an evaluated 1 |
| P1 | 2 x 1.0 / 0.15 | 15 / 0.35 | precharge against N3: halves the precharge time (the cycle-time limit at 1.0 um) |
| P2 | 1.26 / **0.17** | 15 / 0.35 | output pull-up; L = 0.17 for the held 0 at ff 100 C (below) |
| P3 | 0.42 / 0.15, **hvt** | 6 / 0.35 | feedback pull-up of b; high-Vt cuts its leakage into b |

All NMOS fit the 0.235-1.87 um n band (tallest 1.26 um), all PMOS the 2.39-3.845 um
p band (tallest 1.26 um) of the 4.08 um row (template.py).

How they were found (schematic level, ngspice, kit models; `bench/ant/size_sweep.py`
for the sweep, `bench/ant/schematic.py` re-checks `cdl/ant.cdl` itself):
every corner of the issue (tt 25 C 1.8 V, ss 100 C / -40 C 1.6 V, ff -40 C / 100 C
1.95 V) at its target clock (2 GHz at tt and ff, 1.5 GHz at ss), FO2 load of
antand2 A inputs on the opposite clock plus 2 fF wire, CLK 0-100 % edge 40 ps,
inputs changing 60 ps after CLK falls, every ordered pair of input vectors.

* Starting from Table I ratios (N-block 1.0, N1 1.2, N2 = N4 0.84, N3 0.42/0.15,
  P1 1.0): the cells failed at every corner.  After an evaluated 1, b sits at VDD,
  so in the next precharge P1 fights N3 (gate at VDD); N3 won (a stuck at 0.65 V at
  tt).  N3 at L = 0.5 still failed at ss -40 C (precharge not done in 333 ps);
  L = 0.7 failed maj3/xor2 at ss -40 C; L = 1.0 passes (L = 1.5 would add margin
  but 0.5 um of cell width).
* With N2 = N4 = 0.84 the race margin (CLK-rise to a crossing the P2/N2 switching
  threshold, against CLK-rise to the output falling through VDD/2 via N4+N2) was
  -2 to -14 ps at every corner; N-block 1.26, N1 1.26, N2 = N4 0.55 make it
  +12 to +35 ps.
* P1: 1.0 um left the precharge (P1 against N3, whose gate b is still high after
  an evaluated 1) as the cycle-time limit: CLK fall to a above 0.9 VDD took
  150-175 ps of the 250 ps half period at tt in the schematic and 200-230 ps
  after extraction (maj3 then failed the late-input charge-sharing bench at tt:
  its output was still at 0.23 V at the end of an evaluation), 276-311 ps of
  333 ps at ss -40 C.  N3 at L = 1.5 helped only at ss -40 C (-50 ps) and costs a
  site; P1 = 2 x 1.0 um halves the precharge at every corner (tt 80-97 ps, ss -40 C
  125-144 ps) for a race margin still +5 to +19 ps.  A stronger P1 raises a while
  the CLK edge has not yet closed N4 (the output shares charge with b): with
  1.4 um the held 1 drooped to 0.86-0.88 VDD; with 2.0 um the held levels and the
  receivers' outputs still pass (hold limit 0.75 VDD, bench/ant/tb.py LEVELS), see
  the slew sweep in reports/ant_margins.md for the clock-edge dependence.
* **hvt measured:** P3 as pfet_01v8_hvt passes every bench at every corner (same
  race margins within 1 ps).  P1 as pfet_01v8_hvt (with P3 hvt, P1 = 1.0 um) fails
  at ss -40 C: DC fight margin drops from +0.67 to +0.49 V and the precharge does
  not complete in 333 ps (13 of 33 samples wrong).  With P1 = 2 x 1.0 um: see
  "P1 high-Vt at 2 x 1.0 um" below.  P3 is hvt, P1 is not.

Schematic results of the chosen sizes (`bench/ant/schematic.py`, cdl/ant.cdl):
see "Schematic check" below; post-layout results are in `reports/ant_margins.md`.

### Re-sizing after the first post-layout margin run (P2 length, maj3's N2/N4)

* **Held 0 at ff 100 C.**  With the clock stopped low a stored 0 rose above 0.1 VDD in
  22.9 ns (limit 50 ns): P2 is off with Vgs = 0 and, at L = 0.15 um, the kit's
  pfet_01v8 leaks heavily at the hot fast corner (short-channel DIBL).  Measured
  (`.op`, W = 1.26 um, |Vds| = 1.75 V at ff 100 C / on-current at |Vgs| = |Vds| = 0.9 V):

  | L um | off ff 100 C | on tt | on ff 100 C | on ss 100 C |
  |---|---|---|---|---|
  | 0.15 | 70.5 nA | 181 uA | 249 uA | 120 uA |
  | 0.17 | 6.0 nA | 161 uA | 239 uA | 104 uA |
  | 0.18 | 2.9 nA | 151 uA | 228 uA | 98 uA |
  | 0.20 | 0.21 nA | 133 uA | 199 uA | 87 uA |
  | pfet_01v8_hvt 0.15 | 0.08 nA | 139 uA | 173 uA | 88 uA |

  P2 at L = 0.17 (12x less leakage, -11 % drive at tt) holds the 0 for ~300 ns after
  extraction.  P2 is the output driver, not a precharge or keeper device, so the
  template's device rule leaves it standard-Vt; a longer channel is the lever.
* **maj3 race.**  The weaker P2 lowers VM (a must fall further before P2 wins), and
  maj3's slowest ONE (CIN.A through the shared m2 node) then lost its race margin at
  ff -40 C (-0.1 ps).  maj3's N2/N4 at 0.47 um (from 0.55) make it +6.6 ps there and
  +10 ps at tt, for a clk->out fall 8 ps slower.  The bench now takes VM per cell.

## Layout (ixant/cells/ant.py)

One generator draws every cell (`_ant`), from the stack of N-block gates:

```
n row:  [VGND] N1(CLK) [nx] <stack gates at 0.48 um pitch> ... [na] N3(nb, L 1.0) [VGND] N2(na) [nb] N4(CLK) [out]
p side: [VPWR] P1 [na] P1 [VPWR] over the na contact; [nb] P3(hvt) [VPWR] P2 [out] over N2..N4
```

* Routing is li1 plus poly only (no internal met1, so every li1 pin stays open
  to met1 access):
  - CLK: N1's gate poly rises to a poly branch at y = 2.66 um (above the input
    pads) that runs to a poly->li1 contact beside the na column; both P1 fingers
    drop onto the branch; li1 carries CLK on to N4's gate.
  - na: the na diffusion contact of the stack (or of the output block) goes
    straight up in li1 into P1's shared drain; a horizontal li1 at y = 1.27 um
    feeds N2's gate pad; N2's gate poly continues to P2, and a poly bar under
    P2's diffusion ties P3's gate to it.
  - nb: li1 from the N2/N4 node to a pad on N3's long gate; N3's gate poly rises
    through the channel to a pad beside P3's drain.
  - out: li1 over N4 joins N4's and P2's drains; the pin bar sits on the pin
    column 0.05 um right of the contact column, widened to cover it.
* Stack nodes that must be joined (nx in xor2/sum/maj3, m2 in maj3, na to the
  output block) use licons at three fixed link heights (0.36, 0.70, 1.04 um), each
  covered by a horizontal li1 running over the gates and the other regions (whose
  licons sit at their own heights).  Input pads alternate between two rows
  (1.77 / 2.21 um) so pads at 0.48 um pitch keep poly.2; each input pin is a
  0.35 um bar on its pad, on a pin column within 0.05 um.  maj3's second A gate
  joins the first on the high pad row, its second B gate joins the first over
  the stack (y = 3.5 um, empty nwell area).
* Output block on its own diffusion when the stack does not end in na
  (xor2/sum/maj3); antand2's stack drains straight into it.  N3 is placed so the
  output contact lands 0.05 um left of a pin column.
* P3 is high-Vt: hvtp 0.38 um wide around its gate, 0.19 um inside the row top
  (hvtp.2 across mirrored rows), P2's gate 0.36 um away (Magic's pfethvt-pfet
  spacing).  Implants, wells, rails: the row frame (draw.frame).

Checks (the project's tests pick the cells up from SPECS): Magic drc(full) and
KLayout between taps in N and FN, every ordered abutted pair with every row cell,
netgen LVS against cdl/ant.cdl from both GDS and .mag, LEF vs GDS, pin grid,
OpenROAD pin access: all zero / match.  `bench/ant/devcheck.py <cell> --png` runs
the same checks on one cell while drawing.

## Views

* GDS/.mag/LEF from the generator (`make`), CDL by hand (cdl/ant.cdl).
* Verilog (ixant/writers/verilog.py `clocked_module`): a latch transparent while
  CLK = 1 whose data is the N-block function; specify `(posedge CLK => (X +: X_d))`,
  data -> out paths and `$setup`/`$hold` of each data input against `negedge CLK`
  (values 0 until the Liberty numbers are fed back).  tests/4_views_liberty/test_ant_verilog.py
  simulates the model in iverilog.
* Liberty: from the characterizer (ixant/char, another engineer).  Note for it:
  with CLK held high only the rising data -> out arc exists (a cannot be
  recharged during an evaluation); a falling data -> out arc is not physical.
* Post-extraction functional test: tests/3_extraction_sim/test_ant_postlayout.py (every ordered
  vector pair at the target clock, tt/ss/ff).  Margins: `make margins` ->
  reports/ant_margins.md.

## Schematic check (cdl/ant.cdl, `bench/ant/schematic.py`)

T = clock period; ta = CLK rise to a crossing VM (the P2/N2 stage threshold);
tpd = CLK rise to the output falling through VDD/2 by N4+N2 (previous output 1,
function 0); race margin = tpd - ta; fight = DC node a with P1 against a fully-on
N3, minus the a level at which N2 beats P3 and clears b; tpre = CLK fall to a
above 0.9 VDD in the precharge after an evaluated 1 (must be < T/2); dip = lowest
output during an evaluation that keeps a 1; functional = every ordered pair of
input vectors, evaluated and held values and the receivers' outputs.

| cell | corner | T ps | ta ps | tpd ps | race margin ps | fight V | tpre ps | clk->out rise/fall ps | dip V | functional |
|---|---|---|---|---|---|---|---|---|---|---|
| antand2_1 | tt_025C_1v80 | 500 | 32 | 45 | +13 | +0.931 | 82 | 75 / 45 | 1.101 | OK (65) |
| antand2_1 | ss_100C_1v60 | 666 | 48 | 67 | +19 | +0.843 | 100 | 110 / 67 | 0.985 | OK (65) |
| antand2_1 | ss_n40C_1v60 | 666 | 40 | 53 | +13 | +0.834 | 125 | 106 / 53 | 0.960 | OK (65) |
| antand2_1 | ff_n40C_1v95 | 500 | 24 | 32 | +8 | +0.992 | 75 | 57 / 32 | 1.172 | OK (65) |
| antand2_1 | ff_100C_1v95 | 500 | 28 | 40 | +11 | +1.040 | 65 | 62 / 40 | 1.192 | OK (65) |
| antmaj3_1 | tt_025C_1v80 | 500 | 39 | 47 | +8 | +0.931 | 97 | 83 / 47 | 1.026 | OK (257) |
| antmaj3_1 | ss_100C_1v60 | 666 | 58 | 70 | +12 | +0.843 | 114 | 123 / 70 | 0.909 | OK (257) |
| antmaj3_1 | ss_n40C_1v60 | 666 | 47 | 56 | +8 | +0.834 | 144 | 116 / 56 | 0.915 | OK (257) |
| antmaj3_1 | ff_n40C_1v95 | 500 | 29 | 34 | +5 | +0.992 | 89 | 63 / 34 | 1.093 | OK (257) |
| antmaj3_1 | ff_100C_1v95 | 500 | 35 | 42 | +7 | +1.040 | 80 | 70 / 42 | 1.105 | OK (257) |
| antxor2_1 | tt_025C_1v80 | 500 | 35 | 46 | +11 | +0.931 | 87 | 78 / 46 | 1.077 | OK (65) |
| antxor2_1 | ss_100C_1v60 | 666 | 52 | 69 | +16 | +0.843 | 106 | 116 / 69 | 0.961 | OK (65) |
| antxor2_1 | ss_n40C_1v60 | 666 | 43 | 54 | +11 | +0.834 | 132 | 111 / 54 | 0.948 | OK (65) |
| antxor2_1 | ff_n40C_1v95 | 500 | 25 | 33 | +7 | +0.992 | 79 | 59 / 33 | 1.145 | OK (65) |
| antxor2_1 | ff_100C_1v95 | 500 | 31 | 40 | +10 | +1.040 | 70 | 65 / 40 | 1.168 | OK (65) |
| antsum_1 | tt_025C_1v80 | 500 | 35 | 46 | +11 | +0.931 | 87 | 78 / 46 | 1.077 | OK (65) |
| antsum_1 | ss_100C_1v60 | 666 | 52 | 69 | +16 | +0.843 | 106 | 116 / 69 | 0.961 | OK (65) |
| antsum_1 | ss_n40C_1v60 | 666 | 43 | 54 | +11 | +0.834 | 132 | 111 / 54 | 0.948 | OK (65) |
| antsum_1 | ff_n40C_1v95 | 500 | 25 | 33 | +7 | +0.992 | 79 | 59 / 33 | 1.145 | OK (65) |
| antsum_1 | ff_100C_1v95 | 500 | 31 | 40 | +10 | +1.040 | 70 | 65 / 40 | 1.168 | OK (65) |

## 2x cells: antxor2_2 and antmaj3_2 (issue 16)

In the tree CLA every p_i (antxor2) drives three o-cell inputs, a sum cell and an inverter,
and g_0 (antmaj3) five inputs; a 1x cell keeps its held 1 only up to its verified FO2 + 2 fF
(at FO4 the receivers' gate coupling pulls it to 0.69 VDD, "o" cells below).  The 2x cells
are the same ANT blocks with the output stage of anto_2, re-sized for **5 ANT inputs
(ixant12__antand2_1 A) plus 10 fF of wire** on the output (`held_fanout = 5`,
`held_wire = 10e-15` in ant.py, which the margin benches load every output with):

* P2 as two 1.26/0.17 fingers (XP2 + XP2B): the rise drive and the output's own capacitance
  against the receivers' coupling (the held 1);
* N2 0.76/0.15 and N4 1.26/0.15 (1x: 0.55, maj3 0.47).  Schematic, `cdl/ant.cdl` with N2/N4
  changed, the five corners at their target clocks, every ordered pair of vectors
  (bench/ant/schematic.py's run on copies of the CDL, 2026-12-17):

  | N2 / N4 | antxor2_2 | antmaj3_2 | race margin (xor2 / maj3), ps | fall to VDD/2 at ss 100 C, ps |
  |---|---|---|---|---|
  | 0.70 / 0.70 (xor2), 0.60 / 0.60 (maj3) | 1 failing sample at ss 100 C (evaluated 0 at 0.23 V > 0.1 VDD) | 38 failing samples at tt, ss 100 C and ff 100 C | +42..+89 / +54..+118 | 151 / 184 |
  | 0.76 / 0.76 | pass at every corner | pass at every corner | +36..+75 / +34..+71 | 137 / 139 |
  | 1.00 / 1.00 | pass | pass | +19..+37 / +17..+33 | 103 / 104 |
  | **0.76 / 1.26** | pass | pass | +20..+41 / +18..+37 | 105 / 106 |

  The pull-down N4 + N2 must bring the output (three times the 1x load) below 0.1 VDD inside
  the half period at ss 100 C; the race margin (node a against N4 + N2) stays large because the
  heavier output falls slower.  Extracted, N2 = N4 = 0.76 was not enough (at ss 100 C 1 / 5
  evaluated 0s above 0.1 VDD at 5 inputs + 10 fF, the Monte Carlo 55 / 70 of 200 samples
  failing: `make margins` at commit 2fbab83), so N4 is the widest the drawing takes (1.26 um,
  under the 2x stage's CLK pad) while N2 stays at 0.76 um, the widest under its na pad
  (licon.14): together about the pull-down of N2 = N4 = 1.0 um.
* Layout: ant.py's generator with the 2x output stage of anto_2 (`x2`), same widths as the 1x
  cells (14 and 15 sites).  N4 wider than N2: the nb diffusion between them steps up to N4's
  width `NB_STEP` (licon.14) right of N2, clear of N2's na pad, and keeps poly.7 beyond N4
  (`NB_STEP_EXTRA` wider; the output block's placement takes it); nb's contacts sit in the tall
  part, the output's licons below the pads' npc (licon.4).  Every other cell's shapes are
  unchanged (compared polygon by polygon).  `bench/ant/devcheck.py antxor2_2` / `antmaj3_2`:
  Magic drc(full) and KLayout clean between taps and abutted, LVS match.
* Post-layout (`make margins`, 2026-12-17, reports/ant_margins.md), at 5 inputs + 10 fF: the held 1
  lasts up to 8 inputs + 10 fF at every corner (the 1x cells: 3 to 6, side by side in its
  "Held-1 fan-out" section).  antxor2_2 passes race, charge sharing, hold, noise, fmax and the
  Monte Carlo (0 of 200 failing at tt and ss 100 C), and fails the clock-slew sweep at ss: every
  sample passes only up to a 30 ps CLK slew against the 143 ps of a buf_2 leaf of two of the
  heaviest CLK pins.  antmaj3_2 also fails at ss 100 C (charge sharing 2 of 449 samples, fmax 1.25 GHz, Monte
  Carlo 85 of 200) and the slew sweep from 10 ps.  Both are UNMET.md U40 / U41: the evaluated 0
  (N4 + N2 against the 5 inputs + 10 fF) needs a stronger N2, which the drawing's na pad holds
  at 0.76 um (two N2/N4 fingers, as P2, are the next step).  Their larger C_clk (6.6 / 6.8 fF
  against 6.0 fF) also raises the set's clock-slew requirement (bench 2: a buf_2 leaf of two of
  the heaviest CLK pins), to 176 ps at ss -40 C, which the 1x cells (passing to 162-166 ps) now
  fail there (UNMET.md U44); a clkbuf_4 leaf is the way out in a block.

## "o" cells: the Brent-Kung operator in ANT form (issue 5)

Eq. (1) of the paper, `(g_out, p_out) = (ĝ_in + g_in·p̂_in, p_in·p̂_in)`, implemented as in
Fig. 5: two ANT blocks (the block above, unchanged) that share CLK, one per output.
Pins: `GH`/`PH` = (ĝ_in, p̂_in), the more significant group (the left operand of "o");
`GL`/`PL` = (g_in, p_in), the less significant one; outputs `GO`, `PO`.

| cell | function (N-blocks) | transistors: ours (drawn) / paper | size |
|---|---|---|---|
| `ixant12__anto_1` | GO = GH + GL·PH (N-block GH ‖ GL–PH), PO = PH·PL (PL–PH) | 19 (21) / 19 | 24 sites, 11.04 x 4.08 um |
| `ixant12__anto_2` | the same, output stages re-sized for 2x drive | 19 (23) / 19 | 24 sites, 11.04 x 4.08 um |
| `ixant12__antog_1` | GO = GH + GL·PH only | 10 (11) / 10 | 13 sites, 5.98 x 4.08 um |

Counts as the paper counts them (Fig. 1 block = 7 devices + the N-block): G block 7 + 3 = 10,
P block 7 + 2 = 9, "o" cell 19 (the text after eq. (3)).  "Drawn" counts fingers as LVS sees
them: P1 is two 1.0 um fingers in every block, and anto_2's P2 two 1.26 um fingers (XP1B_*,
XP2B_* in cdl/ocell.cdl).  The paper removes the P half where P_i is not used (the "o" cells
that end in a C_i), which gives eq. (4): 10 (n log2 n − n + 1) + 9 (n log2 n − 2n + 2), i.e.
n log2 n − 2n + 2 full cells and n − 1 G-only cells; with `anto_*` for the first and
`antog_1` for the second a tree built from these cells has exactly that count, and with the
20n + 3 (p_i, g_i), 11n (S_i) and 8n + 2 inverters (+3) the total of eq. (5), 19n log2 n + 11n + 33.

### Sizes and why

* **1x (anto_1, antog_1):** every device as the single ANT cells (table above): the G block's
  slowest ONE is GL·PH (two stack devices in series, as antand2), the P block is antand2's
  N-block with other pins.  Extracted race margins (recheck, FO2): G +2.6 ps (ff −40 C) to
  +9.4 ps (ss 100 C), P +4.5 to +13.5 ps; all hold times > 50 ns; functional at every corner.
* **Why a 2x cell at all:** the 1x cell driving FO4 (schematic, bench/ant/ocell_sizing.py
  '{"fanout": 4}') fails the held 1: the four receivers' gate coupling, when they evaluate
  while our output floats, pulls it to 1.247 V = 0.69 VDD at tt (limit 0.75 VDD), 0.70 VDD at
  ss 100 C and ff −40 C.  With two P2 fingers (more output capacitance of its own) the held 1
  passes.
* **2x re-sizing (anto_2, FO4):** P2 doubled (2 x 1.26/0.17: the rise drive) and N2/N4 widened.
  N-block and N1 stay at 1.26 um: that is the tallest stack device under the input pad rows
  (licon.14 from the pads), so the race (node a against N4+N2) limits N2/N4.
  Schematic, G block, FO4 + 2 fF (`bench/ant/ocell_sizing.py`), tt / ss 100 C / ff −40 C:

  | P2 | N2 = N4 | race margin ps | clk->out rise / fall at tt ps | held 1 | verdict |
  |---|---|---|---|---|---|
  | 1.26 | 0.55 (1x cell at FO4) | +21.5 / +33.1 / +13.9 | 95 / 57 | 0.69 VDD | fails hold |
  | 2 x 1.26 | 1.10 (plain 2x) | −8.0 / −14.5 / −3.8 | 92 / 36 | ok | fails race (dip to 0.42 VDD) |
  | 2 x 1.26 | 0.84 | +5.2 / +5.0 / +5.4 | 88 / 47 | ok | too thin for extraction |
  | 2 x 1.26 | 0.76 | +11.0 / +13.8 / +9.5 | 87 / 52 | ok | extracted: −0.1 ps at ss −40 C |
  | 2 x 1.26 | **0.70** | +16.3 / +22.0 / +13.2 | 86 / 57 | ok | extracted: +7.8 to +18.1 ps |

  So N2/N4 = 0.70 um.  Extracted at FO4 the 2x cell rises as fast as the 1x cell at FO2
  (tt 114.7 vs 117.1 ps clk->out on GO) and falls 1.2x slower (65.3 vs 54.5 ps); the held 0
  at ff 100 C lasts 237 ns (two P2 fingers leak, 1x: 301 ns), still above the 50 ns limit.

### Layout (ixant/cells/ocell.py, on ant.py's generator)

`ant._ant` was split into the frame and `ant.ant_block` (everything else, drawn into a given
cell) without changing the four single cells (their shapes hash identically before and after;
devcheck clean).  `ant_block` takes a net-label suffix (`na_g`, `nb_g`, ...), `clk_pin`
(whether this block's CLK li1 is the pin) and `x2` (the 2x output stage).  ocell.py draws:

```
[out_P ... P1 | PL PH N1_P] [N1_G PH GL GH | P1 ... out_G]      (P block mirrored, G block)
```

* G stack `[nx] PH [m1] GL [na] GH [nx']` (links nx-nx', na to the output block, as xor2);
  P stack `[nx] PH [m1] PL` draining into na (as antand2); 13 + 11 sites, the least in which
  the generator fits them.
* The mirrored P block puts both footers and both PH gates in the middle: the two CLK poly
  branches are bridged between the N1 columns and the CLK pin is a poly contact on the
  bridge (pin column right of the junction, track j = 8); the PH pads (low pad row) are
  joined in li1 across the N1 columns, the PH pin on the G block's pad.  Each block's CLK
  contact and N4 then hang 3.2 um (G) / 2.7 um (P) of poly from the pin, about what antand2
  has between its pin and N1 (2.0 um).  The extraction is C only: at ~48 ohm/sq this is
  ~1 kohm to ~4 fF (P1 + N4 gates), a few ps, and it delays N4 (not N1), which helps the race.
* 2x stage (`x2`): `[nb] P3 [VPWR] P2 [out] P2B [VPWR]` with P2B over N4; P2B's gate hangs on
  the P3-P2 poly bar under the p diffusion, so N4's CLK pad moves down to y = 1.80 um (clear
  of the bar and of N2's na pad), the output li1 joins P2's drain at y = 2.66 um and P2B's
  VPWR licons keep to the upper part of its diffusion above it.  N2/N4 at 0.70 um keep the
  na pad on N2's gate where it is (licon.14 holds up to 0.76 um).  Same width as anto_1.

### Checks and views

* cdl/ocell.cdl (hand CDL, topology comments); LEF/GDS/.mag from the generator; Verilog: two
  latches transparent while CLK = 1, data = GO's / PO's function, specify data -> out paths
  only from the inputs of each output's function (writers/verilog.py `data_inputs`).
* tests/: DRC (Magic drc(full) + KLayout, tapped rows, every abutted pair), LVS (gds and
  .mag), views, OpenROAD pin access pick the cells up from SPECS; test_ant_verilog checks
  both outputs; test_ant_postlayout runs one deck per "o" cell with every input driven and
  both outputs judged (FO4 for anto_2).  `bench/ant/devcheck.py anto_1` while drawing.
* Margin benches: bench/ant/benches.py benches one block per key (`anto_1/GO`, `anto_1/PO`,
  ...): node names with the block's suffix, every output loaded the same way, the inputs of
  that output's function driven (the other block's inputs tied low), FO4 for anto_2.  The
  worst ONE vector is now the one with the highest switch-level path resistance (for GO the
  series GL·PH, not GH; the single cells' choices are unchanged).  `make margins-ocell`
  (`bench/ant/margins.py --set ocell`) -> reports/ocell_margins.md.

### Liberty: what the characterizer needs for these cells (tried at tt)

Tried on the engine as of main c9c913a (per-output latch groups, `eval_edge`, `setup_rising`,
arcs over each output's support pins), with the "o" cells declared `eval_edge="rise"` like
the ANT cells (the cells only: `ixant.char`'s own functions on `ixant12__antog_1` and
`ixant12__anto_1` at tt_025C_1v80, -j 2; scripts kept out of the repo):

* Arcs (from `arcs.arcs`): anto_1 gets `rising_edge` CLK->GO and CLK->PO, the transparent
  arcs GH/GL/PH->GO (GH split by GL/PH side states) and PH/PL->PO, and per data pin
  `setup_falling`, `hold_falling`, `setup_rising`: PL is now constrained (through PO) and GO's
  arcs no longer split on PL.
* Probe and table stages (timing decks, both outputs): complete for both cells.
* Static stage (pin caps, leakage): stops every ANT cell, not only these:

      RuntimeError: static_tt_025C_1v80: negative leakage -8.457134e-10 A for
      ixant12__antog_1 {'GH': False, 'GL': False, 'PH': False, 'CLK': True, 'GO': False}

  and the same for `ixant12__antand2_1` (-9.7e-10 A, A = B = 0, CLK = 1, X = 0).  The latch
  leakage bench writes a state, holds it and reads the supply current at SEQ_STOP = 1 ms.  A
  precharged cell has no static state with CLK held: with CLK = 1 node a is held by nothing
  once the N-block is off, and with CLK = 0 the output floats.  Over 1 ms these nodes drift
  (the hold bench: a stored 0 leaves 0.1 VDD after 237-301 ns at ff 100 C), so the current
  read there is not a DC leakage.  For these cells the states need a time within the bench's
  hold limit (e.g. 50 ns after the state is written), or the leakage of the evaluating states
  only.
* Constraint stage: started (one point per data pin and controlled output), stopped after
  4 of its 27 decks: at 370-590 s per deck on the shared machine at -j 2 it would have held
  up the margin run for about 2 h.  So it and the Liberty writer (one latch group per output)
  are not checked on these cells.
