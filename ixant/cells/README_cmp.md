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
|Vtp,body(NODE_1)| + |Vtp| ≈ 0.9 + 0.8 V: a detector that needs NODE_1 one
|Vtp| below VDD (a PMOS gated by NODE_1, or any static CMOS gate, whose
threshold lies below VDD − |Vtp|) cannot see the low there. A *ratioed*
detector can: its trip point is set by a size ratio, not by |Vtp|, and can sit
above the knee at every corner (§3). Its price is a static current while an
equal evaluation lasts.

**What would move the knee (not needed since the ratioed detector, §3; kept as the record).** The knee is
the pair PMOS's body-affected |Vtp|, so only a lower-Vt pair device moves it. A
what-if at schematic level, with the eight pair PMOS as `pfet_01v8_lvt`
(L = 0.35 µm, that device's minimum) and everything else unchanged, gives this
(`bench/cmp/timeline.py eq4 '{"pp_lvt":1,"lp":0.35}'`, detector P3 1.0 µm as it
was then). The core alone, NODE_1 level after 0.5 / 2 ns: tt 0.90 / 0.77 V →
0.74 / 0.54 V; ss −40 C 1.6 V 1.04 / 0.94 V → 0.86 / 0.70 V. In the whole eq4,
Y 90 % goes from "never" to 3.45 ns at ss −40 C 1.6 V, and from 3.56 to 1.68 ns
at ss −40 C 1.8 V. The cost is +6 to +20 % at the other corners: a longer, weaker
gate and more input capacitance. This is the one change found that makes the
required ss −40 C 1.6 V corner work. It needs the `lvtn` layer and its rules in
`ixant/tech.py`, a 0.35 µm gate in each bit's PMOS row (probably 5 sites per bit
instead of 4), and LVS of a third device type. The library convention is
"pfet_01v8_hvt for precharge/keeper only, no lvt". For these reasons it was not
done here.

## 3. How the cell presents its output

The pair PMOS passes only a weak low (§2): NODE_1 stops near its knee, and at
ss −40 C 1.6 V that knee is above VDD − |Vtp|, so a detector that needs NODE_1
one |Vtp| below VDD (the previous stage's P3, below) never fires there. The
stage is therefore a **ratioed detector with its trip point near VDD, restored
by two inverters** (`bench/cmp/cmpschem.py`, stage `"pn"`; `cdl/cmp.cdl`):

- `CLKB` = inverted CLK (NI/PI).
- **Detector.** PLD (pfet, W 0.42 / L 0.5, gate CLKB) loads `b` while CLK = 1
  against M (nfet, W 0.42 / L 1.0, gate NODE_1). While NODE_1 is high the long M
  holds `b` low; once NODE_1 has fallen to where M is weaker than PLD, `b` rises.
  The schematic sizing puts that trip point about 0.5 V below VDD. While CLK = 0,
  PLD is off and M (NODE_1 precharged) pulls `b` to 0, so every evaluation
  starts with `b` low. Unlike the ANT stage's P3/N2 (an inverter on NODE_1, see
  below), the load is not gated by NODE_1 and M is long and weak, so `b` does
  not wait for NODE_1 to cross mid-supply. The cost of a ratioed detector: while
  NODE_1 stays high during evaluation (equal inputs), PLD and M conduct for the
  whole CLK-high phase.
- **Restoring inverters.** `bn` = !`b` (R1N/R1P), `bb` = !`bn` (R2N/R2P).
- **Regeneration.** N3 (gate `bb`) pulls NODE_1 to F: a full-swing low, after
  which M is off and the detector draws no current. N3 returns to F, off while
  CLK = 0, so P0 never fights it in the footed cells.
- **N3's foot (eq4nf only).** eq4nf has no ground switch, so N3 gets a clocked
  foot of its own: NF3 (nfet W 0.65, gate CLK) between N3's source `g3` and
  VGND; the pairs still go directly to VGND. Without it N3 stays on after a
  mismatch until `bb` falls and fights P0 (a large crowbar current), and P0
  alone cannot raise NODE_1 far enough for M to reset `b`; with NF3 the N3 path
  opens as soon as CLK falls. It replaces the earlier fix, a `b` reset NR (gate
  CLKB), at the same transistor count; schematic, tt, one-unequal cycle
  202 → 136 fJ, CLK→Y 622 → 600 ps (`build/energy_sch.py` runs). The footed
  cells need neither: their N3 returns to F, and N0 is that switch.
- **Output.** Y is a clocked inverter of `bn` (P2 + PC over N4 + N2, PC gated by
  CLKB, N4 by CLK): driven while CLK = 1, **held while CLK = 0**. Y = 1 when the
  inputs differ. Y is the clocked stage's own node: the previous stage's output
  buffer (two static inverters) is gone.
- **Keeper (eq4k).** PK (gate `bb`, off once the detector fires) in series with
  PL, the long always-on limiter (gate VGND), both `pfet_01v8_hvt` as before.

Measured on the extracted cells (`make margins-cmp`, `reports/cmp_margins.md`:
152 of 152 checks pass at tt, ss 100 C, ss −40 C 1.6 V, ff −40 C and ff 100 C):

| | tt 1.8 V | ss 100 C 1.6 V | ss −40 C 1.6 V | ff −40 C 1.95 V | ff 100 C 1.95 V |
|---|---|---|---|---|---|
| V_det (trip of NODE_1, DC) | 1.30 V | 1.23 V | 1.07 V | 1.32 V | 1.54 V |
| eq4 CLK→Y (far-bit mismatch, 50 %) | 694 ps | 972 ps | 2156 ps | 550 ps | 436 ps |
| eq4nf CLK→Y (RZ inputs, rising 60 ps after CLK) | 759 ps | 1024 ps | 2225 ps | 623 ps | 495 ps |
| eq4k CLK→Y | 747 ps | 1026 ps | 3275 ps | 612 ps | 457 ps |
| mutual4 CLK→Y | 551 ps | 800 ps | 1480 ps | 417 ps | 368 ps |
| detector current, CLK high, inputs equal | 23 µA | 14 µA | 11 µA | 33 µA | 36 µA |
| operating clock (`bench/cmp/cmptb.py`) | 3.2 ns | 4.4 ns | 10.4 ns | 2.8 ns | 2.4 ns |

The previous stage took 1.35-1.82 ns at tt (CLK→Y, the same bench) and did not
evaluate at ss −40 C 1.6 V. The cost is the detector's current while an equal
evaluation lasts: at the tt operating clock an all-equal cycle takes 79 fJ (eq4)
against 182 fJ for a one-unequal cycle. The input setup to CLK rising is 400 ps
(the precharge of NODE_1 and the middle nodes must end within 0.1 VDD above the
trip: bench 3's setup sweep). eq4k's keeper fights the pairs' weak pull-down
near the knee, which makes it the slowest cell at ss −40 C. The Liberty
(`make char`) and the energy beside the kit (`make energy`, `reports/energy.md`)
are of this stage.

Sizes (µm, L = 0.15 unless stated; `BASE` in `bench/cmp/cmpschem.py`):

| device | W | role |
|---|---|---|
| pair PMOS / NMOS | 0.84 / 0.65 | data block (unchanged) |
| P0 / N0 | 1.26 / 1.0 | precharge / ground switch (unchanged) |
| NI / PI | 0.42 / 0.42 | CLKB inverter |
| PLD | 0.42, L = 0.5 | detector load, gate CLKB |
| M | 0.42, L = 1.0 | detector, gate NODE_1 |
| R1N / R1P, R2N / R2P | 0.42 / 0.42 | restoring inverters b → bn → bb |
| N3 | 0.65 | regeneration, gate bb |
| NF3 (eq4nf) | 0.65 | N3's own foot, gate CLK |
| P2 / PC | 1.0 / 1.0 | output pull-up (clocked), P2 gate bn |
| N4 / N2 | 0.65 / 0.65 | output pull-down (clocked), N2 gate bn |
| PK (eq4k) | 0.42 hvt | keeper switch, gate bb |
| PL (eq4k) | 0.42 hvt, L = 1.5 | keeper current limiter, gate VGND |

The CDL names the detector load XPLD so that it does not clash with eq4k's XPL.

### Previous stage (dynamic P3 detector and output buffer, up to 90e0d37), for reference

The measurements below are of that stage; they explain the change.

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
- yi is a clocked inverter of NODE_1 (P2 + PC over N4 + N2, PC gated by CLKB,
  N4 by CLK): driven while CLK = 1, **held while CLK = 0**.
- Two static inverters (buf_1's devices, 0.42 / 0.64 then 0.65 / 1.0) drive Y
  from yi. Y = 1 when the inputs differ. Until the regeneration, NODE_1 sits on
  the pair PMOS's knee with P2 and N2 both half on, and yi creeps up to
  0.15-0.4 V; without the buffer that creep was Y itself (a stepped, slow edge
  whose 20-80 % transition *fell* with load at light loads, so the Liberty
  tables were not monotonic, §8). The buffer's first threshold (~0.8 V) keeps the
  creep off Y; Y then moves once, with buf_1's edge. Cost: 4 transistors, 4 sites,
  +60 ps CLK->Y at tt and light load (+110 ps at ss 100 C), less at 16 fF and
  faster beyond (first measured with schematic inverters on the extracted eq4;
  the post-layout numbers are in `reports/cmp_margins.md` and the Liberty).

The cell therefore behaves like the ANT cells: a latch transparent while CLK is
high whose data is "inputs differ", which is how `CellSpec` models it
(`clock="CLK"`, `function` = the data function). yi (and, through the buffer,
Y) glitches low at the start of an evaluation that follows an unequal one (N4
turns on before NODE_1 has fallen); a stage on the opposite clock is precharging
then and does not sample it.

Timeline of the worst case, at schematic level (`bench/cmp/timeline.py eq4`). The
case is the far bit unequal, pulled down through one pair PMOS. Times are ps from
CLK rise, and Y is loaded with 5 fF. Sizes are the current ones (P0 1.26, P3 0.5).

| corner | NODE_1 < VDD−0.3 | NODE_1 < 1.0 V | b back to 0 V | b > VDD/2 | NODE_1 < 10 % | Y 50 % | Y 90 % |
|---|---|---|---|---|---|---|---|
| tt 25 C 1.8 V | 91 | 434 | 447 | 702 | 802 | 863 | 973 |
| ss 100 C 1.6 V | 151 | 404 | 660 | 1049 | 1241 | 1301 | 1450 |
| ff −40 C 1.95 V | 63 | 424 | 296 | 458 | 513 | 573 | 664 |
| ff 100 C 1.95 V | 67 | 252 | 169 | 248 | 330 | 356 | 447 |
| ss −40 C 1.6 V | 179 | 1148 | — | — | — | — | — |
| ss −40 C 1.8 V | 114 | 1403 | 2677 | 5481 | 5618 | — | 5843 |
| ss −40 C 1.95 V | 90 | 1722 | 1087 | 1951 | 2042 | 2122 | 2236 |

Y 90 % for the other cells, from the same script. For mutual4 the case is D3 = 0
and the others 1, i.e. one PMOS. For eq4nf, A3 rises with CLK, as its usage
requires.

| corner | eq4 | eq4nf | eq4k | mutual4 |
|---|---|---|---|---|
| tt 25 C 1.8 V | 973 | 936 | 1254 | 624 |
| ss 100 C 1.6 V | 1450 | 1388 | 1813 | 901 |
| ff −40 C 1.95 V | 664 | 641 | 851 | 439 |
| ff 100 C 1.95 V | 447 | 422 | 509 | 296 |
| ss −40 C 1.6 V | fails | fails | fails | fails |
| ss −40 C 1.8 V | 5843 | 5698 | fails | 3817 |
| ss −40 C 1.95 V | 2236 | 2174 | fails | 1430 |

The extracted cells are 30 to 50 % slower than this. They carry the wiring and
junction capacitance of NODE_1 and `b`, and `b` dips further. Their numbers, at
all five corners, are in `reports/cmp_margins.md`.

`b` is pulled to about −0.3 to −0.45 V when CLK rises. The causes are CLKB falling
through NR's gate overlap and the CLKB–b wiring, and NODE_1 falling through the
Cgd of P3 and N3. Recovering from that dip is about a third of the delay.

**At ss −40 C 1.6 V the comparators do not evaluate** (the physics of §2). This
is a supply rule for the cells. The post-extraction evidence, from the race bench
at a 16 ns clock, is in the report's extra rows:
- mutual4 works from 1.8 V;
- eq4 and eq4nf work from 1.95 V;
- eq4k does not work at ss −40 C up to 1.95 V (its keeper then out-pulls the weak
  pair).

This rule got worse when P3 went from 1.0 to 0.5 µm (below). With 1.0 µm, eq4
worked at 1.8 V and eq4k at 1.95 V.

Sizes (µm, L = 0.15 unless stated) and why. The evaluation is threshold-limited,
so most widths move the delay by a few percent only. Sweeps with
`bench/cmp/timeline.py`:
- N3 0.65 → 0.42: −2 %;
- pair PMOS 0.84 → 1.0: 0 %.

The data block is kept small: its capacitance is on NODE_1 and its area is ×4.

| device | W | role |
|---|---|---|
| pair PMOS / NMOS | 0.84 / 0.65 | the NMOS 0.65 leaves room for a contact above the F bus |
| P0 | 1.26 | precharge (0.84 → 1.26 in ccff92e: it must recharge NODE_1 and the eight middle nodes after a late input change, §7) |
| N0 | 1.0 | ground switch (1.68 → 1.0: +2 %) |
| NI / PI | 0.42 / 0.42 | CLKB inverter |
| NR | 0.42 | b reset (wider is slower, because b has more capacitance, and it barely helps retention, §7) |
| P3 | **0.5** | detector (was 1.0; see below) |
| N3 | 0.65 | regeneration |
| P2 / PC | 1.0 / 1.0 | output pull-up (clocked) |
| N4 / N2 | 0.65 / 0.65 | output pull-down (clocked) |
| PK (eq4k) | 0.42 hvt | keeper switch, gate b |
| PL (eq4k) | 0.42 hvt, L = 1.5 | keeper current limiter, gate VGND |

**P3 1.0 → 0.5 µm: noise margin against speed.** The detector fires when NODE_1
falls about one |Vtp| below VDD. At ff 100 C that threshold is very close to VDD,
because the short pFET's |Vt| is low and its subthreshold current high.

V_det is the NODE_1 level at which P3 sources 1 µA into `b`. With W = 1.0 it is
1.742 V at VDD = 1.95 V, only 0.21 V below VDD.

Equal evaluations already bring NODE_1 0.10 to 0.15 V below VDD at that corner:
- coupling of the pairs' middle nodes and F, which fall from ~VDD to 0 when N0 turns on;
- CLKB falling.

That left 0.07 V of margin, against a limit of 0.1 VDD (the charge-sharing
bench). It also meant that P3's leakage charged `b` into a false "unequal" after
only ~10 ns of CLK high at ff 100 C (§7, 4b).

With W = 0.5, V_det is 1.566 V at ff 100 C (1.129 V at tt), and the margin passes.
An equal evaluation then lasts 36–46 ns in the keeper-less cells and > 230 ns in
eq4k. The cost is the detector's speed, because b charges more slowly:
- extracted CLK→Y at tt: eq4 +30 % (1060 → 1376 ps), eq4k +44 %;
- at ss −40 C, the supply rule above.

Lengthening P3 instead, or making it hvt, costs far more speed at tt and ss for
the same gain at ff 100 C (`bench/cmp` V_det sweep, §7).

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
`b` high) is the cell's standing current during an unequal evaluation. Cost
(schematic, P3 0.5): eq4k's Y 90 % is 1254 ps against eq4's 973 ps at tt
(`bench/cmp/timeline.py eq4k`).

The keeper holds NODE_1, but in this detector `b` also floats during evaluation.
With NODE_1 held within ~20 mV of VDD, P3's off-state leakage is what slowly
charges `b`: an equal evaluation at ff 100 C stays correct for > 230 ns, not for
ever (§7, 4b). A `b` keeper would have to be weaker than P3 at the knee
(~1–3 µA at ss) and stronger than P3's leakage. That means an L of several µm,
which does not fit in the row, so it was not added.

## 4. Transistor counts

| cell | ours | paper's core | added |
|---|---|---|---|
| eq4_1 | 31 | 18 (P0, 16 pair devices, N0) | CLKB inverter 2, PLD, M, restoring inverters 4, N3, clocked stage 4 |
| eq4nf_1 | 31 | 17 (no N0) | same + NF3 (N3's foot) |
| eq4k_1 | 33 | 18 | same + PK, PL |
| mutual4_1 | 23 | 10 (P0, 8 data devices, N0) | same 13 |

## 5. Usage rules (also in `CellSpec.usage`, hence the Verilog comments)

- **Setup.** The inputs settle 400 ps before CLK rises (50 % points). The
  precharge must recharge NODE_1 and the eight middle nodes after the last input
  change, to within 0.1 VDD above the detector's trip (§7, bench 3). eq4nf is
  exempt: its inputs arrive after CLK rises.
- **Hold.** The inputs stay stable until CLK falls: any transient inequality
  during evaluation discharges NODE_1 for good. With the clock edges an
  `ixant12__buf_2` clock net gives, the inputs may change from the CLK 50 %
  falling point on (measured hold −100 ps at the ff corners, −200 ps elsewhere).
- **eq4nf_1.** Every pair is equal while CLK is low (e.g. both 0 from same-phase
  precharged logic); otherwise the pair shorts P0. Both inputs of a pair rise
  together after CLK rises.
- **CLK high time.** An equal evaluation holds for the 400 ns simulated with CLK
  stopped high at ff 100 C in every cell (4b); NODE_1 droops but stays above the
  trip, and N3's gate is a driven 0 (bb), not a floating node.
- **Power.** While CLK is high and the inputs are equal, PLD and M conduct
  (23 µA at tt): a long CLK-high phase costs energy in proportion.

## 6. Layout

See the module docstring of `ixant/cells/cmp.py`. eq4 and eq4nf are 30 sites
(13.80 µm; strip B's diffusion plus its clearance to the cell edge ends at 13.645 µm,
past 29 sites), the keeper cell 35 (16.10 µm), the mutual cell 23 (10.58 µm). The
output stage and the detector (G2) are followed by the two restoring inverters
(strip B) at the right end; in eq4k the keeper strip sits above strip B's right
end. In eq4nf NF3 takes N0's place in G1 (`g3`, between N3 and NF3, has no
contact), so it keeps eq4's floorplan. Y is the clocked stage's strap, on pin column 21 (column 14 in mutual4).
**Placement:** `tapcell -distance 14` leaves 29 free sites between
the taps of a block's first and last rows, so eq4, eq4nf and eq4k go in inner rows
(59 free sites between taps); in any row their diffusion is within the latch-up
reach of the taps of the rows above and below (the DRC pair test places them so).
Each
bit is 4 sites: gate columns A and B each carry one NMOS and one PMOS;
m1 (NA–PB) crosses the band on li1, m2 (NB–PA) on a met1 jumper. NODE_1 and F
are li1 buses along the top and bottom; NODE_1 reaches M's gate, `bn` the
N2/P2 gate and `bb` N3's gate (and PK's) on three met1 jumpers. The keeper
devices sit 0.56 µm below the row top so that their hvtp (gates grown by
0.18 µm) stays 0.38 µm inside the cell on every side, and 0.36 µm (2 × hvtp.4)
right of strip B's last PMOS gate.

