# The power nets of an ixant12 block: every cell's VPWR and VPB on VPWR, VGND and VNB on
# VGND, one voltage domain.  Sourced by block/flow/openroad.tcl and
# bench/openroad/pin_access.tcl before their power grids.
add_global_connection -net VPWR -inst_pattern {.*} -pin_pattern {^VPWR$} -power
add_global_connection -net VPWR -inst_pattern {.*} -pin_pattern {^VPB$}
add_global_connection -net VGND -inst_pattern {.*} -pin_pattern {^VGND$} -ground
add_global_connection -net VGND -inst_pattern {.*} -pin_pattern {^VNB$}
global_connect
set_voltage_domain -name CORE -power VPWR -ground VGND
