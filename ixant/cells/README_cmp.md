# Dynamic comparators: `ixant12__eq4_1`, `eq4nf_1`, `eq4k_1`, `mutual4_1`

Source: C.-C. Wang et al., "High Fan-In Dynamic CMOS Comparators With Low
Transistor Count" (`../shared/seeds/`), Fig. 1(d) (equality) and Fig. 1(f)
(mutual). Generator `ixant/cells/cmp.py`, hand CDL `cdl/cmp.cdl`, benches
`bench/cmp/`. All numbers below were measured with the kit's combined models
(ngspice) by the scripts named beside them; rerun them to reproduce.

## 1. Reading of the paper

**Fig. 1(d), equality.** "When the clock (CLK) is low, NODE_1 is precharged"
→ P0 (PMOS, gate CLK) from VDD to NODE_1. Per bit two series pairs between
NODE_1 and the ground switch: "If A<0> is high and B<0> is low, then N1 and
P2 are on ... a current path is formed between NODE_1 and ground through P2
and N1" → one pair is (PMOS gate B, NMOS gate A), the other, by symmetry,
(PMOS gate A, NMOS gate B); for A = B = 1 both NMOS conduct and both PMOS
are off, for A = B = 0 the reverse, so an equal bit never has a path and an
unequal bit always has exactly one. "The ground switch N0 will increase the
pull-down time" and "may be omitted if the inputs of every pair are
guaranteed at the same states during the precharge period" → N0 (gate CLK)
between the pairs' common node F and ground, and a foot-less variant.

**Order inside a pair.** The text names the path "through P2 and N1" from
NODE_1, i.e. PMOS on the NODE_1 side, and that is also the better order:
during precharge an on PMOS charges the pair's middle node to the full VDD
(an NMOS there would leave it at VDD − Vtn and share charge with NODE_1 at
the start of evaluation), and an on NMOS holds its side at F. The final
low level does not depend on the order (below).

**Fig. 1(f), mutual.** "If D<0..3> are all high, then N0..N3 are on and
P0..P3 are all off ... If any input is different from the others, there will
be some NMOS and some PMOS turn on" → four PMOS (gates D<i>) in parallel in
series with four NMOS (gates D<i>) in parallel: a path needs one D = 0 (its
PMOS) and one D = 1 (its NMOS). Same order: PMOS bank on NODE_1, NMOS bank on
F. (With the NMOS bank on top, the worst single-PMOS case took 809 ps instead
of 220 ps at tt because the NMOS then passes from NODE_1 to a node stuck at
the PMOS knee with little gate overdrive.) Precharge and foot as in (d).

## 2. The weak low, measured (`bench/cmp/core_fall.py`)

The paper's core alone (P0, the pairs W = 0.84 / 0.65 µm, N0 1.0 µm), NODE_1
loaded with 3 fF, one unequal bit (A3 = 1, B3 = 0; B3/A3 swapped gives the
same numbers), CLK high for 20 ns:

| corner | V(NODE_1) 0.5 ns | 2 ns | 20 ns | to VDD/2 |
|---|---|---|---|---|
| tt 25 C 1.8 V | 0.91 V | 0.77 V | 0.63 V | 537 ps |
| ss 100 C 1.6 V | 0.88 V | 0.70 V | 0.54 V | 820 ps |
| ff −40 C 1.95 V | 0.92 V | 0.81 V | 0.70 V | 353 ps |
| ss −40 C 1.6 V | 1.05 V | 0.94 V | 0.82 V | never |
| ff 100 C 1.95 V | 0.74 V | 0.57 V | 0.44 V | 213 ps |

NODE_1 falls fast to the PMOS knee, ~0.9 V, and then only sub-threshold: the
pair's PMOS has its source on NODE_1 and its body on VPWR, so its |Vtp| grows
with the body effect as NODE_1 falls. Widening the pair does not move the knee
(0.42 → 1.0 µm: 0.5 ns level 0.98 → 0.91 V at tt). At ss −40 C, |Vtp| ≈ 0.8 V
(pfet_01v8 W = 1, `Id(Vsg = 0.8 V) = 0.7 µA`), so VDD = 1.6 V is below
|Vtp,body(NODE_1)| + |Vtp| ≈ 0.9 + 0.8 V: no circuit referenced to VDD can see
the low there, and no CMOS gate has its threshold above the knee.