## 7. Margins, post-layout (`make margins-cmp`, `reports/cmp_margins.md`)

`bench/cmp/margins.py` runs the five dynamic-margin benches, a 200-sample
mismatch Monte Carlo and the benchmark on the Magic extractions with parasitic C,
at the five corners; `cmpreport.py` computes every verdict from `margins.json`
against the limits in `margins.LIMITS`, and each failing row says why.
`--resume` reuses finished runs whose deck text is unchanged (the report counts
them). A cold run takes 22 min at `-j 8`.

With the ratioed detector all 152 checks pass. What the benches established on
the way (the history is in `git log -- bench/cmp`):

- **Setup, not charge sharing.** NODE_1 low at the start of an evaluation after
  late inputs is an unfinished precharge: the falling inputs couple the floating
  foot F below ground, the eight middle nodes discharged in a 1/1 evaluation join
  NODE_1 through the now-on pair PMOS, and P0 must recharge all of it
  (`bench/cmp/share_probe.py`). The bench measures NODE_1 at the CLK rise (npre)
  and its minimum, sweeps the setup over 50-500 ps, and applies its limit at the
  stated setup. With the ratioed detector's trip higher than the old detector's
  (1.23 V vs 0.98 V at ss 100 C) 300 ps is not enough at ss 100 C (eq4: NODE_1
  1.36 V at CLK rise); 400 ps passes everywhere.
