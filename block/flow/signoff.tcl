# ixant12 block flow, sign-off part: parasitics of the routed design by OpenRCX at each
# corner (block/flow/corners.tcl), then OpenSTA (OpenROAD's timer, which knows the power
# nets from the database) at each corner with our Liberty and those parasitics.
#
# Run by ixant/flow/openroad.py, which sets the environment:
#   ODB SDC        the routed database (block/flow/openroad.tcl) and the design's constraints
#   LIB_DIR        the folder of ixant12__<corner>.lib
#   RCX_DIR        the kit's folder of rules.openrcx.sky130A.<min|nom|max>.spef_extractor
#   OUT            the run folder: <corner>.spef, applied.sdc and this script's log
# Each corner prints "SIGNOFF: corner <corner> liberty <file> rules <file> spef <file>",
# then under "SIGNOFF: timing <corner>" its worst setup and hold paths and the pin with
# the least slack to its max slew and to its max capacitance; the script ends with
# "SIGNOFF: done".
source [file join [file dirname [info script]] corners.tcl]
set out $::env(OUT)
set names [dict keys $signoff_corners]

define_corners {*}$names
foreach c $names {
    read_liberty -corner $c [file join $::env(LIB_DIR) ixant12__$c.lib]
}
read_db $::env(ODB)
read_sdc $::env(SDC)

set n 0
foreach {c rc} $signoff_corners {
    set lib [file join $::env(LIB_DIR) ixant12__$c.lib]
    set rules [file join $::env(RCX_DIR) rules.openrcx.sky130A.$rc.spef_extractor]
    define_process_corner -ext_model_index 0 X$n
    extract_parasitics -ext_model_file $rules
    write_spef $out/$c.spef
    puts "SIGNOFF: corner $c liberty $lib rules $rules spef $out/$c.spef"
    incr n
}
foreach c $names {
    read_spef -corner $c $out/$c.spef
}

report_parasitic_annotation -report_unannotated
check_setup -verbose -unconstrained_endpoints -multiple_clock -no_clock -loops -generated_clocks
foreach c $names {
    puts "SIGNOFF: timing $c"
    report_checks -scenes $c -path_delay max -format full_clock_expanded -digits 4
    report_checks -scenes $c -path_delay min -format full_clock_expanded -digits 4
    report_check_types -max_slew -max_capacitance -scenes $c -digits 4
}
write_sdc $out/applied.sdc
puts "SIGNOFF: done"
