* ixant12 inverters (hand-written reference netlists for LVS; X-call style with
* the kit's full model names so netgen matches Magic's extraction)
* Pin order: inputs, VGND VNB VPB VPWR, outputs.

.subckt ixant12__inv_1 A VGND VNB VPB VPWR Y
XMN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
.ends

* two fingers, drains outside, shared source
.subckt ixant12__inv_2 A VGND VNB VPB VPWR Y
XMN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN1 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
XMP1 VPWR A Y VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
.ends
