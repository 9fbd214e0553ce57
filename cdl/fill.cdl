* ixant12 fill cells: rails and nwell only.
.subckt ixant12__fill_1 VGND VNB VPB VPWR
.ends
.subckt ixant12__fill_2 VGND VNB VPB VPWR
.ends
.subckt ixant12__fill_4 VGND VNB VPB VPWR
.ends
.subckt ixant12__fill_8 VGND VNB VPB VPWR
.ends
