* ixant12 tie cells (hand-written LVS reference).  No gate sits on a rail.

* NMOS diode holds n1 low; the PMOS it turns on drives HI
.subckt ixant12__tiehi_1 VGND VNB VPB VPWR HI
XMD n1 n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP HI n1 VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
.ends

* PMOS diode holds n1 high; the NMOS it turns on drives LO
.subckt ixant12__tielo_1 VGND VNB VPB VPWR LO
XMD n1 n1 VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
XMN LO n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends
