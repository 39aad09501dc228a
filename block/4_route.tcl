source [file join [file dirname [info script]] load.tcl]
source $access_script

load_stage 3_cts.odb
source $platform/fastroute.tcl
global_route -congestion_report_file congestion.rpt

# the report is written before a failure, so that the checker can place each pin a DRT-0073 names
set failed [catch {pin_access} message]
write_access_report access.rpt $ours
if {$failed} {
    error "pin access failed: $message"
}
detailed_route -output_drc drc.rpt -no_pin_access -verbose 1
check_antennas -report_file antenna.rpt

write_db 4_route.odb
