source settings.tcl

# LIBRARY

proc read_libraries {} {
    global tech_lef kit_lef lefs liberty netlist top
    read_lef $tech_lef
    read_lef $kit_lef
    foreach lef $lefs {
        read_lef $lef
    }
    foreach file $liberty {
        read_liberty $file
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

# BLOCK

# The netlist ties RESET_B of the input latches to 1'b1; a tie cell drives it, as after synthesis.
proc floorplan_block {} {
    global platform utilization core_space
    insert_tiecells sg13g2_tiehi/L_HI
    initialize_floorplan -utilization $utilization -aspect_ratio 1 -core_space $core_space \
        -site CoreSite
    source $platform/make_tracks.tcl
    source $platform/tapcell.tcl
    source $platform/pdn.tcl
    pdngen
}

# The ports are placed once the cells have somewhere to be, then the cells again.
proc place_block {} {
    global density io_layers
    global_placement -skip_io -density $density
    place_pins -hor_layers [dict get $io_layers horizontal] -ver_layers [dict get $io_layers vertical]
    global_placement -density $density
    detailed_placement
}

proc clock_tree {} {
    global platform clock_port clock_period
    create_clock -name clock -period $clock_period [get_ports $clock_port]
    source $platform/setRC.tcl
    set buffers [lmap cell [get_lib_cells sg13g2_buf_*] {get_name $cell}]
    clock_tree_synthesis -buf_list $buffers -dont_use_dummy_load
    detailed_placement

    # the tree's buffers take the supply connections that pdn.tcl made
    global_connect
}

# ACCESS REPORT

# One line per signal pin of every instance of ours: instance, cell, orientation, lower left corner
# in nm, pin and its number of preferred access points.
proc write_access_report {file} {
    global ours
    set channel [open $file w]
    puts $channel "# instance cell orient x y pin preferred"
    foreach inst [[ord::get_db_block] getInsts] {
        set cell [[$inst getMaster] getName]
        if {$cell ni $ours} {
            continue
        }
        set orient [dict get {R0 N MX FS MY FN R180 S} [$inst getOrient]]
        lassign [$inst getLocation] x y
        foreach iterm [$inst getITerms] {
            if {[$iterm getSigType] in {POWER GROUND}} {
                continue
            }
            puts $channel [join [list [$inst getName] $cell $orient $x $y [[$iterm getMTerm] getName] \
                [llength [$iterm getPrefAccessPoints]]]]
        }
    }
    close $channel
}

# ROUTING

# The report is written even when pin access fails, so that the checker can place each pin that a
# DRT-0073 names.
proc access_pins {} {
    set failed [catch {pin_access} message]
    write_access_report access.rpt
    if {$failed} {
        error "pin access failed: $message"
    }
}

proc route {} {
    global_route -congestion_report_file congestion.rpt
    detailed_route -output_drc drc.rpt -no_pin_access -verbose 1
}

# FLOWS

set_thread_count $threads
read_libraries
switch $flow {
    rows {
        place_rows
        source $platform/make_tracks.tcl
        connect_supplies
    }
    block {
        floorplan_block
        place_block
        clock_tree
    }
    default {
        error "unknown flow $flow"
    }
}
source $platform/fastroute.tcl
access_pins
route
