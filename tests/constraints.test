source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $repository tcl ngspice.tcl]
source [file join $repository tcl char.tcl]
source [file join $repository tcl constraints.tcl]
source [file join $repository tcl liberty.tcl]

set cases [file join $repository tests cases]
set dand2 [brdyn::constraint_info [brdyn::char_cell br_dand2_f1] [brdyn::char_grid tt]]

proc built_liberty {corner} {
    return [brdyn::library_file $corner]
}

proc char_log {corner {cell br_dand2_f1}} {
    return [file join [brdyn::char_folder $cell $corner] constraints.log]
}

# Re-simulates a Liberty at a corner in its own folder under build/test.
proc recheck {name liberty corner {cell br_dand2_f1}} {
    global repository
    brdyn::recheck_constraints $liberty $cell $corner [char_log $corner $cell] \
        [file join $repository build test recheck_${name}_$corner]
}

# SOURCES

test runt-whole {edges that do not overlap give the whole pulse} -body {
    dict get [brdyn::runt_pulse 0 1.2 100e-12 40e-12 300e-12 40e-12] v1
} -result 1.2

# Rising 50% at 100 ps and falling 50% at 110 ps, both 40 ps ramps: they meet at 105 ps, at 62.5%.
test runt-cut {overlapping edges are cut where they meet} -body {
    set pulse [brdyn::runt_pulse 0 1.2 100e-12 40e-12 110e-12 40e-12]
    list [format %.4f [dict get $pulse v1]] [format %.4g [expr {[dict get $pulse t2] * 1e12}]] \
        [format %.4g [expr {([dict get $pulse t2] + [dict get $pulse r2]) * 1e12}]]
} -result {0.7500 105 130}

test runt-falling {a low pulse is cut toward VSS} -body {
    format %.4f [dict get [brdyn::runt_pulse 1.2 0 100e-12 40e-12 110e-12 40e-12] v1]
} -result 0.4500

test runt-gone {a pulse whose fall ends before its rise starts is no pulse} -body {
    dict get [brdyn::runt_pulse 0 1.2 100e-12 40e-12 60e-12 40e-12] v1
} -result 0

# BRACKETS

# Setup 50 ps and a 31 ps ramp: the fall's 50% point 65.5 ps before CLK's, and a runt of a quarter of VDD.
test bracket-hold-fail {hold_falling's failing end is where its pulse peaks at a quarter of VDD} -body {
    set search [brdyn::constraint_search $dand2 hold_falling A 0 0 50e-12]
    set ramp [dict get $search data_ramp]
    set pulse [brdyn::runt_pulse 0 1.2 -50e-12 $ramp [dict get $search fail] $ramp]
    list [format %.4g [expr {[dict get $search fail] * 1e12}]] [format %.4f [dict get $pulse v1]]
} -result {-65.5 0.3000}

test bracket-hold-timing {a hold search keeps the timing and step of its setup_falling search} -body {
    set hold [brdyn::constraint_search $dand2 hold_falling B 1 0 20e-12]
    set setup [brdyn::constraint_search $dand2 setup_falling B 1 0]
    expr {[dict get $hold latest] == [dict get $setup latest] && [dict get $hold width] == [dict get $setup width]}
} -result 1

test searches-count {a footed AND2 has 2 x 2 points a data table and 2 a width table} -body {
    llength [brdyn::constraint_searches $dand2 {setup_rising width_low}]
} -result 10

# VERDICTS

proc verdict {measure value} {
    set bench [dict create name p verdict [brdyn::verdict_of $measure \
        [expr {$measure eq "peak" ? "below" : "above"}] 1.2 [expr {$measure eq "peak" ? 10 : 90}]]]
    brdyn::bench_passed $bench [brdyn::measure_blocks "== point p\n$measure = $value\n"] here
}

test verdict-peak-edge {a pulse of exactly 10% of VDD passes} -body {
    verdict peak 0.12
} -result 1

test verdict-peak-past {a pulse just past 10% of VDD fails} -body {
    verdict peak 0.1201
} -result 0

test verdict-top-edge {Y reaching exactly 90% of VDD passes} -body {
    verdict top 1.08
} -result 1

test verdict-top-short {Y just short of 90% of VDD fails} -body {
    verdict top 1.0799
} -result 0

test verdict-failed-measure {a measure ngspice could not take is an error, not a verdict} -body {
    set bench [dict create name p verdict [brdyn::verdict_of peak below 1.2 10]]
    brdyn::bench_passed $bench [brdyn::measure_blocks "== point p\nmeas tran peak max v(y) failed!\n"] here
} -returnCodes error -result {measure peak of point p failed in here}

# LARGEST POINT

test largest-positive-last {a larger positive entry after a smaller one is taken} -body {
    brdyn::largest_entry {{0.01 0.02} {0.03 0.05}}
} -result {1 1 0.05}

test largest-positive-first {a larger positive entry before a smaller one is taken} -body {
    brdyn::largest_entry {{0.05 0.02} {0.03 0.01}}
} -result {0 0 0.05}

test largest-negative {magnitude decides, so a negative entry can be the largest} -body {
    brdyn::largest_entry {{0.01 -0.2} {0.1 0.05}}
} -result {0 1 -0.2}

test largest-equal {of equal magnitudes the first is taken} -body {
    brdyn::largest_entry {{0.1 -0.1} {0.1 0.05}}
} -result {0 0 0.1}

test largest-empty {an empty table is refused} -body {
    brdyn::largest_entry {}
} -returnCodes error -result {an empty constraint table}

# SHORT OF A VALUE

test short-share {30% of the value is taken when it exceeds two steps} -body {
    lmap value [brdyn::recheck_values setup_falling 0.2 {0.2 0.2 0.029}] {format %.6g $value}
} -result {0.2 0.14}

test short-steps {two steps are taken when they exceed 30% of the value} -body {
    lmap value [brdyn::recheck_values setup_falling 0.2 {0.2 0.2 0.031}] {format %.6g $value}
} -result {0.2 0.138}

test short-negative {a negative value is moved further down by 30% of its magnitude} -body {
    lmap value [brdyn::recheck_values setup_rising -0.1 {-0.1 -0.1 0.01}] {format %.6g $value}
} -result {-0.1 -0.13}

test short-hold {hold_falling is tried at its stated value and at its raw value less one step} -body {
    lmap value [brdyn::recheck_values hold_falling 0 {0 -0.05 0.01}] {format %.6g $value}
} -result {0 -0.06}

# CHAR LOG

proc log_case {name text} {
    global repository
    set file [file join $repository build test constraint_log $name.log]
    brdyn::write_file $file $text
    return $file
}

test log-read {result lines are read by kind, pin and point; bench lines are passed over} -body {
    set file [log_case good "setup_rising:A/0/0@fail         -0.3  peak 1.2000  fail\nresult hold_falling A 1 0 stated 0 raw -0.25 step 0.1\n"]
    dict get [brdyn::constraint_log $file] hold_falling A 1 0
} -result {0 -0.25 0.1}

test log-garbled {a line that is neither a bench nor a result is refused} -body {
    brdyn::constraint_log [log_case garbled "result hold_falling A 1 0 stated 0 raw -0.25\n"]
} -returnCodes error -match glob -result {unreadable line in *garbled.log: result hold_falling A 1 0 stated 0 raw -0.25}

test log-garbled-number {a result whose figure is not a number is refused} -body {
    brdyn::constraint_log [log_case number "result hold_falling A 1 0 stated 0 raw -0.2.5 step 0.1\n"]
} -returnCodes error -match glob -result {unreadable line in *}

test log-twice {a point given twice is refused} -body {
    set line "result setup_falling A 0 0 stated 0.05 raw 0.05 step 0.009"
    brdyn::constraint_log [log_case twice "$line\n$line\n"]
} -returnCodes error -match glob -result {*twice.log gives setup_falling A (0, 0) twice}

test log-zero-step {a step of zero is refused, and the least positive one taken} -body {
    list [catch {brdyn::constraint_log [log_case zero "result hold_falling A 1 0 stated 0 raw -0.25 step 0\n"]}] \
        [catch {brdyn::constraint_log [log_case tiny "result hold_falling A 1 0 stated 0 raw -0.25 step 1e-9\n"]}]
} -result {1 0}

test log-empty {a log with no result is refused} -body {
    brdyn::constraint_log [log_case empty "setup_rising:A/0/0@fail         -0.3  peak 1.2000  fail\n"]
} -returnCodes error -match glob -result {no results in *empty.log}

test log-missing {a missing log is refused} -body {
    brdyn::constraint_log [file join $repository build test constraint_log absent.log]
} -returnCodes error -match glob -result {no constraint log *absent.log}

# RECORDS

test failures-none {a record that works at its value and fails short of it is no failure} -body {
    brdyn::recheck_failures [list {kind setup_rising pin A i 1 j 0 at {0.1 1 {}} short {0.07 0 {}}}]
} -result {}

test failures-both {failing at the value and working short of it are both named} -body {
    brdyn::recheck_failures [list {kind setup_rising pin A i 1 j 0 at {0.1 0 {}} short {0.07 1 {}}}]
} -result {{setup_rising A (1, 0) fails at its value 0.1 ns} {setup_rising A (1, 0) still works short of it, at 0.07 ns}}

# RE-SIMULATION OF THE BUILT LIBERTY
# Each table at its point of largest magnitude must work at its value and fail short of it.

foreach corner {tt ss} {
    test recheck-built-$corner "every constraint table of br_dand2_f1 in the built $corner Liberty holds" -body {
        brdyn::recheck_failures [recheck built [built_liberty $corner] $corner]
    } -result {}
}

foreach cell {br_dbuf_f1 br_dor2_f1} {
    set short [string map {br_ {} _f1 {}} $cell]
    foreach corner {tt ss} {
        test recheck-built-$short-$corner "every constraint table of $cell in the built $corner Liberty holds" -body {
            brdyn::recheck_failures [recheck built_$short [built_liberty $corner] $corner $cell]
        } -result {}
    }
}

# EVALUATE STATE
# The clock arcs and the high phase hold the slowest state that discharges X: every input of an AND,
# one input of an OR.

proc evaluate_levels {cell bench} {
    set info [brdyn::constraint_info [brdyn::char_cell $cell] [brdyn::char_grid tt]]
    if {$bench eq "clock"} {
        set point [brdyn::clock_point $info 1.2 p 0.0186 1e-15 {rise 1e-10 fall 1e-10 cmax 1e-13}]
    } else {
        set point [brdyn::bench_width_high $info 1.2 100e-12 23.25e-12]
    }
    return [lmap pin [dict get $info data] {list $pin [dict get $point sources $pin v1]}]
}

test evaluate-and {br_dand2_f1's clock arcs and high phase hold A and B high} -body {
    list [evaluate_levels br_dand2_f1 clock] [evaluate_levels br_dand2_f1 width]
} -result {{{A 1.2} {B 1.2}} {{A 1.2} {B 1.2}}}

test evaluate-or {br_dor2_f1's clock arcs and high phase hold one input high and the other low} -body {
    list [evaluate_levels br_dor2_f1 clock] [evaluate_levels br_dor2_f1 width]
} -result {{{A 1.2} {B 0}} {{A 1.2} {B 0}}}

# PLANTED COPIES
# Each differs from lib_constraints_good.lib in one place, and the good copy must hold, so that the
# trimming is not what is caught.

proc planted {name} {
    global cases
    brdyn::recheck_failures [recheck $name [file join $cases lib_constraints_$name.lib] tt]
}

test planted-good {the trimmed copy that the planted ones start from holds} -body {
    planted good
} -result {}

test planted-double {a table twice too large still works short of its value} -body {
    planted double
} -match glob -result {{setup_falling A (1, 1) still works short of it, at *}}

test planted-swapped {setup_rising and setup_falling swapped on A are caught} -body {
    planted swapped
} -match glob -result {*setup_rising A*}

test planted-missing {a missing setup_rising group is named} -body {
    planted missing
} -returnCodes error -result {Liberty has no arc br_dand2_f1 CLK->B setup_rising}

test planted-sense {a setup_rising group with a rise_constraint table is refused} -body {
    set text [brdyn::read_file [file join $cases lib_constraints_good.lib]]
    set text [string map {"timing_type : setup_rising;\n        fall_constraint" "timing_type : setup_rising;\n        rise_constraint"} $text]
    brdyn::liberty_constraint $text br_dand2_f1 $dand2 setup_rising A
} -returnCodes error -result {Liberty br_dand2_f1 CLK->A setup_rising holds a rise_constraint, not only a fall_constraint}

test planted-index {a table indexed at other slews than char took is refused} -body {
    set text [string map {{index_1 ("0.0186, 2.507");} {index_1 ("0.0186, 1.263");}} \
        [brdyn::read_file [file join $cases lib_constraints_good.lib]]]
    brdyn::liberty_constraint $text br_dand2_f1 $dand2 setup_falling B
} -returnCodes error -result {Liberty br_dand2_f1 CLK->B setup_falling rise_constraint is indexed at 1.263 ns, not at 2.507}

