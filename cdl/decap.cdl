* ixant12 decoupling capacitors: NMOS gate on VPWR, PMOS gate on VGND,
* source and drain on the device's own rail.  Gate lengths fill the cell
* (cells/decap.py): decap_4 one finger L = 1.0, decap_8 two fingers L = 1.22.
.subckt ixant12__decap_4 VGND VNB VPB VPWR
XMN VGND VPWR VGND VNB sky130_fd_pr__nfet_01v8 w=1 l=1
XMP VPWR VGND VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=1
.ends

.subckt ixant12__decap_8 VGND VNB VPB VPWR
XMN0 VGND VPWR VGND VNB sky130_fd_pr__nfet_01v8 w=1 l=1.22
XMN1 VGND VPWR VGND VNB sky130_fd_pr__nfet_01v8 w=1 l=1.22
XMP0 VPWR VGND VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=1.22
XMP1 VPWR VGND VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=1.22
.ends
