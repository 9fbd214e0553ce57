* ixant12 ANT (all-N-transistor) dynamic cells: hand-written LVS reference
* netlists (X-call style, full model names, w/l in um).  Pin order: data
* inputs, CLK, VGND VNB VPB VPWR, output.
*
* The ANT block (reading of Fig. 1 of Wang et al., "A 1.25 GHz 32-bit
* tree-structured CLA using modified ANT logic"; argument in
* ixant/cells/README_ant.md):
*   P1  na  CLK VPWR   precharges node a while CLK = 0
*   NB  na .. nx       N-block (the cell's function) from a to the footer node
*   N1  nx  CLK VGND   evaluation footer
*   P2  out na  VPWR   output pull-up: on once a has fallen
*   N4  out CLK nb     clocked pull-down switch: isolates the output while CLK = 0
*   N2  nb  na  VGND   output pull-down: on while a stays high
*   P3  nb  na  VPWR   feedback pair: P3 charges b when a falls ("P3 will be on
*   N3  na  nb  VGND   such that the gate of N3 will be charged") and N3 then
*                      discharges a ("another fast discharging path")
* Internal nets: na = node a, nb = node b, nx = footer node, m1/m2 = stack nodes.
*
* Sizes (SKY130, from the ngspice benches in bench/ant/, README_ant.md):
*   N-block 1.26/0.15 and N1 1.26/0.15 (a must fall fast), N2 = N4 0.55/0.15
*   (weaker than the N-block path: race margin; maj3 0.47/0.15), N3 0.42/1.0 (long: P1 must win
*   the precharge fight against it at ss -40 C), P1 2 x 1.0/0.15 (two fingers:
*   the precharge fight and the precharge time), P2 1.26/0.17 (L 0.17: its off-leakage
*   limits the held 0 at ff 100 C),
*   P3 0.42/0.15 high-Vt (passes every margin bench; P1 high-Vt does not).

* g = A.B   (paper Fig. 2(a): 7 + 2 = 9 transistors; P1 drawn as two fingers)
.subckt ixant12__antand2_1 A B CLK VGND VNB VPB VPWR X
XP1 na CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
XP1B VPWR CLK na VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
XP2 X na VPWR VPB sky130_fd_pr__pfet_01v8 w=1.26 l=0.17
XP3 nb na VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XN1 nx CLK VGND VNB sky130_fd_pr__nfet_01v8 w=1.26 l=0.15
XN2 nb na VGND VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
XN3 na nb VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=1
XN4 X CLK nb VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
XNA na A m1 VNB sky130_fd_pr__nfet_01v8 w=1.26 l=0.15
XNB m1 B nx VNB sky130_fd_pr__nfet_01v8 w=1.26 l=0.15
.ends

* g0 = A.B + CIN.(A + B)   (paper Fig. 2(b): 7 + 5 = 12 transistors)
.subckt ixant12__antmaj3_1 A B CIN CLK VGND VNB VPB VPWR X
XP1 na CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
XP1B VPWR CLK na VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
XP2 X na VPWR VPB sky130_fd_pr__pfet_01v8 w=1.26 l=0.17
XP3 nb na VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XN1 nx CLK VGND VNB sky130_fd_pr__nfet_01v8 w=1.26 l=0.15
XN2 nb na VGND VNB sky130_fd_pr__nfet_01v8 w=0.47 l=0.15
XN3 na nb VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=1
XN4 X CLK nb VNB sky130_fd_pr__nfet_01v8 w=0.47 l=0.15
XNA1 na A m1 VNB sky130_fd_pr__nfet_01v8 w=1.26 l=0.15
XNB1 m1 B nx VNB sky130_fd_pr__nfet_01v8 w=1.26 l=0.15
XNC na CIN m2 VNB sky130_fd_pr__nfet_01v8 w=1.26 l=0.15
XNA2 m2 A nx VNB sky130_fd_pr__nfet_01v8 w=1.26 l=0.15
XNB2 m2 B nx VNB sky130_fd_pr__nfet_01v8 w=1.26 l=0.15
.ends

* p = A xor B = A.B_N + A_N.B; complements from ixant12__inv_1 outside the cell
* (paper Fig. 3: 7 + 4 = 11 transistors)
.subckt ixant12__antxor2_1 A A_N B B_N CLK VGND VNB VPB VPWR X
XP1 na CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
XP1B VPWR CLK na VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
XP2 X na VPWR VPB sky130_fd_pr__pfet_01v8 w=1.26 l=0.17
XP3 nb na VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XN1 nx CLK VGND VNB sky130_fd_pr__nfet_01v8 w=1.26 l=0.15
XN2 nb na VGND VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
XN3 na nb VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=1
XN4 X CLK nb VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
XNA na A m1 VNB sky130_fd_pr__nfet_01v8 w=1.26 l=0.15
XNBN m1 B_N nx VNB sky130_fd_pr__nfet_01v8 w=1.26 l=0.15
XNAN na A_N m2 VNB sky130_fd_pr__nfet_01v8 w=1.26 l=0.15
XNB m2 B nx VNB sky130_fd_pr__nfet_01v8 w=1.26 l=0.15
.ends

* S = C xor P = C.P_N + C_N.P, fed by the inverted carry C_N (and C) and by
* P/P_N (paper Fig. 4: 7 + 4 = 11 transistors)
.subckt ixant12__antsum_1 C C_N P P_N CLK VGND VNB VPB VPWR S
XP1 na CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
XP1B VPWR CLK na VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
XP2 S na VPWR VPB sky130_fd_pr__pfet_01v8 w=1.26 l=0.17
XP3 nb na VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XN1 nx CLK VGND VNB sky130_fd_pr__nfet_01v8 w=1.26 l=0.15
XN2 nb na VGND VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
XN3 na nb VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=1
XN4 S CLK nb VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
XNC na C m1 VNB sky130_fd_pr__nfet_01v8 w=1.26 l=0.15
XNPN m1 P_N nx VNB sky130_fd_pr__nfet_01v8 w=1.26 l=0.15
XNCN na C_N m2 VNB sky130_fd_pr__nfet_01v8 w=1.26 l=0.15
XNP m2 P nx VNB sky130_fd_pr__nfet_01v8 w=1.26 l=0.15
.ends

* 2x output stage (sized for 5 ANT inputs + 10 fF of wire on the output: the held 1
* against the receivers' gate coupling, README_ant.md "2x cells"): P2 as two 1.26/0.17
* fingers (XP2 + XP2B), N2 0.76/0.15 (the widest under N2's na pad) and N4 1.26/0.15 (the
* widest under the 2x stage's CLK pad): with N2 = N4 = 0.76 the extracted cells' evaluated 0
* was still above 0.1 VDD at ss 100 C; every other device as the 1x cell.
* p = A xor B, 2x: 11 transistors as the paper counts them (P1 and P2 one device each), 13 drawn
.subckt ixant12__antxor2_2 A A_N B B_N CLK VGND VNB VPB VPWR X
XP1 na CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
XP1B VPWR CLK na VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
XP2 X na VPWR VPB sky130_fd_pr__pfet_01v8 w=1.26 l=0.17
XP2B X na VPWR VPB sky130_fd_pr__pfet_01v8 w=1.26 l=0.17
XP3 nb na VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XN1 nx CLK VGND VNB sky130_fd_pr__nfet_01v8 w=1.26 l=0.15
XN2 nb na VGND VNB sky130_fd_pr__nfet_01v8 w=0.76 l=0.15
XN3 na nb VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=1
XN4 X CLK nb VNB sky130_fd_pr__nfet_01v8 w=1.26 l=0.15
XNA na A m1 VNB sky130_fd_pr__nfet_01v8 w=1.26 l=0.15
XNBN m1 B_N nx VNB sky130_fd_pr__nfet_01v8 w=1.26 l=0.15
XNAN na A_N m2 VNB sky130_fd_pr__nfet_01v8 w=1.26 l=0.15
XNB m2 B nx VNB sky130_fd_pr__nfet_01v8 w=1.26 l=0.15
.ends

* g0 = A.B + CIN.(A + B), 2x: 12 transistors as the paper counts them, 14 drawn
.subckt ixant12__antmaj3_2 A B CIN CLK VGND VNB VPB VPWR X
XP1 na CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
XP1B VPWR CLK na VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
XP2 X na VPWR VPB sky130_fd_pr__pfet_01v8 w=1.26 l=0.17
XP2B X na VPWR VPB sky130_fd_pr__pfet_01v8 w=1.26 l=0.17
XP3 nb na VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XN1 nx CLK VGND VNB sky130_fd_pr__nfet_01v8 w=1.26 l=0.15
XN2 nb na VGND VNB sky130_fd_pr__nfet_01v8 w=0.76 l=0.15
XN3 na nb VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=1
XN4 X CLK nb VNB sky130_fd_pr__nfet_01v8 w=1.26 l=0.15
XNA1 na A m1 VNB sky130_fd_pr__nfet_01v8 w=1.26 l=0.15
XNB1 m1 B nx VNB sky130_fd_pr__nfet_01v8 w=1.26 l=0.15
XNC na CIN m2 VNB sky130_fd_pr__nfet_01v8 w=1.26 l=0.15
XNA2 m2 A nx VNB sky130_fd_pr__nfet_01v8 w=1.26 l=0.15
XNB2 m2 B nx VNB sky130_fd_pr__nfet_01v8 w=1.26 l=0.15
.ends
