source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $repository tcl lef.tcl]
source [file join $repository tcl route.tcl]

# the runs below write their seconds afresh
file delete -force [brdyn::path build route summary]

# ARRANGEMENT

test route-rows-offsets {the sixteen rows give N and FS rows every offset, and the stacks keep apart} -body {
    set found [dict create]
    foreach row [brdyn::route_rows] {
        lassign $row name y orient
        dict lappend found $orient [expr {$y % 480}]
    }
    set rows [brdyn::route_rows]
    set gap [expr {[lindex $rows 8 1] - [lindex $rows 7 1] - 3780}]
    list [lsort -integer [dict get $found N]] [lsort -integer [dict get $found FS]] $gap
} -result {{0 60 120 180 240 300 360 420} {0 60 120 180 240 300 360 420} 3780}

# Macros, placements, the netlist and the instances read back from it, made once for the tests below.
proc arrangement {} {
    global arrangement
    if {![info exists arrangement]} {
        set macros [brdyn::route_macros]
        lassign [brdyn::route_placements $macros] placements length
        set file [brdyn::path build test route_arrangement netlist.v]
        brdyn::write_file $file [brdyn::route_netlist $placements $macros brdyn_route]
        set instances [brdyn::route_netlist_instances $file [dict keys $macros]]
        set arrangement [list $macros $placements $instances $file]
    }
    uplevel 1 [list lassign $arrangement macros placements instances netlist]
}

test route-coverage {the netlist places every cell at every phase, offset and orientation} -body {
    arrangement
    brdyn::check_route_coverage $instances [brdyn::library_cells] $netlist
    llength [lsearch -all -glob [dict keys $instances] br_*]
} -result [expr {224 * [llength [brdyn::library_cells]]}]

test route-neighbours-abut {each placement of ours has the inverter at its left edge and the NAND2 at its right} -body {
    arrangement
    set where [dict create]
    foreach placement $placements {
        lassign $placement instance master orient x y
        dict set where $instance [list $x $y [lindex [dict get $macros $master size] 0]]
    }
    set wrong {}
    foreach cell [brdyn::library_cells] {
        foreach instance [dict keys $where $cell*] {
            lassign [dict get $where $instance] x y width
            lassign [dict get $where left__$instance] left_x left_y left_width
            lassign [dict get $where right__$instance] right_x right_y
            if {$left_x + $left_width != $x || $x + $width != $right_x || $left_y != $y || $right_y != $y} {
                lappend wrong $instance
            }
        }
    }
    set wrong
} -result {}

test route-nets-leave-row {every signal pin has a net, and every net joins two pins one row apart} -body {
    arrangement
    set rows [dict create]
    foreach placement $placements {
        dict set rows [lindex $placement 0] [lindex $placement 4]
    }
    set ends [dict create]
    dict for {instance entry} $instances {
        lassign $entry cell connections
        foreach pin [dict get $macros $cell signals] {
            dict lappend ends [dict get $connections $pin] [dict get $rows $instance]
        }
    }
    set wrong {}
    dict for {net ys} $ends {
        if {[llength $ys] != 2 || abs([lindex $ys 0] - [lindex $ys 1]) != 3780} {
            lappend wrong $net
        }
    }
    set wrong
} -result {}

# LOG CASES

test route-log-clean {a log that ends detailed routing with no violation passes} -body {
    brdyn::check_route_log [case route_log_clean.txt] {}
} -result {}

test route-log-drt0073 {a DRT-0073 fails, naming the cell, pin, orientation, phase and offset} -body {
    brdyn::check_route_log [case route_log_drt0073.txt] {}
} -returnCodes error -match glob -result {no access point (DRT-0073) for 1 pin of ours, first br_dbuf_f1 pin A in FS, Metal2 phase 3, row offset 0.30 um (instance br_dbuf_f1__FS__phase3__offset0p30); by cell and pin: br_dbuf_f1/A in 1 placement: FS at phases 3; row offsets 0.30 *}

test route-log-violations {violations left after detailed routing fail} -body {
    brdyn::check_route_log [case route_log_violations.txt] {}
} -returnCodes error -match glob -result {detailed routing ends with 3 violations *}

test route-log-cut {a log cut before detailed routing ends fails} -body {
    brdyn::check_route_log [case route_log_cut.txt] {}
} -returnCodes error -match glob -result {the log ends before detailed routing is complete *}

test route-log-missing {a missing log fails} -body {
    brdyn::check_route_log [case route_log_none.txt] {}
} -returnCodes error -match glob -result {no OpenROAD log *route_log_none.txt}

# REPORT AND NETLIST CASES

set pins {br_hsinv_1 {A Y}}