## 3. How the cell presents its output

A CMOS gate on NODE_1 would need a threshold above ~1.0 V to see the low
fast, and a ratioed detector fails where it matters: the ANT block's own
output stage (P3 against N2, both gated by NODE_1) reaches Y 90 % in 874 ps at
tt, 1140 ps at ss 100 C and not at all at ss −40 C up to 1.8 V
(`bench/cmp/timeline.py eq4 '{}' ant`), because N2 is still on at the knee.
So the detector is **dynamic and VDD-referenced**:

- `CLKB` = inverted CLK (NI/PI).
- `b` is reset low while CLK = 0 (NR, gate CLKB) and floats low in evaluation.
- P3 (gate NODE_1, source VPWR) charges `b` as soon as NODE_1 is one |Vtp|
  below VDD: nothing opposes it, so even a weak P3 current flips it.
- N3 (gate `b`) then pulls NODE_1 to ground: regeneration, a full-swing low,
  and no static current (N3 returns to F, which is off while CLK = 0, so P0
  never fights it in the footed cells).
- Y is a clocked inverter of NODE_1 (P2 + PC over N4 + N2, PC gated by CLKB,
  N4 by CLK): driven while CLK = 1, **held while CLK = 0**. Y = 1 when the
  inputs differ.

The cell therefore behaves like the ANT cells: a latch transparent while CLK is
high whose data is "inputs differ", which is how `CellSpec` models it
(`clock="CLK"`, `function` = the data function). Y glitches low at the start of
an evaluation that follows an unequal one (N4 turns on before NODE_1 has
fallen); a stage on the opposite clock is precharging then and does not sample it.

Timeline of the worst case (far bit unequal, through one pair PMOS), ps from CLK
rise, Y loaded with 5 fF (`bench/cmp/timeline.py eq4`):

| corner | NODE_1 < VDD−0.3 | NODE_1 < 1.0 V | b back to 0 V | b > VDD/2 | NODE_1 < 10 % | Y 50 % | Y 90 % |
|---|---|---|---|---|---|---|---|
| tt 25 C 1.8 V | 67 | 331 | 240 | 373 | 452 | 516 | 615 |
| ss 100 C 1.6 V | 107 | 288 | 348 | 529 | 668 | 743 | 874 |
| ff −40 C 1.95 V | 47 | 261 | 162 | 260 | 307 | 366 | 449 |
| ff 100 C 1.95 V | 50 | 164 | 98 | 147 | 216 | 248 | 330 |
| ss −40 C 1.6 V | 129 | 811 | 5053 | — | — | — | — |
| ss −40 C 1.8 V | 82 | 1050 | 1029 | 2257 | 2355 | 2451 | 2566 |
| ss −40 C 1.95 V | 65 | 863 | 492 | 889 | 958 | 1037 | 1139 |

Y 90 % for the other cells, same script (mutual: D3 = 0, the others 1, i.e.
one PMOS; eq4nf: A3 rises with CLK, its usage):

| corner | eq4 | eq4nf | eq4k | mutual4 |
|---|---|---|---|---|
| tt 25 C 1.8 V | 615 | 599 | 732 | 418 |
| ss 100 C 1.6 V | 874 | 846 | 1031 | 566 |
| ff −40 C 1.95 V | 449 | 438 | 531 | 315 |
| ff 100 C 1.95 V | 330 | 315 | 369 | 229 |
| ss −40 C 1.6 V | fails | fails | fails | fails |
| ss −40 C 1.8 V | 2566 | 2544 | fails | 1721 |
| ss −40 C 1.95 V | 1139 | 1124 | 1790 | 746 |

`b` is pulled to −0.45 V by NODE_1's fall through the Cgd of P3 and N3 (the NR
drain junction clamps it); that costs ~100 ps. **At ss −40 C 1.6 V the
comparators do not evaluate** (the physics of §2); from 1.8 V they do (the
keeper cell from 1.95 V). This is
a supply rule for the cells, stated in the margin report.

