* ixant12 buffers (hand-written LVS reference)

* two inverters sharing the source region; first stage 0.42/0.64, second 0.65/1.0
.subckt ixant12__buf_1 A VGND VNB VPB VPWR X
XMN1 n1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP1 n1 A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
XMN2 X n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP2 X n1 VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
.ends

* 1x stage (0.65/1.0) driving a two-finger 2x stage
.subckt ixant12__buf_2 A VGND VNB VPB VPWR X
XMN1 n1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP1 n1 A VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
XMN2 X n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN3 VGND n1 X VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP2 X n1 VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
XMP3 VPWR n1 X VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
.ends

* clock buffer, the leaf of the ANT cells' clock tree (issue 16).  Output stage: five
* fingers of 0.58 / 1.45 (2.90 / 7.25 um in all): 1.45 um is the widest PMOS of the
* p band (2.39 .. 3.845 um), and four such fingers cannot meet both aims below (with
* 4 x 0.65 N the ss 100 C limit is met with 9 pins but tt rise / fall is 104 / 86 ps;
* with 4 x 0.55 N tt is balanced but ss 100 C falls in 155 ps with 8 pins; first stage
* 0.65 / 1.4 in both: reports/clkbuf_leaf.md, "Sizing runs").  Aims: 8 ANT
* CLK pins (6.03 fF each) + 17 fF of wire with the slower 20-80 % edge within the ANT
* cells' 150 ps clock-slew limit at ss 100 C 1.6 V (reports/ant_margins.md section 2),
* and rise / fall balanced at tt (slews 90 / 83 ps, delays 178 / 183 ps with 8 pins).
* First stage 0.55 / 1.45: its P / N ratio (2.6) evens the two delays (n1 rising drives
* the output stage's 10 um of gate).  Measured pins per leaf: reports/clkbuf_leaf.md.
.subckt ixant12__clkbuf_4 A VGND VNB VPB VPWR X
XMN1 n1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
XMP1 n1 A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.45 l=0.15
XMN2 X n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.58 l=0.15
XMN3 X n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.58 l=0.15
XMN4 X n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.58 l=0.15
XMN5 X n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.58 l=0.15
XMN6 X n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.58 l=0.15
XMP2 X n1 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.45 l=0.15
XMP3 X n1 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.45 l=0.15
XMP4 X n1 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.45 l=0.15
XMP5 X n1 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.45 l=0.15
XMP6 X n1 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.45 l=0.15
.ends
