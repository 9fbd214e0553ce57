* ixant12 Brent-Kung "o" cells in ANT form: hand-written LVS reference netlists
* (X-call style, full model names, w/l in um).  Pin order: data inputs, CLK,
* VGND VNB VPB VPWR, outputs.
*
* The "o" operator (eq. (1) of Wang et al., "A 1.25 GHz 32-bit tree-structured
* CLA using modified ANT logic", Fig. 5):
*     (GO, PO) = (GH, PH) o (GL, PL) = (GH + GL.PH, PL.PH)
* GH/PH = (g^_in, p^_in), the more significant group; GL/PL = (g_in, p_in).
* Two ANT blocks sharing CLK (and the PH input); each is the block of
* cdl/ant.cdl (topology in ixant/cells/README_ant.md), suffix _G / _P:
*   P1  na  CLK VPWR   precharges node a while CLK = 0 (two fingers, XP1/XP1B)
*   NB  na .. nx       N-block
*   N1  nx  CLK VGND   evaluation footer
*   P2  out na  VPWR   output pull-up
*   N4  out CLK nb     clocked pull-down switch
*   N2  nb  na  VGND   output pull-down
*   P3  nb  na  VPWR   feedback pair (P3 high-Vt)
*   N3  na  nb  VGND
* G half N-block: GH from na_g to nx_g in parallel with GL (na_g - m1_g) in
* series with PH (m1_g - nx_g)  ->  GO = GH + GL.PH   (paper: 7 + 3 = 10)
* P half N-block: PL (na_p - m1_p) in series with PH (m1_p - nx_p)
*                                                    ->  PO = PL.PH   (paper: 7 + 2 = 9)
* Layout order (ixant/cells/ocell.py): the P half mirrored on the left, the G
* half on the right; both footers N1 meet in the middle, next to the two PH
* gates.
*
* Sizes: the ANT block's (cdl/ant.cdl, README_ant.md) for the 1x cells.  2x
* (anto_2, sized for FO4): P2 as two 1.26/0.17 fingers (XP2 + XP2B, the rise
* drive doubled), N2 = N4 0.70/0.15 (from 0.55; 0.76 left the extracted race
* margin at -0.1 ps at ss -40 C, 1.10 = 2x made it -15 ps even in the schematic);
* N-block, N1, P1, P3, N3 as 1x (README_ant.md, "o" cells).

* (GO, PO) = (GH + GL.PH, PL.PH), 1x: 19 transistors (paper: 19), 21 drawn
.subckt ixant12__anto_1 GH GL PH PL CLK VGND VNB VPB VPWR GO PO
XP1_G na_g CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
XP1B_G VPWR CLK na_g VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
XP2_G GO na_g VPWR VPB sky130_fd_pr__pfet_01v8 w=1.26 l=0.17
XP3_G nb_g na_g VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XN1_G nx_g CLK VGND VNB sky130_fd_pr__nfet_01v8 w=1.26 l=0.15
XN2_G nb_g na_g VGND VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
XN3_G na_g nb_g VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=1
XN4_G GO CLK nb_g VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
XNGH_G na_g GH nx_g VNB sky130_fd_pr__nfet_01v8 w=1.26 l=0.15
XNGL_G na_g GL m1_g VNB sky130_fd_pr__nfet_01v8 w=1.26 l=0.15
XNPH_G m1_g PH nx_g VNB sky130_fd_pr__nfet_01v8 w=1.26 l=0.15
XP1_P na_p CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
XP1B_P VPWR CLK na_p VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
XP2_P PO na_p VPWR VPB sky130_fd_pr__pfet_01v8 w=1.26 l=0.17
XP3_P nb_p na_p VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XN1_P nx_p CLK VGND VNB sky130_fd_pr__nfet_01v8 w=1.26 l=0.15
XN2_P nb_p na_p VGND VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
XN3_P na_p nb_p VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=1
XN4_P PO CLK nb_p VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
XNPL_P na_p PL m1_p VNB sky130_fd_pr__nfet_01v8 w=1.26 l=0.15
XNPH_P m1_p PH nx_p VNB sky130_fd_pr__nfet_01v8 w=1.26 l=0.15
.ends

* (GO, PO) = (GH + GL.PH, PL.PH), 2x: 19 transistors (paper: 19), 23 drawn (P2 as two fingers)
.subckt ixant12__anto_2 GH GL PH PL CLK VGND VNB VPB VPWR GO PO
XP1_G na_g CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
XP1B_G VPWR CLK na_g VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
XP2_G GO na_g VPWR VPB sky130_fd_pr__pfet_01v8 w=1.26 l=0.17
XP2B_G GO na_g VPWR VPB sky130_fd_pr__pfet_01v8 w=1.26 l=0.17
XP3_G nb_g na_g VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XN1_G nx_g CLK VGND VNB sky130_fd_pr__nfet_01v8 w=1.26 l=0.15
XN2_G nb_g na_g VGND VNB sky130_fd_pr__nfet_01v8 w=0.70 l=0.15
XN3_G na_g nb_g VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=1
XN4_G GO CLK nb_g VNB sky130_fd_pr__nfet_01v8 w=0.70 l=0.15
XNGH_G na_g GH nx_g VNB sky130_fd_pr__nfet_01v8 w=1.26 l=0.15
XNGL_G na_g GL m1_g VNB sky130_fd_pr__nfet_01v8 w=1.26 l=0.15
XNPH_G m1_g PH nx_g VNB sky130_fd_pr__nfet_01v8 w=1.26 l=0.15
XP1_P na_p CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
XP1B_P VPWR CLK na_p VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
XP2_P PO na_p VPWR VPB sky130_fd_pr__pfet_01v8 w=1.26 l=0.17
XP2B_P PO na_p VPWR VPB sky130_fd_pr__pfet_01v8 w=1.26 l=0.17
XP3_P nb_p na_p VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XN1_P nx_p CLK VGND VNB sky130_fd_pr__nfet_01v8 w=1.26 l=0.15
XN2_P nb_p na_p VGND VNB sky130_fd_pr__nfet_01v8 w=0.70 l=0.15
XN3_P na_p nb_p VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=1
XN4_P PO CLK nb_p VNB sky130_fd_pr__nfet_01v8 w=0.70 l=0.15
XNPL_P na_p PL m1_p VNB sky130_fd_pr__nfet_01v8 w=1.26 l=0.15
XNPH_P m1_p PH nx_p VNB sky130_fd_pr__nfet_01v8 w=1.26 l=0.15
.ends

* GO = GH + GL.PH only (tree positions whose P output is unused, as the paper
* removes them to reach eq. (4)): 10 transistors (paper: 10), 11 drawn
.subckt ixant12__antog_1 GH GL PH CLK VGND VNB VPB VPWR GO
XP1_G na_g CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
XP1B_G VPWR CLK na_g VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
XP2_G GO na_g VPWR VPB sky130_fd_pr__pfet_01v8 w=1.26 l=0.17
XP3_G nb_g na_g VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XN1_G nx_g CLK VGND VNB sky130_fd_pr__nfet_01v8 w=1.26 l=0.15
XN2_G nb_g na_g VGND VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
XN3_G na_g nb_g VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=1
XN4_G GO CLK nb_g VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
XNGH_G na_g GH nx_g VNB sky130_fd_pr__nfet_01v8 w=1.26 l=0.15
XNGL_G na_g GL m1_g VNB sky130_fd_pr__nfet_01v8 w=1.26 l=0.15
XNPH_G m1_g PH nx_g VNB sky130_fd_pr__nfet_01v8 w=1.26 l=0.15
.ends
