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
