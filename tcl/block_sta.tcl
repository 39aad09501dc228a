namespace eval brdyn {
    variable block_sta_script block/sta.tcl

    # Clock the block is stated to meet at each corner, as a period in ns at 50% duty.
    variable block_stated_period {tt 2.0 ss 3.2}

    # The search halves the period bracket, in ns, a fixed number of times, so the highest clock is
    # found to within 8 / 2^10 ns (about 8 ps). Both ends are timed first.
    variable block_bracket {1.0 9.0}
    variable block_steps 10

    # the figures, in the order of the figures file
    variable block_figure_names {
        clock_mhz period_ns stated_clock_mhz stated_period_ns setup_slack_ns hold_slack_ns
        pulse_width_slack_ns latch_setup_slack_ns latch_setup_end race_slack_ns race_start race_end
        race_endpoints latch_hold_slack_ns latch_hold_start latch_hold_end latch_hold_endpoints
    }
}

# RUNS

# Times a netlist with its SPEF at one corner and period in a run folder, with the SDC files in
# order before sdc/brdyn.sdc; returns what read_block_log makes of the log.
proc brdyn::block_sta_run {folder corner period netlist spef sdc_files} {
    variable block_sta_script
    variable block_top
    foreach file [list $netlist $spef {*}$sdc_files [path $block_sta_script] [path sdc brdyn.sdc]] {
        if {![file readable $file]} {
            fail "[relative $file] is missing"
        }
    }
    lassign [sta_libraries $corner] kit project
    file delete -force $folder
    file mkdir $folder
    set settings [list \
        [list set kit_liberty $kit] \
        [list set project_liberty $project] \
        [list set netlist $netlist] \
        [list set top $block_top] \
        [list set spef $spef] \
        [list set sdc_files $sdc_files] \
        [list set brdyn_sdc [path sdc brdyn.sdc]] \
        [list set block_period $period]]
    write_file [file join $folder settings.tcl] [join $settings \n]\n
    set log [file join $folder sta.log]
    with_folder $folder {
        run $log [tool time] -f %M -o peak [tool sta] -no_init -no_splash -threads 1 -exit \
            [path $block_sta_script]
    }
    return [read_block_log [read_file $log] $period]
}

# LOG

# The figures of one run. A missing section, a line that cannot be read, a report without a path and
# a clock other than the one asked for are errors; warnings and unannotated nets are returned for the
# caller to judge.
proc brdyn::read_block_log {log period} {
    set printed [string trim [sta_section $log period]]
    if {![is_number $printed] || abs($printed - $period) > 1e-6} {
        fail "OpenSTA timed a clock of period '$printed', not $period ns"
    }
    if {[string trim [sta_section $log end]] ne "finished"} {
        fail "OpenSTA did not finish its reports"
    }

    set checks [string trim [sta_section $log checks]]
    if {$checks ne ""} {
        fail "checks: OpenSTA reports '[lindex [split $checks \n] 0]'"
    }

    set result [dict create period_ns $period]
    dict set result complaints [sta_complaints $log]
    dict set result annotation [block_annotation [sta_section $log annotation]]
    dict set result setup_slack_ns [lindex [sta_path $log setup] 2]
    dict set result hold_slack_ns [lindex [sta_path $log hold] 2]
    set pulse [sta_pulse_rows $log {pulse width}]
    if {[dict size $pulse] == 0} {
        fail "pulse width: the table has no row"
    }
    dict set result pulse_width_slack_ns [lindex [least_entry $pulse] 1]
    set violations [sta_pulse_rows $log {pulse width violators}]
    if {([dict size $violations] > 0) != ([dict get $result pulse_width_slack_ns] < 0)} {
        fail "pulse width: [dict size $violations] violators listed with a least slack of [dict get $result pulse_width_slack_ns]"
    }
    dict set result pulse_width_violations $violations

    foreach {name label} {race race {latch hold} latch_hold} {
        set rows [sta_endpoint_rows $log $name]
        lassign [least_entry $rows] pin slack
        lassign [sta_path $log "$name path"] start end path_slack
        if {$path_slack != $slack || [lindex [split $pin /] 0] ne $end} {
            fail "$name: the path ends at $end with slack $path_slack, the table's least is $pin at $slack"
        }
        dict set result ${label}_slack_ns $slack
        dict set result ${label}_start $start
        dict set result ${label}_end $pin
        dict set result ${label}_endpoints [dict size $rows]
    }

    set latches [block_latch_setup [sta_section $log {latch setup}]]
    lassign [least_entry $latches] latch slack
    dict set result latch_setup_slack_ns $slack
    dict set result latch_setup_end $latch
    dict set result latch_setup_endpoints [dict size $latches]
    return $result
}

# Setup slack of each output latch against its close, from the paths to the latches: the borrow
# still allowed, or the slack where the borrow runs out. A path without its borrow is an error.
proc brdyn::block_latch_setup {text} {
    if {[string match "*No paths found*" $text]} {
        fail "latch setup: OpenSTA found no path"
    }
    set starts [lmap found [regexp -all -indices -inline -line {^Startpoint: } $text] {lindex $found 0}]
    if {[llength $starts] == 0} {
        fail "latch setup: cannot read a path from the report"
    }
    set slacks [dict create]
    set number {(-?\d+\.\d+)}
    foreach start $starts end [concat [lrange $starts 1 end] [string length $text]] {
        set path [string range $text $start $end-1]
        set ends [regexp -all -inline -line {^Endpoint: (\S+) } $path]
        set largest [regexp -all -inline -line "^max time borrow\\s+$number\$" $path]
        set actual [regexp -all -inline -line "^actual time borrow\\s+$number\$" $path]
        set slack [regexp -all -inline -line "^\\s*$number\\s+slack \\((MET|VIOLATED)\\)\\s*\$" $path]
        if {[llength $ends] != 2 || [llength $largest] != 2 || [llength $actual] != 2 || [llength $slack] != 3} {
            fail "latch setup: cannot read the borrow of the path to [lindex $ends 1]"
        }
        set latch [lindex $ends 1]
        if {[dict exists $slacks $latch]} {
            fail "latch setup: $latch is listed twice"
        }
        dict set slacks $latch [format %.6f [expr {[lindex $largest 1] - [lindex $actual 1] + [lindex $slack 1]}]]
    }
    return $slacks
}

# The report_parasitic_annotation section as a dict: unannotated drivers, and partly annotated
# drivers with their unannotated loads.
proc brdyn::block_annotation {text} {
    set annotation [dict create unannotated {} partial {}]
    set counts [dict create]
    set group ""
    foreach line [split $text \n] {
        if {[string trim $line] eq ""} {
            continue
        }
        if {[regexp {^Found (\d+) (unannotated|partially unannotated) drivers\.$} $line match count kind]} {
            set group [dict get {unannotated unannotated {partially unannotated} partial} $kind]
            dict set counts $group $count
        } elseif {$group ne "" && [regexp {^ (\S+)$} $line match driver]} {
            dict lappend annotation $group $driver
        } elseif {$group eq "partial" && [regexp {^  (\S+)$} $line match load]} {
            continue
        } else {
            fail "annotation: cannot read '$line'"
        }
    }
    foreach group {unannotated partial} {
        if {![dict exists $counts $group]} {
            fail "annotation: no count of $group drivers"
        }
        if {[dict get $counts $group] != [llength [dict get $annotation $group]]} {
            fail "annotation: [dict get $counts $group] $group drivers counted, [llength [dict get $annotation $group]] listed"
        }
    }
    return $annotation
}

# The routed block gives OpenSTA nothing to warn of: fill cells have no pins and OpenRCX extracts
# every net, the tie cell's included. So every warning and every net without parasitics fails.
proc brdyn::block_clean {result log} {
    set complaints [dict get $result complaints]
    if {[llength $complaints] > 0} {
        fail "OpenSTA complained: [lindex $complaints 0] (log [relative $log])"
    }
    foreach group {unannotated partial} {
        set drivers [dict get $result annotation $group]
        if {[llength $drivers] > 0} {
            fail "the SPEF leaves [llength $drivers] $group drivers, first [lindex $drivers 0] (log [relative $log])"
        }
    }
}

# A run meets every setup, hold and pulse-width check when no slack is below zero.
proc brdyn::block_met {result} {
    foreach name {setup_slack_ns hold_slack_ns pulse_width_slack_ns} {
        if {[dict get $result $name] < 0} {
            return 0
        }
    }
    return 1
}

# SEARCH

# The shortest period in ns at which a command prefix, given a period, returns 1, by bisection of
# the bracket from short to long in a fixed number of steps. The command must fail at short and pass
# at long, or the search cannot decide.
proc brdyn::bisect_period {command short long steps} {
    if {![{*}$command $long]} {
        fail "the block misses a check at the bracket's longest period, $long ns"
    }
    if {[{*}$command $short]} {
        fail "the block meets every check at the bracket's shortest period, $short ns"
    }
    for {set step 0} {$step < $steps} {incr step} {
        set middle [expr {($short + $long) / 2.0}]
        if {[{*}$command $middle]} {
            set long $middle
        } else {
            set short $middle
        }
    }
    return $long
}

# One step of the search: a clean run in a folder named by its period, met or not.
proc brdyn::block_step {folder corner netlist spef period} {
    variable block_sdc
    set run [file join $folder [format period_%.4f $period]]
    set result [block_sta_run $run $corner $period $netlist $spef [list [path $block_sdc]]]
    block_clean $result [file join $run sta.log]
    return [block_met $result]
}

# BLOCK

proc brdyn::block_timing {corner} {
    return [block_timing_run $corner [path build block 6_final.v] [path build block 6_final.spef] \
        [path build block sta_$corner]]
}

# The highest clock of a routed netlist at a corner, and its figures at the stated clock, written to
# FOLDER/figures as "name value" lines.
proc brdyn::block_timing_run {corner netlist spef folder} {
    variable block_sdc
    variable block_stated_period
    variable block_bracket
    variable block_steps
    variable block_figure_names
    if {![dict exists $block_stated_period $corner]} {
        fail "no stated clock of the block at corner '$corner'"
    }
    file delete -force $folder
    file mkdir $folder

    set step [list brdyn::block_step $folder $corner $netlist $spef]
    set period [bisect_period $step {*}$block_bracket $block_steps]

    set stated [dict get $block_stated_period $corner]
    set run [file join $folder stated]
    set result [block_sta_run $run $corner $stated $netlist $spef [list [path $block_sdc]]]
    block_clean $result [file join $run sta.log]

    set figures [dict create clock_mhz [format %.1f [expr {1000.0 / $period}]] \
        period_ns [format %.4f $period] stated_clock_mhz [format %.1f [expr {1000.0 / $stated}]] \
        stated_period_ns $stated]
    foreach name [lrange $block_figure_names 4 end] {
        set value [dict get $result $name]
        if {[string match *_ns $name]} {
            set value [format %.3f $value]
        }
        dict set figures $name $value
    }
    set lines [lmap name $block_figure_names {list $name [dict get $figures $name]}]
    write_file [file join $folder figures] [join $lines \n]\n

    if {![block_met $result]} {
        fail "the block misses a check at its stated clock at $corner, [dict get $figures stated_clock_mhz] MHz\
            (log [relative [file join $run sta.log]])"
    }
    return $figures
}
