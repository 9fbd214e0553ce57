* Damaged CDL for tests/2_cell_drc_lvs/test_check_garbled.py: it has no
* .subckt ixant12__inv_1 (the cell the test compares), only a subcircuit of
* another name with the same devices.  The comment lines matter: netgen 1.5.321
* read a .cdl file that starts with ".subckt" as "don't know type of file".
.subckt ixant12__inv_1_other A VGND VNB VPB VPWR Y
XMN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
.ends