Sizes (µm, L = 0.15 unless stated) and why: the evaluation is threshold-
limited, so widths move the delay by a few percent only (sweeps with
`bench/cmp/timeline.py`, e.g. P3 1.0 → 1.5: −2 %, N3 0.65 → 0.42: −2 %, pair
PMOS 0.84 → 1.0: 0 %); the data block is kept small (its capacitance is on
NODE_1 and its area is ×4):

| device | W | role |
|---|---|---|
| pair PMOS / NMOS | 0.84 / 0.65 | the NMOS 0.65 leaves room for a contact above the F bus |
| P0 | 0.84 | precharge |
| N0 | 1.0 | ground switch (1.68 → 1.0: +2 %) |
| NI / PI | 0.42 / 0.42 | CLKB inverter |
| NR | 0.42 | b reset (0.65 is slower: more b capacitance) |
| P3 | 1.0 | detector (0.65: +12 %) |
| N3 | 0.65 | regeneration |
| P2 / PC | 1.0 / 1.0 | output pull-up (clocked) |
| N4 / N2 | 0.65 / 0.65 | output pull-down (clocked) |
| PK (eq4k) | 0.42 hvt | keeper switch, gate b |
| PL (eq4k) | 0.42 hvt, L = 1.5 | keeper current limiter, gate VGND |

**Keeper.** A keeper that is simply on while `b` is low must be weaker than the
pair current near the knee, or NODE_1 settles above the detection point: a
single hvt pFET W 0.42 / L 1 (8 µA) blocked detection completely, and a long
keeper gated by `b` put 30 fF of gate on `b`. So the keeper is a switch PK
(min size, gate `b`, so it turns off as soon as the detector fires) in series
with PL, a long always-on hvt pFET that sets the current: PK + PL supply
4.9 µA at tt, 2.7 µA at ss 100 C, 6.4 µA at ff 100 C (NODE_1 at VDD − 0.5 V),
against a worst pull-down leakage of 0.49 µA at ff 100 C (8 pair PMOS off
with full Vds) and 3 nA at ss 100 C. L = 1.5 rather than 2 keeps the cell at
32 sites (two of them abutted between two taps must stay inside the 15 µm
latch-up reach); the delay is the same within 1 % (L = 2: 732 ps, 1.5: 738 ps at tt). Both are `pfet_01v8_hvt`: PL because hvt
gives the least current per area, PK because its off-state leakage (NODE_1 low,
`b` high) is the cell's standing current during an unequal evaluation. Cost:
+120 ps at tt (`bench/cmp/timeline.py eq4k`).

## 4. Transistor counts

| cell | ours | paper's core | added |
|---|---|---|---|
| eq4_1 | 27 | 18 (P0, 16 pair devices, N0) | CLKB inverter 2, NR, P3, N3, clocked output 4 |
| eq4nf_1 | 26 | 17 | same |
| eq4k_1 | 29 | 18 | same + PK, PL |
| mutual4_1 | 19 | 10 (P0, 8 data devices, N0) | same 9 |

## 5. Usage rules (also in `CellSpec.usage`)

- Inputs stable from their setup time before CLK rises until CLK falls (any
  transient inequality during evaluation discharges NODE_1 irreversibly).
- `eq4nf_1`: every pair equal while CLK is low (e.g. both 0 from same-phase
  precharged logic); otherwise the pair shorts P0.
- Supply: at the ss corner at −40 C the cells need VDD ≥ 1.8 V (eq4k 1.95 V), §3.

## 6. Layout

See the module docstring of `ixant/cells/cmp.py`. Equality cells are 26 sites
(11.96 µm), the keeper cell 32 (14.72 µm), the mutual cell 19 (8.74 µm). Each
bit is 4 sites: gate columns A and B each carry one NMOS and one PMOS;
m1 (NA–PB) crosses the band on li1, m2 (NB–PA) on a met1 jumper. NODE_1 and F
are li1 buses along the top and bottom; NODE_1 and `b` reach the output stage
on two met1 jumpers. The keeper devices sit 0.56 µm below the row top so that
their hvtp (gates grown by 0.18 µm) stays 0.38 µm inside the cell on every side.
