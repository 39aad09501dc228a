source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $repository tcl ngspice.tcl]
source [file join $repository tcl liberty.tcl]
source [file join $repository tcl char.tcl]
source [file join $repository tcl constraints.tcl]

set cases [file join $repository tests cases]
set scratch [file join $repository build test sweep_cases]
file delete -force $scratch
file mkdir $scratch

# SWEEP SETTINGS
# Times in s. At the largest u, A starts rising about 100 ps after CLK is fully high. The precharge
# before clock_start is the least low width that the Liberty states at this slew, set by the test that
# runs the sweep; the value here serves the refusal cases.
set sweep [dict create \
    slew 18.6e-12 \
    precharge 150e-12 \
    clock_start 400e-12 \
    fall 700e-12 \
    first 0 \
    last 150e-12 \
    step 2e-12 \
    largest_step 1e-12]

# LIBERTY AND CHAR LOG
# Read with the project's readers; only the bench and the search below are this test's own.

# The least low width at the table's first CLK slew, in s.
proc liberty_precharge {file slews} {
    set info [dict merge [brdyn::char_cell br_dand2_f1] [dict create constraint_slews $slews]]
    return [lindex [brdyn::liberty_precharge [brdyn::liberty_text $file] br_dand2_f1 $info] 0]
}

# A's setup_falling rise_constraint at the table's first point, in ns. The table must be indexed at the
# slews given, in ns.
proc liberty_setup {file slews} {
    set info [dict merge [brdyn::char_cell br_dand2_f1] [dict create constraint_slews $slews]]
    set entry [brdyn::liberty_constraint [brdyn::liberty_text $file] br_dand2_f1 $info setup_falling A]
    return [lindex [dict get $entry values] 0 0]
}

# The stated value and last bisection step of char's result for A at (0, 0), in ns.
proc char_result {file} {
    set results [brdyn::constraint_log $file]
    if {![dict exists $results setup_falling A 0 0]} {
        error "[brdyn::relative $file] has no result for setup_falling A 0 0"
    }
    lassign [dict get $results setup_falling A 0 0] stated raw step
    return [list $stated $step]
}

# Liberty prints five significant digits, so the log's stated value is allowed a rounding apart.
proc check_agreement {liberty stated} {
    if {abs($liberty - $stated) > 1e-4 * abs($stated)} {
        error "Liberty gives $liberty ns but the char log states $stated ns"
    }
}

# SWEEP DECK

proc sweep_points {sweep} {
    set count [expr {round(([dict get $sweep last] - [dict get $sweep first]) / [dict get $sweep step])}]
    set points {}
    for {set index 0} {$index <= $count} {incr index} {
        lappend points [expr {[dict get $sweep first] + $index * [dict get $sweep step]}]
    }
    return $points
}

proc point_name {u} {
    return u[format %.0f [expr {$u * 1e12}]]
}

# Writes sweep.sp into the folder, one transient for each u, and returns VDD.
proc sweep_deck {folder netlist sweep} {
    global cases
    if {![file readable $netlist]} {
        error "no extracted netlist [brdyn::relative $netlist]"
    }
    set vdd [dict get [brdyn::spice_folder $folder tt] vdd]
    file copy -force $netlist [file join $folder br_dand2_f1.spice]

    set ramp [expr {[dict get $sweep slew] / 0.6}]
    if {[dict get $sweep precharge] < $ramp} {
        error "a precharge of [dict get $sweep precharge] s is shorter than the clock ramp"
    }
    set fall [dict get $sweep fall]
    set stop [expr {$fall + $ramp}]
    set low [expr {0.2 * $vdd}]
    set middle [expr {0.5 * $vdd}]
    set high [expr {0.8 * $vdd}]
    set lines [list [string trimright [brdyn::read_file [file join $cases sweep_dand2_tt.sp]]] "" \
        [format ".param ramp=%.6g precharge=%.6g clock_start=%.6g fall=%.6g u=0" $ramp \
            [dict get $sweep precharge] [dict get $sweep clock_start] $fall] \
        "" .control "set num_threads=1"]
    foreach u [sweep_points $sweep] {
        lappend lines [format "alterparam u=%.6g" $u] reset "echo \"== point [point_name $u]\"" \
            [format "tran 0.1p %.6g 0 %.6g" $stop [dict get $sweep largest_step]] \
            [format "meas tran top max v(y) from=%.6g to=%.6g" [expr {[dict get $sweep clock_start] + $ramp / 2.0}] $fall] \
            "meas tran data_middle when v(a)=$middle rise=1" \
            "meas tran precharge_middle when v(clk)=$middle fall=1" \
            "meas tran clock_middle when v(clk)=$middle fall=2" \
            "meas tran data_slew trig v(a) val=$low rise=1 targ v(a) val=$high rise=1" \
            "meas tran clock_slew trig v(clk) val=$high fall=2 targ v(clk) val=$low fall=2"
    }
    lappend lines .endc .end ""
    brdyn::write_file [file join $folder sweep.sp] [join $lines \n]
    return $vdd
}

