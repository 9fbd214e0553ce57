# ixant12 pin-access bench (issue 2): place every signal cell in N/FN (R0 rows)
# and FS/S (MX rows), connect every pin, route, report DRT violations.
# Environment: TECH_LEF, CELL_LEF, LIBERTY (the tt Liberty), BENCH_DIR (pa_top.v, placement.tcl,
# design.json written by gen_design.py), OUT_DIR, CORE_SITES, N_ROWS.
# Called by tests/5_block/test_openroad.py; all output goes to $OUT_DIR.

set out $::env(OUT_DIR)
set bench $::env(BENCH_DIR)
set site_w 0.46
set row_h 4.08

read_lef $::env(TECH_LEF)
read_lef $::env(CELL_LEF)
read_liberty $::env(LIBERTY)
read_verilog $bench/pa_top.v
link_design pa_top

# ---- floorplan: core at (10 sites, 1 row) from the die corner
set cx0 [expr {10 * $site_w}]
set cy0 $row_h
set cx1 [expr {$cx0 + $::env(CORE_SITES) * $site_w}]
set cy1 [expr {$cy0 + $::env(N_ROWS) * $row_h}]
set dx1 [expr {$cx1 + 10 * $site_w}]
set dy1 [expr {$cy1 + $row_h}]
initialize_floorplan -site ixant12 -die_area "0 0 $dx1 $dy1" -core_area "$cx0 $cy0 $cx1 $cy1"

source [file join [file dirname [info script]] .. .. block flow tracks.tcl]

# ---- rows: sorted bottom-up; must alternate R0 / MX
set block [ord::get_db_block]
set rows [lsort -command {apply {{a b} {
    expr {[lindex [$a getOrigin] 1] - [lindex [$b getOrigin] 1]}}}} [$block getRows]]
if {[llength $rows] != $::env(N_ROWS)} {
    error "BENCH: expected $::env(N_ROWS) rows, got [llength $rows]"
}
set i 0
foreach r $rows {
    set want [expr {$i % 2 ? "MX" : "R0"}]
    if {[$r getOrient] ne $want} { error "BENCH: row $i is [$r getOrient], expected $want" }
    incr i
}

# place_at inst row site flip: flip=0 -> row orientation (R0 / MX),
# flip=1 -> mirrored about the cell's vertical axis (MY / R180)
proc place_at {name row site flip} {
    global rows block
    set r [lindex $rows $row]
    lassign [$r getOrigin] ox oy
    set inst [$block findInst $name]
    if {$inst eq "NULL"} { error "BENCH: no instance $name" }
    set ro [$r getOrient]
    if {$flip} { set o [expr {$ro eq "R0" ? "MY" : "R180"}] } else { set o $ro }
    set sw [[$r getSite] getWidth]
    $inst setOrient $o
    $inst setLocation [expr {$ox + $site * $sw}] $oy
    $inst setPlacementStatus FIRM
}
source $bench/placement.tcl

# IO pins first (check_placement warns about unplaced BTerms otherwise)
place_pins -hor_layers met3 -ver_layers met2

filler_placement {ixant12__fill_8 ixant12__fill_4 ixant12__fill_2 ixant12__fill_1}
check_placement -verbose

# ---- power: global connections + met1 followpins (no straps)
source [file join [file dirname [info script]] .. .. block flow power_nets.tcl]
define_pdn_grid -name grid -voltage_domains CORE
add_pdn_stripe -grid grid -layer met1 -width 0.48 -pitch 8.16 -offset 0 -followpins
pdngen

# ---- routing
set_routing_layers -signal met1-met4
global_route -verbose
detailed_route \
    -output_drc $out/drt.rpt -verbose 1 -droute_end_iter 64

write_def $out/pa_top.def
write_db $out/pa_top.odb

# per-instance orientation, for the test
set f [open $out/orients.txt w]
foreach inst [$block getInsts] {
    puts $f "[$inst getName] [[$inst getMaster] getName] [$inst getOrient] [$inst getPlacementStatus]"
}
close $f
puts "BENCH: done"
exit