- **Clock slew** is tested alone (2a: inputs change after the edge has ended)
  and as race-through at the required slew (2b: an extracted `ixant12__buf_2`
  driving 8 CLK pins and 10 fF, 203-403 ps 20-80 %; input-change offset swept
  around the CLK fall; hold ≤ 0 required).
- **Operating clocks** (tt 3.2, ss 100 C 4.4, ss −40 C 10.4, ff −40 C 2.8,
  ff 100 C 2.4 ns): eq4k settles with those edges and with four standard
  deviations of a 9 % mismatch spread (the previous stage's; the new Monte Carlo
  gives 3-4 %, so the rule is conservative). `bench/cmp/cmptb.py` T_OP gives the
  rule and its inputs.
- **Worst-case pattern:** single-bit mismatches are the slowest; their position
  along NODE_1 makes ≤ 0.5 % difference (NODE_1 is one li1 bus and the delay is
  set by the pair PMOS's knee, not by wire RC). For mutual4 the slowest case is
  one D = 0 among ones (a single PMOS).

## 8. Liberty (`make char`)

The comparators are characterized like the ANT cells (latch groups enabled by
CLK, transparent data->Y arcs for the evaluating edge, the clock arc, setup /
hold against CLK falling and setup of the other data edge against CLK rising;
eq4nf, a return-to-zero cell, as a combinational cell with its setup / hold
checks, see `ixant/char/liberty.py`).

The previous stage's Y crept to 0.15-0.4 V while NODE_1 sat on the pair PMOS's
knee (the clocked inverter on NODE_1 half on both ways), so the Y rise_transition
of eq4, eq4nf and mutual4 *fell* with load at light loads and their Liberty was
withheld until an output buffer hid the creep. The ratioed detector drives the
clocked output stage from `bn`, a restored CMOS level, so Y moves once; the
output buffer is gone.