test planted-index-edge {an index within 1e-4 of char's slew is taken, and one just past it is refused} -body {
    set text [brdyn::read_file [file join $cases lib_constraints_good.lib]]
    lmap given {2.50725 2.50726} {
        catch {brdyn::liberty_constraint [string map [list {index_1 ("0.0186, 2.507");} "index_1 (\"0.0186, $given\");"] \
            $text] br_dand2_f1 $dand2 setup_falling B}
    }
} -result {0 1}

test width-one-dimension {a width table is read as one value per CLK slew} -body {
    dict get [brdyn::liberty_constraint [brdyn::read_file [file join $cases lib_constraints_good.lib]] \
        br_dand2_f1 $dand2 width_low CLK] index_2
} -result {}

test width-short-values {a width table with fewer values than index points is refused} -body {
    set text [brdyn::read_file [file join $cases lib_constraints_good.lib]]
    regsub {(fall_constraint \(width_2\) \{\s*index_1 \("[^"]*"\);\s*values \(")[^,]*, } $text {\1} text
    brdyn::liberty_constraint $text br_dand2_f1 $dand2 width_low CLK
} -returnCodes error -result {Liberty br_dand2_f1 CLK->CLK min_pulse_width fall_constraint has no index_2 and its values are not one list as long as index_1}

# UNDECIDED BRACKET
# A bracket whose failing end passes leaves the search undecided, and char must stop.

test bisect-undecided {a bracket end that does not give its verdict stops the search} -setup {
    set saved $brdyn::brackets
    dict set brdyn::brackets setup_rising fail {0.25 0.25 0 100e-12}
    set folder [brdyn::fresh_folder test bisect_undecided]
    brdyn::spice_folder $folder tt
} -body {
    set search [brdyn::constraint_search $dand2 setup_rising A 0 0]
    set lines {}
    brdyn::bisect $folder undecided br_dand2_f1 $dand2 [brdyn::path build extracted br_dand2_f1.spice] 1.2 \
        [list $search] lines
} -cleanup {
    set brdyn::brackets $saved
} -returnCodes error -match glob -result {setup_rising:A/0/0: the bracket's fail end (0.1155 ns) did not fail (build/test/bisect_undecided/undecided_0.log)}

# GLITCH
# A data fall just inside setup_rising leaves Y under 10% of VDD through evaluate. Moved later by the
# larger of 30% and two bisection steps, it must show a pulse past 10%. Taken at the fastest slews,
# where the steps are finest.

proc glitch {corner} {
    global dand2 repository
    set vdd [dict get [brdyn::corner $corner] vdd]
    set info [brdyn::constraint_info $dand2 [brdyn::char_grid $corner]]
    set entry [brdyn::liberty_constraint [brdyn::read_file [built_liberty $corner]] br_dand2_f1 $info setup_rising A]
    set stated [lindex [dict get $entry values] 0 0]
    lassign [brdyn::recheck_values setup_rising $stated \
        [dict get [brdyn::constraint_log [char_log $corner]] setup_rising A 0 0]] inside later
    set search [brdyn::constraint_search $info setup_rising A 0 0]
    set benches [lmap {side value} [list inside $inside later $later] {
        brdyn::constraint_bench $info $vdd $search [expr {$value * 1e-9}] $side
    }]
    set folder [file join $repository build test glitch_$corner]
    brdyn::fresh_folder build test glitch_$corner
    brdyn::spice_folder $folder $corner
    set blocks [brdyn::run_benches $folder glitch br_dand2_f1 $info \
        [brdyn::path build extracted br_dand2_f1.spice] $vdd $benches]
    set limit [expr {0.1 * $vdd}]
    return [lmap side {inside later} {
        set peak [brdyn::figure $blocks $side peak here]
        set end [brdyn::figure $blocks $side y_end here]
        list $side [expr {$peak <= $limit ? "under" : "pulse"}] [expr {$end <= $limit ? "ends low" : "ends high"}]
    }]
}

foreach corner {tt ss} {
    test glitch-$corner "a data fall moved past setup_rising shows a pulse past 10% of VDD at $corner" -body {
        glitch $corner
    } -match glob -result {{inside under {ends low}} {later pulse *}}
}

cleanupTests
