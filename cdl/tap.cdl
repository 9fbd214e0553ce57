* ixant12 tap cell: VGND is tied to the p-substrate (VNB) and VPWR to the nwell
* (VPB) through contacted taps; no devices.
.subckt ixant12__tap_1 VGND VNB VPB VPWR
.ends