proc check_pair {netlist report} {
    global pins
    set instances [brdyn::route_netlist_instances [case $netlist] {br_hsinv_1}]
    brdyn::check_route_pins $instances [brdyn::route_access [case $report]] $pins \
        [case $netlist] [case $report]
}

test route-pins-clean {every pin wired and with an access point passes} -body {
    check_pair route_pair.v route_clean.rpt
} -result {}

test route-pins-no-access {a pin of ours with no preferred access point fails} -body {
    check_pair route_pair.v route_no_access.rpt
} -returnCodes error -match glob -result {no preferred access point for 1 pin of ours, first br_hsinv_1 pin Y in FS, Metal2 phase 3, row offset 0.42 um (instance br_hsinv_1__FS__phase3__offset0p42)*}

test route-pins-open {a netlist that leaves a pin of a cell open fails} -body {
    check_pair route_open.v route_clean.rpt
} -returnCodes error -match glob -result {the netlist leaves the pin open for 1 pin of ours, first br_hsinv_1 pin Y in FS, Metal2 phase 3, row offset 0.42 um*}

test route-pins-unchecked {a pin the run did not report fails} -body {
    check_pair route_pair.v route_unchecked.rpt
} -returnCodes error -match glob -result {the run did not check the pin for 1 pin of ours, first br_hsinv_1 pin Y in FS*}

test route-report-garbled {a report line that does not read fails} -body {
    brdyn::route_access [case route_garbled.rpt]
} -returnCodes error -match glob -result {*route_garbled.rpt line 3 does not read: *}

test route-report-missing {a missing report fails} -body {
    brdyn::route_access [case route_none.rpt]
} -returnCodes error -match glob -result {no access report *}

test route-netlist-missing {a missing netlist fails} -body {
    brdyn::route_netlist_instances [case route_none.v] {br_hsinv_1}
} -returnCodes error -match glob -result {no netlist *}

test route-netlist-garbled {a netlist that is not a whole module fails} -body {
    brdyn::route_netlist_instances [case route_clean.rpt] {br_hsinv_1}
} -returnCodes error -match glob -result {*is not one whole Verilog module}

test route-coverage-short {a netlist without every placement fails} -body {
    brdyn::check_route_coverage [brdyn::route_netlist_instances [case route_pair.v] {br_hsinv_1}] \
        {br_hsinv_1} [case route_pair.v]
} -returnCodes error -match glob -result {*lacks 222 placements, first br_hsinv_1__N__phase0__offset0p00}

test route-places-named {placements that stand where their names say pass} -body {
    brdyn::check_route_places [brdyn::route_access [case route_clean.rpt]] [case route_clean.rpt]
} -result {}

test route-places-misplaced {a placement one site off the phase its name gives fails} -body {
    brdyn::check_route_places [brdyn::route_access [case route_misplaced.rpt]] [case route_misplaced.rpt]
} -returnCodes error -match glob -result {br_hsinv_1__FS__phase3__offset0p42 stands in FS, Metal2 phase 4, row offset 0.42 um but is named for FS, Metal2 phase 3, row offset 0.42 um *}

test route-drc-report {a DRC report with a violation fails} -body {
    brdyn::check_route_drc [case route_drc.rpt]
} -returnCodes error -match glob -result {the DRC report holds 1 violation, first 'violation type: Metal Spacing srcs: *}

test route-drc-missing {a missing DRC report fails} -body {
    brdyn::check_route_drc [case route_none.rpt]
} -returnCodes error -match glob -result {no DRC report *}

test route-lef-pins {the checker takes every pin of a LEF but the supplies} -body {
    brdyn::route_pins br_hsinv_1
} -result {br_hsinv_1 {A Y}}

# TOOLS

test route-no-openroad {the run refuses to start without OpenROAD} -setup {
    file delete -force [file join $repository build test route_bin]
    set bin [path_without [file join $repository build test route_bin] {}]
    set saved $::env(PATH)
    set ::env(PATH) $bin
} -body {
    brdyn::route_rows_run
} -cleanup {
    set ::env(PATH) $saved
    array unset ::auto_execs
} -returnCodes error -result {openroad not found on PATH}

test route-no-platform {the run refuses to start without FLOW_HOME} -setup {
    set saved [array get ::env FLOW_HOME]
    unset -nocomplain ::env(FLOW_HOME)
} -body {
    brdyn::route_rows_run
} -cleanup {
    array set ::env $saved
} -returnCodes error -result {FLOW_HOME is not set}

# RUNS

test route-rows {every listed cell routes clean at every phase, offset and orientation} -body {
    brdyn::route_rows_run
} -result {}

cleanupTests
