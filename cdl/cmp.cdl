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
* Output stage (ours; not in the paper):
*  CLKB = !CLK (NI/PI).  b is reset low while CLK = 0 (NR, gate CLKB) and floats
*  low in evaluation; P3 (gate NODE_1, source VPWR) charges b once NODE_1 has
*  fallen one |Vtp| below VDD; N3 (gate b) then pulls NODE_1 to ground
*  (regeneration: full swing, no static current).  yi is a clocked inverter of
*  NODE_1 (P2-PC over N4-N2, PC gate CLKB, N4 gate CLK): driven while CLK = 1,
*  held while CLK = 0.  Two static inverters (buf_1's sizes) drive Y from yi:
*  while NODE_1 sits on the pair PMOS's knee, P2 and N2 are both half on and yi
*  creeps up to ~0.4 V; the buffer keeps that off Y, which then moves once, with
*  an edge set by its own drive (README_cmp.md, sections 3 and 8).
*  Y = 1 when the inputs differ.
*
* Transistor count (ours / paper's core): eq4 31 / 18, eq4nf 30 / 17,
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
* detector b and regeneration (N3 to the foot node F: off while CLK = 0)
XNR b CLKB VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP3 b NODE_1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.5 l=0.15
XN3 NODE_1 b F VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
* clocked output stage
XP2 yp NODE_1 VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
XPC yi CLKB yp VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
XN4 yi CLK c VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
* output buffer (buf_1's stages): Y moves only once yi crosses XNO1/XPO1's threshold
XNO1 yb yi VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPO1 yb yi VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
XNO2 Y yb VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XPO2 Y yb VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
XN2 c NODE_1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends

* no ground switch: the pairs and N3 go to VGND (usage rule: every pair equal
* while CLK = 0)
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
XNR b CLKB VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP3 b NODE_1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.5 l=0.15
XN3 NODE_1 b VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP2 yp NODE_1 VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
XPC yi CLKB yp VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
XN4 yi CLK c VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
* output buffer (buf_1's stages): Y moves only once yi crosses XNO1/XPO1's threshold
XNO1 yb yi VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPO1 yb yi VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
XNO2 Y yb VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XPO2 Y yb VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
XN2 c NODE_1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends

* eq4 plus a weak keeper: PK (gate b: on while NODE_1 is high, off once b
* rises) in series with PL, a long always-on hvt pFET that limits the keeper
* current to 2.7-6.4 uA (bench/cmp: it must supply the pairs' worst leakage,
* 0.5 uA at ff 100 C, yet let P3 detect the weak low).  Both pfet_01v8_hvt:
* lower off-leakage once b is high, and less current per area.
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
XNR b CLKB VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP3 b NODE_1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.5 l=0.15
XN3 NODE_1 b F VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP2 yp NODE_1 VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
XPC yi CLKB yp VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
XN4 yi CLK c VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
* output buffer (buf_1's stages): Y moves only once yi crosses XNO1/XPO1's threshold
XNO1 yb yi VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPO1 yb yi VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
XNO2 Y yb VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XPO2 Y yb VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
XN2 c NODE_1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XPK NODE_1 b k VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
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
XNR b CLKB VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP3 b NODE_1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.5 l=0.15
XN3 NODE_1 b F VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP2 yp NODE_1 VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
XPC yi CLKB yp VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
XN4 yi CLK c VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
* output buffer (buf_1's stages): Y moves only once yi crosses XNO1/XPO1's threshold
XNO1 yb yi VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPO1 yb yi VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
XNO2 Y yb VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XPO2 Y yb VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
XN2 c NODE_1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends
