# ixant12 block flow, OpenROAD part: floorplan on SITE ixant12, tracks, taps, pins,
# power grid, placement, decap and fill spacers, global and detailed routing, and the
# routed views (DEF, powered Verilog, Verilog, ODB).  Parasitics and timing: block/flow/signoff.tcl.
#
# Run by ixant/flow/openroad.py, which sets the environment:
#   TECH_LEF CELL_LEF LIBERTY     the kit's tech LEF, lib/ixant12.lef, the tt Liberty
#   DESIGN VERILOG SDC            top module, its netlist, its constraints
#   FLOORPLAN                     the design's floorplan.tcl (sets core_sites, core_rows,
#                                 margin_sites, margin_rows, density, strap_pitch,
#                                 strap_offset and the proc place_io_pins)
#   TAP_DISTANCE                  um between taps (ixant.rows.TAP_DISTANCE_UM, README "Tap spacing")
#   SITE_W ROW_H                  um (ixant.template)
#   OUT                           the run folder; every output goes there
# The script ends with "FLOW: done"; any Tcl error stops it before that line.

set out $::env(OUT)
set design $::env(DESIGN)

read_lef $::env(TECH_LEF)
read_lef $::env(CELL_LEF)
read_liberty $::env(LIBERTY)
read_verilog $::env(VERILOG)
link_design $design
read_sdc $::env(SDC)
source $::env(FLOORPLAN)

# ---- floorplan: the core is core_sites x core_rows, with a margin around it
set site_w $::env(SITE_W)
set row_h $::env(ROW_H)
set cx0 [expr {$margin_sites * $site_w}]
set cy0 [expr {$margin_rows * $row_h}]
set cx1 [expr {$cx0 + $core_sites * $site_w}]
set cy1 [expr {$cy0 + $core_rows * $row_h}]
initialize_floorplan -site ixant12 \
    -die_area "0 0 [expr {$cx1 + $cx0}] [expr {$cy1 + $cy0}]" -core_area "$cx0 $cy0 $cx1 $cy1"

source [file join [file dirname [info script]] tracks.tcl]

# ---- taps at the derived spacing
tapcell -distance $::env(TAP_DISTANCE) -tapcell_master ixant12__tap_1

# ---- pins: the design places its own (fixed positions, so that a run is repeatable)
place_io_pins

# ---- power: met1 rails on every row edge joined by met4 straps; the straps are the pins
source [file join [file dirname [info script]] power_nets.tcl]
define_pdn_grid -name grid -voltage_domains CORE -pins met4
add_pdn_stripe -grid grid -layer met1 -width 0.48 -pitch [expr {2 * $row_h}] -offset 0 -followpins
add_pdn_stripe -grid grid -layer met4 -width 1.60 -pitch $strap_pitch -offset $strap_offset
add_pdn_connect -grid grid -layers {met1 met4}
pdngen

# ---- placement
global_placement -density $density -skip_io
detailed_placement
check_placement -verbose

# ---- spacers: every free gap of a row is filled, the gaps counted row by row from the
# bottom-left: the even ones with decaps (decap_8, then decap_4) and the odd ones with
# fill (fill_8, fill_4), and what is left of either with fill_2 and fill_1.  (OpenROAD's
# insert_decap places decaps by IR drop, which needs a power analysis this flow does not
# run; filler_placement takes the first master of a width, so decap would win over fill.)
proc place_spacers {} {
    set block [ord::get_db_block]
    set db [ord::get_db]
    set decap {ixant12__decap_8 ixant12__decap_4 ixant12__fill_2 ixant12__fill_1}
    set fill {ixant12__fill_8 ixant12__fill_4 ixant12__fill_2 ixant12__fill_1}
    set rows [lsort -command {apply {{a b} {
        expr {[lindex [$a getOrigin] 1] - [lindex [$b getOrigin] 1]}}}} [$block getRows]]
    set gap 0
    set n 0
    foreach r $rows {
        lassign [$r getOrigin] ox oy
        set sw [[$r getSite] getWidth]
        set used {}
        foreach inst [$block getInsts] {
            set bb [$inst getBBox]
            if {[$bb yMin] == $oy} {
                lappend used [list [expr {([$bb xMin] - $ox) / $sw}] [expr {([$bb xMax] - $ox) / $sw}]]
            }
        }
        lappend used [list [$r getSiteCount] [$r getSiteCount]]
        set s 0
        foreach u [lsort -integer -index 0 $used] {
            lassign $u a b
            if {$a > $s} {
                set len [expr {$a - $s}]
                foreach name [expr {$gap % 2 ? $fill : $decap}] {
                    set m [$db findMaster $name]
                    set w [expr {[$m getWidth] / $sw}]
                    while {$len >= $w} {
                        set inst [odb::dbInst_create $block $m SPACER_$n]
                        $inst setOrient [$r getOrient]
                        $inst setLocation [expr {$ox + $s * $sw}] $oy
                        $inst setPlacementStatus FIRM
                        incr n
                        incr s $w
                        incr len -$w
                    }
                }
                incr gap
            }
            if {$b > $s} { set s $b }
        }
    }
    puts "FLOW: placed $n spacer cells in $gap gaps"
}
place_spacers
global_connect
check_placement -verbose

# ---- routing
set_routing_layers -signal met1-met4
global_route -verbose
detailed_route -output_drc $out/drt.rpt -verbose 1 -droute_end_iter 64

write_def $out/$design.def
write_verilog $out/$design.v
write_verilog -include_pwr_gnd $out/$design.pwr.v
write_db $out/$design.odb
puts "FLOW: done"
