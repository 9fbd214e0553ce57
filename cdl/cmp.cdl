* ixant12 dynamic comparators (hand-written LVS reference; X-call style with the
* kit's full model names).  Pin order: inputs, CLK, VGND VNB VPB VPWR, outputs.
*
* Reading of the paper (Wang et al., "High Fan-In Dynamic CMOS Comparators With
* Low Transistor Count"), details in ixant/cells/README_cmp.md:
*  Fig. 1(d): P0 precharges NODE_1 while CLK = 0.  Per bit two pull-down pairs,
*   each one PMOS in series with one NMOS: (PMOS gate B<i>, NMOS gate A<i>)
*   conducts only for A=1, B=0 ("a current path is formed ... through P2 and N1"),
*   (PMOS gate A<i>, NMOS gate B<i>) only for A=0, B=1.  Equal bits: no path.
*   N0 is the ground switch; "may be omitted if the inputs of every pair are
*   guaranteed at the same states during the precharge period".
*  Fig. 1(f): four PMOS (gates D<i>) in parallel and four NMOS (gates D<i>) in
*   parallel in series: a path needs one D = 0 (its PMOS) and one D = 1 (its NMOS).
*  The PMOS of a pair sits on the NODE_1 side: it passes a full VDD to the
*   pair's middle node during precharge (no charge sharing from that node) and
*   the NMOS pulls its side fully to F.  A PMOS passing a low stops near its
*   body-affected |Vtp| (NODE_1 ~ 0.9-1.0 V, bench/cmp/core_fall.py), so:
*
* Output stage (ours; not in the paper; bench/cmp/cmpschem.py stage "pn"):
*  CLKB = !CLK (NI/PI).  Ratioed detector: PLD (pfet W 0.42 / L 0.5, gate CLKB)
*  loads b while CLK = 1 against M (nfet W 0.42 / L 1.0, gate NODE_1); b stays
*  low while NODE_1 is high and rises once NODE_1 has fallen to the point where
*  the long M is weaker than PLD (CLK = 0: PLD off, b follows M to 0 as NODE_1
*  precharges).  Two restoring inverters: bn = !b (R1N/R1P), bb = !bn (R2N/R2P).
*  N3 (gate bb) pulls NODE_1 to F: regeneration to a full-swing low (N3 returns
*  to F, off while CLK = 0, so P0 never fights it in the footed cells; eq4nf
*  gives N3 a clocked foot of its own, NF3).  Y is a clocked inverter of bn
*  (P2-PC over N4-N2, PC gate CLKB, N4 gate CLK): driven while CLK = 1, held
*  while CLK = 0.  Y = 1 when the inputs differ.
*
* Transistor count (ours / paper's core): eq4 31 / 18, eq4nf 31 / 17,
*   eq4k 33 / 18, mutual4 23 / 10 (paper: P0, 8 data devices, N0).

.subckt ixant12__eq4_1 A0 B0 A1 B1 A2 B2 A3 B3 CLK VGND VNB VPB VPWR Y
* precharge, ground switch
XP0 NODE_1 CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
XN0 F CLK VGND VNB sky130_fd_pr__nfet_01v8 w=1 l=0.15
* bit 0..3: pair 1 = PB(i) + NA(i) at m1_i, pair 2 = PA(i) + NB(i) at m2_i
XPB0 NODE_1 B0 m1_0 VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XNA0 m1_0 A0 F VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XPA0 NODE_1 A0 m2_0 VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XNB0 m2_0 B0 F VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XPB1 NODE_1 B1 m1_1 VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XNA1 m1_1 A1 F VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XPA1 NODE_1 A1 m2_1 VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XNB1 m2_1 B1 F VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XPB2 NODE_1 B2 m1_2 VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XNA2 m1_2 A2 F VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XPA2 NODE_1 A2 m2_2 VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XNB2 m2_2 B2 F VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XPB3 NODE_1 B3 m1_3 VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XNA3 m1_3 A3 F VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XPA3 NODE_1 A3 m2_3 VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XNB3 m2_3 B3 F VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
* CLKB inverter
XNI CLKB CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPI CLKB CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* detector: load PLD (on while CLK = 1) against M (gate NODE_1)
XPLD b CLKB VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
XM b NODE_1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=1
* restoring inverters b -> bn -> bb
XR1N bn b VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XR1P bn b VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XR2N bb bn VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XR2P bb bn VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* regeneration (N3 to the foot node F: off while CLK = 0)
XN3 NODE_1 bb F VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
* clocked output stage on bn: Y is the cell's output
XP2 yp bn VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
XPC Y CLKB yp VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
XN4 Y CLK c VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN2 c bn VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends

* no ground switch: the pairs go to VGND (usage rule: every pair equal while
* CLK = 0), N3 through its own clocked foot NF3
.subckt ixant12__eq4nf_1 A0 B0 A1 B1 A2 B2 A3 B3 CLK VGND VNB VPB VPWR Y
XP0 NODE_1 CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
XPB0 NODE_1 B0 m1_0 VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XNA0 m1_0 A0 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XPA0 NODE_1 A0 m2_0 VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XNB0 m2_0 B0 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XPB1 NODE_1 B1 m1_1 VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XNA1 m1_1 A1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XPA1 NODE_1 A1 m2_1 VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XNB1 m2_1 B1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XPB2 NODE_1 B2 m1_2 VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XNA2 m1_2 A2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XPA2 NODE_1 A2 m2_2 VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XNB2 m2_2 B2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XPB3 NODE_1 B3 m1_3 VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XNA3 m1_3 A3 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XPA3 NODE_1 A3 m2_3 VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XNB3 m2_3 B3 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XNI CLKB CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPI CLKB CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XPLD b CLKB VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
XM b NODE_1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=1
XR1N bn b VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XR1P bn b VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XR2N bb bn VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XR2P bb bn VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* N3's own foot NF3: without it N3 fights P0 after a mismatch until bb falls
XN3 NODE_1 bb g3 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XNF3 g3 CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP2 yp bn VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
XPC Y CLKB yp VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
XN4 Y CLK c VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN2 c bn VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends

* eq4 plus a weak keeper: PK (gate bb: on while NODE_1 is high, off once the
* detector fires) in series with PL, a long always-on hvt pFET that limits the
* keeper current (it must supply the pairs' worst leakage at ff 100 C, yet let
* the pairs pull NODE_1 down to the detector's trip point).  Both
* pfet_01v8_hvt: lower off-leakage once bb is high, and less current per area.
.subckt ixant12__eq4k_1 A0 B0 A1 B1 A2 B2 A3 B3 CLK VGND VNB VPB VPWR Y
XP0 NODE_1 CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
XN0 F CLK VGND VNB sky130_fd_pr__nfet_01v8 w=1 l=0.15
XPB0 NODE_1 B0 m1_0 VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XNA0 m1_0 A0 F VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XPA0 NODE_1 A0 m2_0 VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XNB0 m2_0 B0 F VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XPB1 NODE_1 B1 m1_1 VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XNA1 m1_1 A1 F VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XPA1 NODE_1 A1 m2_1 VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XNB1 m2_1 B1 F VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XPB2 NODE_1 B2 m1_2 VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XNA2 m1_2 A2 F VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XPA2 NODE_1 A2 m2_2 VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XNB2 m2_2 B2 F VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XPB3 NODE_1 B3 m1_3 VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XNA3 m1_3 A3 F VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XPA3 NODE_1 A3 m2_3 VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XNB3 m2_3 B3 F VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XNI CLKB CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPI CLKB CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XPLD b CLKB VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
XM b NODE_1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=1
XR1N bn b VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XR1P bn b VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XR2N bb bn VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XR2P bb bn VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XN3 NODE_1 bb F VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP2 yp bn VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
XPC Y CLKB yp VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
XN4 Y CLK c VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN2 c bn VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XPK NODE_1 bb k VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XPL k VGND VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1.5
.ends

* mutual: NODE_1 - PMOS D0..D3 in parallel - X - NMOS D0..D3 in parallel - F - N0
.subckt ixant12__mutual4_1 D0 D1 D2 D3 CLK VGND VNB VPB VPWR Y
XP0 NODE_1 CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
XN0 F CLK VGND VNB sky130_fd_pr__nfet_01v8 w=1 l=0.15
XPD0 NODE_1 D0 X VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XPD1 NODE_1 D1 X VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XPD2 NODE_1 D2 X VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XPD3 NODE_1 D3 X VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XND0 X D0 F VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XND1 X D1 F VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XND2 X D2 F VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XND3 X D3 F VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XNI CLKB CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPI CLKB CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XPLD b CLKB VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
XM b NODE_1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=1
XR1N bn b VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XR1P bn b VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XR2N bb bn VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XR2P bb bn VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XN3 NODE_1 bb F VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP2 yp bn VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
XPC Y CLKB yp VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
XN4 Y CLK c VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN2 c bn VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends
