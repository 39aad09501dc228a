namespace eval brdyn {
    variable block_netlist block/eqsel_r1.v
    variable block_top eqsel_r1
    variable block_sdc block/eqsel_r1.sdc
    variable block_corner tt
    variable block_period 10        ;# ns, the clock tree's target
    variable block_utilization 50   ;# %
    variable block_stages {1_floorplan 2_place 3_cts 4_route 5_fill 6_final}
    variable block_fill {sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8}
    variable kit_gds {$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds}

    # Two threads, as on the smallest CI machine, so that the block routes alike everywhere.
    variable block_threads 2
    variable block_seconds 600      ;# each stage
}

# INPUTS

# The built views of every listed cell, which `views` and `char` make.
proc brdyn::block_views {} {
    variable block_corner
    set views [dict create lefs {} gds {}]
    foreach cell [library_cells] {
        foreach {kind file} [list lefs [path build lef $cell.lef] gds [path build gds $cell.gds]] {
            if {![file readable $file]} {
                fail "no [relative $file]; run views $cell first"
            }
            dict lappend views $kind $file
        }
    }
    set liberty [library_file $block_corner]
    if {![file readable $liberty]} {
        fail "no [relative $liberty]; run char of every cell first"
    }
    dict set views liberty [list [kit_library $block_corner] $liberty]
    return $views
}

# Cell names of a structural netlist's instances.
proc brdyn::netlist_cells {netlist} {
    set text [regsub -all {//[^\n]*|/\*.*?\*/} [read_file $netlist] ""]
    set cells {}
    foreach statement [split $text ";"] {
        if {[regexp {^\s*(\w+)\s+\\?\S+\s*\(} $statement -> cell]
                && $cell ni {module input output inout wire assign}} {
            lappend cells $cell
        }
    }
    if {[llength $cells] == 0} {
        fail "[relative $netlist] places no cell"
    }
    return [lsort -unique $cells]
}

# Every cell of the netlist must be ours or a macro of the kit's LEF.
proc brdyn::check_block_cells {netlist kit_lef} {
    set known [concat [library_cells] [dict keys [lef_macros $kit_lef]]]
    set unknown {}
    foreach cell [netlist_cells $netlist] {
        if {$cell ni $known} {
            lappend unknown $cell
        }
    }
    if {[llength $unknown] > 0} {
        fail "[relative $netlist] uses [join $unknown {, }], in neither the library nor the kit"
    }
}

proc brdyn::block_settings {views} {
    variable block_netlist
    variable block_top
    variable block_sdc
    variable block_period
    variable block_utilization
    variable block_fill
    variable block_threads
    set lines [list \
        [list set platform [platform_folder]] \
        [list set tech_lef [platform_file lef/sg13g2_tech.lef]] \
        [list set kit_lef [platform_file lef/sg13g2_stdcell.lef]] \
        [list set lefs [dict get $views lefs]] \
        [list set liberty [dict get $views liberty]] \
        [list set ours [library_cells]] \
        [list set netlist [path $block_netlist]] \
        [list set top $block_top] \
        [list set sdc [path $block_sdc]] \
        [list set block_period $block_period] \
        [list set access_script [path tcl openroad_access.tcl]] \
        [list set threads $block_threads] \
        [list set utilization $block_utilization] \
        [list set core_space [platform_setting CORE_MARGIN]] \
        [list set density [platform_setting PLACE_DENSITY]] \
        [list set io_horizontal [platform_setting IO_PLACER_H]] \
        [list set io_vertical [platform_setting IO_PLACER_V]] \
        [list set fill_cells $block_fill] \
        [list set rcx_rules [platform_file rcx_patterns.rules]] \
        [list set ::env(MIN_ROUTING_LAYER) [platform_setting MIN_ROUTING_LAYER]] \
        [list set ::env(MAX_ROUTING_LAYER) [platform_setting MAX_ROUTING_LAYER]]]
    return [join $lines \n]\n
}

# STAGES

# Runs one stage of block/ in the run folder under GNU time, which writes its seconds and peak
# memory; returns them as {seconds kilobytes}.
proc brdyn::block_stage {folder stage} {
    variable block_seconds
    set log [file join $folder $stage.log]
    set usage [file join $folder $stage.time]
    file delete $usage
    with_folder $folder {
        set status [catch {
            run_within $block_seconds $log [tool time] -f "%e %M" -o $usage \
                [tool openroad] -exit -no_init -no_splash [path block $stage.tcl]
        } message]
    }
    set text [read_file $log]
    if {[regexp -line {^(\[ERROR [^\]]+\]|Error:) .*$} $text error]} {
        fail "block $stage: $error ([relative $log])"
    }
    if {$status} {
        fail "block $stage: $message"
    }
    if {![file exists [file join $folder $stage.odb]]} {
        fail "block $stage wrote no $stage.odb ([relative $log])"
    }
    return [read_usage $usage $stage]
}

# Seconds and peak kilobytes as GNU time writes them with -f "%e %M", after any line of its own.
proc brdyn::read_usage {file step} {
    if {![file readable $file]
            || ![regexp {(?:^|\n)([\d.]+) (\d+)\s*$} [read_file $file] -> seconds kilobytes]} {
        fail "block $step: no time and memory in [relative $file]"
    }
    return [list $seconds $kilobytes]
}

# The largest peak of the OpenSTA runs under a folder, in kilobytes.
proc brdyn::timing_peak {folder} {
    set peak 0
    set found 0
    foreach file [glob -nocomplain -directory $folder */peak */*/peak] {
        if {![regexp {(?:^|\n)(\d+)\s*$} [read_file $file] -> kilobytes]} {
            fail "no peak memory in [relative $file]"
        }
        set peak [expr {max($peak, $kilobytes)}]
        incr found
    }
    if {$found == 0} {
        fail "no OpenSTA run under [relative $folder] gave its peak memory"
    }
    return $peak
}

# STREAM

# KLayout merges the DEF with the kit's GDS and ours, by the flow's own scripts read in place; every
# LEF cell must find its layout and no cell may be left over.
proc brdyn::block_stream {folder views} {
    variable block_top
    variable kit_gds
    set python [expr {[info exists ::env(PYTHON_EXE)] && $::env(PYTHON_EXE) ne "" ? $::env(PYTHON_EXE) : [tool python3]}]
    set util [file join $::env(FLOW_HOME) util]
    set tech [file join $folder klayout.lyt]
    run [file join $folder klayout_tech.log] $python [file join $util generate_klayout_tech.py] \
        --template [platform_file sg13g2.lyt] --output $tech \
        --lef-files [platform_file lef/sg13g2_tech.lef] [platform_file lef/sg13g2_stdcell.lef] \
            {*}[dict get $views lefs] \
        --reference-dir $folder --map-files [platform_file sg13g2.map]

    set log [file join $folder 6_merge.log]
    set usage [file join $folder stream.time]
    run $log [tool time] -f "%e %M" -o $usage [tool klayout] -zz -rd design_name=$block_top \
        -rd in_def=[file join $folder 6_final.def] \
        -rd in_files=[join [concat [list [pdk_file $kit_gds]] [dict get $views gds]] { }] \
        -rd seal_file= -rd out_file=[file join $folder 6_final.gds] \
        -rd tech_file=$tech -rd layer_map=[platform_file sg13g2.map] \
        -r [file join $util def2stream.py]
    check_stream_log $log
    if {![file exists [file join $folder 6_final.gds]]} {
        fail "block stream wrote no 6_final.gds ([relative $log])"
    }
    return [read_usage $usage stream]
}

proc brdyn::check_stream_log {log} {
    if {![file readable $log]} {
        fail "no KLayout log [relative $log]"
    }
    set text [read_file $log]
    foreach line [regexp -all -inline -line {^\[ERROR\].*$} $text] {
        fail "block stream: $line ([relative $log])"
    }
    foreach expected {{All LEF cells have matching GDS/OAS cells} {No orphan cells in the final layout}} {
        if {[string first "\[INFO\] $expected" $text] < 0} {
            fail "block stream: KLayout did not report '$expected' ([relative $log])"
        }
    }
}

# A picture of the routed block for the README, in the platform's layer colours.
proc brdyn::block_picture {folder} {
    variable block_top
    run [file join $folder picture.log] [tool klayout] -zz -rd gds=[file join $folder 6_final.gds] \
        -rd layers=[platform_file sg13g2.lyp] -rd out=[file join $folder $block_top.png] -rd width=1200 \
        -r [path klayout picture.py]
}

# REPORT

# Figures of the run folder's logs: instances by cell, die, area and utilisation, wire length, the
# router's last violation count and the pins without access.
proc brdyn::block_figures {folder} {
    set figures [dict create instances {}]
    set file [file join $folder final.rpt]
    if {![file readable $file]} {
        fail "no [relative $file]"
    }
    foreach line [split [string trim [read_file $file]] \n] {
        switch -regexp -matchvar match -- $line {
            {^instances (\S+) (\d+)$} {
                dict set figures instances [lindex $match 1] [lindex $match 2]
            }
            {^(die|core) ([\d.]+) ([\d.]+)$} {
                dict set figures [lindex $match 1] [lrange $match 2 3]
            }
            default {
                fail "[relative $file]: '$line' does not read"
            }
        }
    }
    foreach key {die core} {
        if {![dict exists $figures $key]} {
            fail "[relative $file] gives no $key size"
        }
    }

    set log [file join $folder 6_final.log]
    if {![regexp -line {^Design area ([\d.]+) \S+ ([\d.]+)% utilization\.$} [read_file $log] \
            -> area utilisation]} {
        fail "no design area in [relative $log]"
    }
    dict set figures area $area
    dict set figures utilisation $utilisation

    set log [file join $folder 4_route.log]
    set text [read_file $log]
    set lengths [regexp -all -inline -line {^Total wire length = ([\d.]+) um\.?$} $text]
    if {[llength $lengths] == 0} {
        fail "no wire length in [relative $log]"
    }
    dict set figures wire_um [lindex $lengths end]
    set counts [regexp -all -inline -line {^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.$} $text]
    dict set figures violations [lindex $counts end]
    foreach {key code kind} {antenna_nets ANT-0002 net antenna_pins ANT-0001 pin} {
        if {![regexp -line "^\\\[INFO $code\\\] Found (\\d+) $kind violations\\.\$" $text -> count]} {
            fail "no antenna $kind count in [relative $log]"
        }
        dict set figures $key $count
    }
    set inaccessible 0
    dict for {key entry} [route_access [file join $folder access.rpt]] {
        if {[lindex $entry 4] == 0} {
            incr inaccessible
        }
    }
    dict set figures inaccessible $inaccessible
    return $figures
}

proc brdyn::block_report {figures steps timing} {
    set lines {}
    lappend lines "cell instances"
    dict for {cell count} [dict get $figures instances] {
        lappend lines [format "%-20s %5d" $cell $count]
    }
    lappend lines "" [format "die %.2f x %.2f um, core %.2f x %.2f um" \
        {*}[dict get $figures die] {*}[dict get $figures core]]
    lappend lines [format "cell area %.1f um2, utilisation %s%%" [dict get $figures area] \
        [dict get $figures utilisation]]
    lappend lines [format "wire length %s um" [dict get $figures wire_um]]
    lappend lines "router violations [dict get $figures violations]"
    lappend lines "pins of ours without access [dict get $figures inaccessible]"
    lappend lines "antenna violations [dict get $figures antenna_nets] nets, [dict get $figures antenna_pins] pins"
    lappend lines "" "corner highest_MHz stated_MHz race_slack_ns latch_hold_slack_ns"
    dict for {corner numbers} $timing {
        lappend lines [format "%-6s %11s %10s %13s %19s" $corner [dict get $numbers clock_mhz] \
            [dict get $numbers stated_clock_mhz] [dict get $numbers race_slack_ns] \
            [dict get $numbers latch_hold_slack_ns]]
    }
    lappend lines "" "step seconds peak_MB"
    foreach {step seconds kilobytes} $steps {
        lappend lines [format "%-12s %7.1f %7.0f" $step $seconds [expr {$kilobytes / 1024.0}]]
    }
    return [join $lines \n]\n
}

# FLOW

# The block from the built views: the stages of block/, the route checks, the merged GDS, its
# picture and the report, all in build/block. The seconds go to build/block/summary for CI.
proc brdyn::block_flow {} {
    variable block_netlist
    variable block_stages
    tool openroad
    tool klayout
    set netlist [path $block_netlist]
    if {![file readable $netlist]} {
        fail "no block netlist $block_netlist"
    }
    check_block_cells $netlist [platform_file lef/sg13g2_stdcell.lef]
    set views [block_views]

    set start [clock milliseconds]
    set folder [fresh_folder block]
    write_file [file join $folder settings.tcl] [block_settings $views]
    set steps {}
    foreach stage $block_stages {
        lassign [block_stage $folder $stage] seconds kilobytes
        lappend steps $stage $seconds $kilobytes
        if {$stage eq "4_route"} {
            check_route $folder 0 4_route.log $netlist
        }
    }
    lappend steps stream {*}[block_stream $folder $views]
    block_picture $folder

    set timing [dict create]
    foreach corner [dict keys [corners]] {
        set begin [clock milliseconds]
        dict set timing $corner [block_timing $corner]
        lappend steps "sta $corner" [expr {([clock milliseconds] - $begin) / 1000.0}] \
            [timing_peak [file join $folder sta_$corner]]
    }

    set figures [block_figures $folder]
    write_file [file join $folder report.txt] [block_report $figures $steps $timing]
    if {[dict get $figures antenna_nets] > 0 || [dict get $figures antenna_pins] > 0} {
        fail "the routed block has antenna violations (build/block/antenna.rpt)"
    }
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    write_file [file join $folder summary] [format "block %.1f\n" $seconds]
    return $figures
}

proc brdyn::command_block {} {
    set start [clock milliseconds]
    set tclsh [info nameofexecutable]
    set jobs [dict create]
    foreach cell [library_cells] {
        dict set jobs $cell [list $tclsh [path brdyn.tcl] views $cell]
    }
    run_jobs views $jobs
    block_flow
    puts -nonewline [read_file [path build block report.txt]]
    say [format "block: build/block/6_final.gds in %.1f s" [expr {([clock milliseconds] - $start) / 1000.0}]]
    return 0
}
