source settings.tcl
source $access_script

# LIBRARY

proc read_libraries {} {
    global tech_lef kit_lef lefs netlist top
    read_lef $tech_lef
    read_lef $kit_lef
    foreach lef $lefs {
        read_lef $lef
    }
    read_verilog $netlist
    link_design $top
}

proc core_site {} {
    foreach lib [[ord::get_db] getLibs] {
        set site [$lib findSite CoreSite]
        if {$site ne "NULL" && $site ne ""} {
            return $site
        }
    }
    error "no CoreSite in the LEFs"
}

# FIXED PLACEMENT

proc place_rows {} {
    source floorplan.tcl
    set block [ord::get_db_block]
    $block setDieArea [odb::new_Rect {*}$die_area]
    set site [core_site]
    foreach row $rows {
        lassign $row name x y orient count
        odb::dbRow_create $block $name $site $x $y $orient HORIZONTAL $count [$site getWidth]
    }
    foreach placement $placements {
        lassign $placement name orient x y
        set inst [$block findInst $name]
        if {$inst eq "NULL" || $inst eq ""} {
            error "no instance $name in the netlist"
        }
        $inst setOrient $orient
        $inst setLocation $x $y
        $inst setPlacementStatus FIRM
    }
}

proc connect_supplies {} {
    add_global_connection -net VDD -pin_pattern {^VDD$} -power
    add_global_connection -net VSS -pin_pattern {^VSS$} -ground
    global_connect
}

# ROUTING

# The report is written even when pin access fails, so that the checker can place each pin that a
# DRT-0073 names.
proc access_pins {} {
    global ours
    set failed [catch {pin_access} message]
    write_access_report access.rpt $ours
    if {$failed} {
        error "pin access failed: $message"
    }
}

proc route {} {
    global_route -congestion_report_file congestion.rpt
    detailed_route -output_drc drc.rpt -no_pin_access -verbose 1
}

# FLOW

set_thread_count $threads
read_libraries
place_rows
source $platform/make_tracks.tcl
connect_supplies
source $platform/fastroute.tcl
access_pins
route
