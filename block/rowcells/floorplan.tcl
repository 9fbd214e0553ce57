# ixant12_rowcells floorplan, read by block/flow/openroad.tcl: core size in sites and rows,
# margins, placement density, power straps and the port positions.
set core_sites 64           ;# 29.44 um: two tap distances per row
set core_rows 4
set margin_sites 10         ;# 4.6 um on the left and right
set margin_rows 1           ;# 4.08 um below and above
set density 0.6
set strap_pitch 13.80       ;# met4 VPWR/VGND pair pitch (um)
set strap_offset 3.68

# ports on met3 at the left (inputs) and right (outputs) die edges, on met3 tracks (0.68 um pitch)
proc place_io_pins {} {
    global cx0 cx1 cy0 site_w row_h
    set die_x1 [expr {$cx1 + $cx0}]
    set y 5.78
    foreach p {a b c d} {
        place_pin -pin_name $p -layer met3 -location [list 0.5 $y] -pin_size {1.0 0.3} -force_to_die_boundary
        set y [expr {$y + 2.72}]
    }
    set y 5.10
    foreach p {y_chain y_fan0 y_fan1 y_fan2 y_fan3 y_tree0 y_tree1 y_tree2 y_tree3 y_leaf0 y_leaf1 y_leaf2 y_leaf3 y_hi y_lo} {
        place_pin -pin_name $p -layer met3 -location [list [expr {$die_x1 - 0.5}] $y] -pin_size {1.0 0.3} -force_to_die_boundary
        set y [expr {$y + 1.36}]
    }
}
