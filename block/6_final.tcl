source [file join [file dirname [info script]] load.tcl]

load_stage 5_fill.odb

# VIEWS
# OpenRCX orders each net's wire anew and drops the router's patches from it, so every view is
# written before the extraction.
write_db 6_final.odb
write_def 6_final.def
write_verilog 6_final.v

# PARASITICS
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $rcx_rules
write_spef 6_final.spef

# REPORT
# one line a figure, read by the flow's report
set block [ord::get_db_block]
set counts [dict create]
foreach inst [$block getInsts] {
    dict incr counts [[$inst getMaster] getName]
}
set report [open final.rpt w]
dict for {master count} $counts {
    puts $report "instances $master $count"
}
set die [$block getDieArea]
set core [$block getCoreArea]
set unit [$block getDefUnits]
puts $report [format "die %.2f %.2f" [expr {[$die dx] / double($unit)}] [expr {[$die dy] / double($unit)}]]
puts $report [format "core %.2f %.2f" [expr {[$core dx] / double($unit)}] [expr {[$core dy] / double($unit)}]]
close $report
report_design_area