# SWEEP LOG

# Each u of the sweep and whether Y passed 90% of VDD between CLK's rise and fall, as a flat list. The
# edges are measured at every point too, since a source that misses its time would shift the whole
# sweep or cut its precharge.
proc sweep_verdicts {log sweep vdd} {
    set blocks [brdyn::measure_blocks $log]
    set fall [dict get $sweep fall]
    set slew [dict get $sweep slew]
    set verdicts {}
    foreach u [sweep_points $sweep] {
        set name [point_name $u]
        if {![dict exists $blocks $name]} {
            error "no point $name in the sweep log"
        }
        set figures [dict create]
        foreach measure {top data_middle precharge_middle clock_middle data_slew clock_slew} {
            set value [brdyn::measured [dict get $blocks $name] $measure "point $name of the sweep log"]
            if {$value eq "failed"} {
                error "measure $measure of point $name failed in the sweep log"
            }
            dict set figures $measure $value
        }
        set clock_middle [dict get $figures clock_middle]
        set data_middle [dict get $figures data_middle]
        if {abs($clock_middle - $fall) > 0.05e-12 || abs($clock_middle - $data_middle - $u) > 0.05e-12} {
            error "point $name has CLK falling at $clock_middle s and A rising at $data_middle s"
        }
        set ramp [expr {$slew / 0.6}]
        set precharge [expr {[dict get $sweep clock_start] + $ramp / 2.0 - [dict get $figures precharge_middle]}]
        if {abs($precharge - [dict get $sweep precharge]) > 0.05e-12} {
            error [format "point %s has a precharge of %.6g s, not %.6g" $name $precharge [dict get $sweep precharge]]
        }
        foreach measure {data_slew clock_slew} {
            if {abs([dict get $figures $measure] - $slew) > 0.05e-12} {
                error "point $name has $measure [dict get $figures $measure] s, not $slew"
            }
        }
        lappend verdicts $u [expr {[dict get $figures top] >= 0.9 * $vdd}]
    }
    return $verdicts
}

# The least passing u with every larger u passing, in s.
proc sweep_boundary {verdicts} {
    if {[llength $verdicts] == 0} {
        error "the sweep has no points"
    }
    set last_fail ""
    set first_pass ""
    set boundary ""
    foreach {u passed} $verdicts {
        if {$passed} {
            if {$first_pass eq ""} {
                set first_pass $u
            }
            if {$boundary eq ""} {
                set boundary $u
            }
        } else {
            set last_fail $u
            set boundary ""
        }
    }
    if {$boundary eq ""} {
        error "no boundary in the range: the largest u, [point_name $last_fail], fails"
    }
    if {$last_fail eq ""} {
        error "every u passes, down to [point_name $first_pass]"
    }
    if {$first_pass < $last_fail} {
        error "not monotonic: [point_name $first_pass] passes below the failing [point_name $last_fail]"
    }
    return $boundary
}

# COMPARISON

# All in ns. Bisection states its passing end, so the true boundary is up to one bisection step below
# the stated value, and the sweep finds it up to one sweep step late.
proc compare_boundary {boundary stated step sweep_step} {
    set low [expr {$stated - $step - 2 * $sweep_step}]
    set high [expr {$stated + 2 * $sweep_step}]
    if {$boundary < $low || $boundary > $high} {
        error [format "sweep boundary %.5g ns is outside %.5g to %.5g ns, from char's %.5g ns" \
            $boundary $low $high $stated]
    }
    return agrees
}

# REFUSALS: LIBERTY

set good_liberty [file join $cases lib_constraints_good.lib]
set case_slews {0.0186 2.507}

test sweep-liberty-read {the case Liberty gives A's setup_falling at (0, 0)} -body {
    liberty_setup $good_liberty $case_slews
} -result 0.052516

test sweep-liberty-missing {a missing Liberty is refused} -body {
    liberty_setup [file join $scratch brdyn_tt_1p20V_25C.lib] $case_slews
} -returnCodes error -match glob -result {no Liberty *}

proc shifted_liberty {name first} {
    global good_liberty scratch
    set text [string map [list {index_1 ("0.0186,} "index_1 (\"$first,"] [brdyn::read_file $good_liberty]]
    set file [file join $scratch $name.lib]
    brdyn::write_file $file $text
    return $file
}

test sweep-liberty-index-inside {an index 1 fs from 18.6 ps is taken} -body {
    liberty_setup [shifted_liberty inside 0.018601] $case_slews
} -result 0.052516

test sweep-liberty-index-past {an index 2 fs from 18.6 ps is refused} -body {
    liberty_setup [shifted_liberty past 0.018602] $case_slews
} -returnCodes error -result {Liberty br_dand2_f1 CLK->A setup_falling rise_constraint is indexed at 0.018602 ns, not at 0.0186}

test sweep-liberty-no-group {a Liberty without A's setup_falling group is refused} -body {
    set text [string map {"timing_type : setup_falling;" "timing_type : setup_rising;"} [brdyn::read_file $good_liberty]]
    brdyn::write_file [file join $scratch no_group.lib] $text
    liberty_setup [file join $scratch no_group.lib] $case_slews
} -returnCodes error -result {Liberty has no arc br_dand2_f1 CLK->A setup_falling}

# REFUSALS: CHAR LOG

set good_line {result setup_falling A 0 0 stated 0.052875 raw 0.052875 step 0.0095625}

proc char_log {name lines} {
    global scratch
    set file [file join $scratch $name.log]
    brdyn::write_file $file [join [concat \
        {{result setup_rising A 0 0 stated -0.0120 raw -0.0120 step 0.0096}} $lines \
        {{result setup_falling A 0 1 stated 0.150635 raw 0.150635 step 0.0743646}}] \n]\n
    return $file
}

test sweep-log-read {char's result line gives the stated value and the last step} -body {
    char_result [char_log read [list $good_line]]
} -result {0.052875 0.0095625}

test sweep-log-missing-file {a missing char log is refused} -body {
    char_result [file join $scratch constraints.log]
} -returnCodes error -match glob -result {no constraint log *}

test sweep-log-missing-line {a log with the neighbouring results but not A at (0, 0) is refused} -body {
    char_result [char_log missing {{result setup_falling B 0 0 stated 0.0624375 raw 0.0624375 step 0.0095625}}]
} -returnCodes error -match glob -result {* has no result for setup_falling A 0 0}

test sweep-log-twice {a log with the line twice is refused} -body {
    char_result [char_log twice [list $good_line $good_line]]
} -returnCodes error -match glob -result {* gives setup_falling A (0, 0) twice}

test sweep-log-garbled-number {a step with a unit glued on is refused} -body {
    char_result [char_log garbled [list [string map {0.0095625 0.0095625ns} $good_line]]]
} -returnCodes error -match glob -result {unreadable line in *step 0.0095625ns}

test sweep-log-no-step {a line cut before its step is refused} -body {
    char_result [char_log cut {{result setup_falling A 0 0 stated 0.052875 raw 0.052875}}]
} -returnCodes error -match glob -result {unreadable line in *}

test sweep-log-zero-step {a step of zero is refused} -body {
    char_result [char_log zero [list [string map {0.0095625 0} $good_line]]]
} -returnCodes error -match glob -result {unreadable line in *step 0}

test sweep-agreement-inside {a stated value 0.9e-4 from the Liberty's agrees} -body {
    check_agreement 0.052875 [expr {0.052875 * (1 + 0.9e-4)}]
} -result {}

test sweep-agreement-past {a stated value 1.1e-4 from the Liberty's is refused} -body {
    check_agreement 0.052875 [expr {0.052875 * (1 + 1.1e-4)}]
} -returnCodes error -match glob -result {Liberty gives 0.052875 ns but the char log states *}

# REFUSALS: SWEEP LOG
# A three-point sweep whose log is written here, with the edges where the deck puts them.

set small [dict merge $sweep {first 40e-12 last 44e-12}]

proc small_log {tops {changes {}}} {
    global small
    set lines {}
    foreach u [lrange [sweep_points $small] 0 [llength $tops]-1] top $tops {
        set name [point_name $u]
        set fall [dict get $small fall]
        set precharge_middle [expr {[dict get $small clock_start] + 15.5e-12 - [dict get $small precharge]}]
        set block [dict create top $top data_middle [expr {$fall - $u}] precharge_middle $precharge_middle \
            clock_middle $fall data_slew 18.6e-12 clock_slew 18.6e-12]
        if {[dict exists $changes $name]} {
            set block [dict merge $block [dict get $changes $name]]
        }
        lappend lines "== point $name"
        dict for {measure value} $block {
            if {$value eq "failed"} {
                lappend lines " meas tran $measure max v(y) from=0 to=4e-10 failed!"
            } elseif {$value ne "gone"} {
                lappend lines [format "%-20s=  %e" $measure $value]
            }
        }
    }
    return [join $lines \n]\n
}

proc named {verdicts} {
    set names {}
    foreach {u passed} $verdicts {
        lappend names [point_name $u] $passed
    }
    return $names
}

test sweep-verdict-edge {Y at exactly 90% of VDD passes and just under it fails} -body {
    named [sweep_verdicts [small_log {1.0799 1.08 1.2}] $small 1.2]
} -result {u40 0 u42 1 u44 1}

test sweep-measure-failed {a measure that ngspice reports as failed is refused} -body {
    sweep_verdicts [small_log {0.1 1.2 1.2} {u42 {top failed}}] $small 1.2
} -returnCodes error -result {measure top of point u42 failed in the sweep log}

test sweep-measure-missing {a point whose measure is missing is refused} -body {
    sweep_verdicts [small_log {0.1 1.2 1.2} {u44 {top gone}}] $small 1.2
} -returnCodes error -result {no measurement top in point u44 of the sweep log}

test sweep-point-missing {a log that stops before the last point is refused} -body {
    sweep_verdicts [small_log {0.1 1.2}] $small 1.2
} -returnCodes error -result {no point u44 in the sweep log}

test sweep-edge-inside {A 0.04 ps from its time is taken} -body {
    named [sweep_verdicts [small_log {0.1 1.2 1.2} {u42 {data_middle 658.04e-12}}] $small 1.2]
} -result {u40 0 u42 1 u44 1}

test sweep-edge-past {A 0.06 ps from its time is refused} -body {
    sweep_verdicts [small_log {0.1 1.2 1.2} {u42 {data_middle 658.06e-12}}] $small 1.2
} -returnCodes error -match glob -result {point u42 has CLK falling at * and A rising at *}

# The precharge's CLK fall is at 265.5 ps for a 150 ps precharge.
test sweep-precharge-inside {a precharge 0.04 ps off its length is taken} -body {
    named [sweep_verdicts [small_log {0.1 1.2 1.2} {u42 {precharge_middle 265.54e-12}}] $small 1.2]
} -result {u40 0 u42 1 u44 1}

test sweep-precharge-past {a precharge 0.06 ps short is refused} -body {
    sweep_verdicts [small_log {0.1 1.2 1.2} {u42 {precharge_middle 265.56e-12}}] $small 1.2
} -returnCodes error -result {point u42 has a precharge of 1.4994e-10 s, not 1.5e-10}

test sweep-slew-past {a CLK ramp 0.06 ps off its slew is refused} -body {
    sweep_verdicts [small_log {0.1 1.2 1.2} {u40 {clock_slew 18.66e-12}}] $small 1.2
} -returnCodes error -match glob -result {point u40 has clock_slew 1.866*e-11 s, not *}

# BOUNDARY

test boundary-found {the least passing u is the boundary} -body {
    point_name [sweep_boundary {0 0 2e-12 0 4e-12 1 6e-12 1}]
} -result u4

test boundary-last {a sweep whose largest u alone passes has its boundary there} -body {
    point_name [sweep_boundary {0 0 2e-12 0 4e-12 1}]
} -result u4

test boundary-first-fail {a sweep whose smallest u alone fails has its boundary next to it} -body {
    point_name [sweep_boundary {0 0 2e-12 1 4e-12 1}]
} -result u2

test boundary-all-pass {a sweep where every u passes has no boundary} -body {
    sweep_boundary {0 1 2e-12 1 4e-12 1}
} -returnCodes error -result {every u passes, down to u0}

test boundary-top-fails {a sweep whose largest u fails has no boundary} -body {
    sweep_boundary {0 0 2e-12 1 4e-12 0}
} -returnCodes error -result {no boundary in the range: the largest u, u4, fails}

test boundary-not-monotonic {a pass below a failing u is refused} -body {
    sweep_boundary {0 0 2e-12 1 4e-12 0 6e-12 1}
} -returnCodes error -result {not monotonic: u2 passes below the failing u4}

test boundary-empty {an empty sweep is refused} -body {
    sweep_boundary {}
} -returnCodes error -result {the sweep has no points}

# COMPARISON WINDOW
# char's figures at (0, 0) with 2 ps sweep steps: 0.0393125 to 0.056875 ns.

test compare-low-inside {a boundary just above the window's low end agrees} -body {
    compare_boundary 0.039313 0.052875 0.0095625 0.002
} -result agrees

test compare-low-past {a boundary just below the window's low end is refused} -body {
    compare_boundary 0.039311 0.052875 0.0095625 0.002
} -returnCodes error -match glob -result {sweep boundary 0.039311 ns is outside *}

test compare-high-inside {a boundary just below the window's high end agrees} -body {
    compare_boundary 0.056874 0.052875 0.0095625 0.002
} -result agrees

test compare-high-past {a boundary just above the window's high end is refused} -body {
    compare_boundary 0.056876 0.052875 0.0095625 0.002
} -returnCodes error -match glob -result {sweep boundary 0.056876 ns is outside *}

# SECOND SIMULATION
# 76 transients at tt on the extracted netlist in one ngspice session, some 15 s in all.

test sweep-setup-falling {a 2 ps sweep of u from 0 to 150 ps finds A's setup_falling at (0, 0) where char states it} -body {
    set slew [expr {[dict get $sweep slew] * 1e9}]
    set slews [list $slew [lindex [brdyn::constraint_slews [brdyn::char_grid tt]] end]]
    set liberty [liberty_setup [file join $repository build lib brdyn_tt_1p20V_25C.lib] $slews]
    dict set sweep precharge [liberty_precharge [file join $repository build lib brdyn_tt_1p20V_25C.lib] $slews]
    lassign [char_result [file join $repository build char br_dand2_f1 tt constraints.log]] stated step
    check_agreement $liberty $stated

    set folder [file join $repository build test sweep_tt]
    file delete -force $folder
    set vdd [sweep_deck $folder [file join $repository build extracted br_dand2_f1.spice] $sweep]
    set start [clock milliseconds]
    set log [brdyn::ngspice $folder [file join $folder sweep.sp]]
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    set boundary [expr {[sweep_boundary [sweep_verdicts $log $sweep $vdd]] * 1e9}]

    set found [list $boundary $liberty $step]
    set summary [format "boundary %.4g ns, Liberty %.6g ns, last bisection step %.6g ns, %d transients, %.1f s" \
        $boundary $liberty $step [brdyn::transients [brdyn::read_file [file join $folder sweep.sp]]] $seconds]
    brdyn::write_file [file join $folder summary.txt] $summary\n
    puts "sweep-setup-falling: $summary"
    compare_boundary $boundary $liberty $step [expr {[dict get $sweep step] * 1e9}]
} -result agrees

# FACTOR OF TWO
# The Liberty's figure doubled and halved, against the boundary the sweep found above.

test sweep-catches-double {twice the Liberty's figure is outside the window} -body {
    lassign $found boundary liberty step
    compare_boundary $boundary [expr {2 * $liberty}] $step [expr {[dict get $sweep step] * 1e9}]
} -returnCodes error -match glob -result {sweep boundary * is outside *}

test sweep-catches-half {half the Liberty's figure is outside the window} -body {
    lassign $found boundary liberty step
    compare_boundary $boundary [expr {$liberty / 2}] $step [expr {[dict get $sweep step] * 1e9}]
} -returnCodes error -match glob -result {sweep boundary * is outside *}

cleanupTests
