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

proc train {from to crossings ramps} {
    set source [brdyn::edge_train $from $to $crossings $ramps]
    return [lmap n {1 2 3} {
        list [format %.4g [expr {[dict get $source t$n] * 1e12}]] [format %.4g [expr {[dict get $source r$n] * 1e12}]] \
            [format %.4f [dict get $source v$n]]
    }]
}

test train-whole {three edges apart keep their whole ramps and levels} -body {
    lrange [train 1.2 0 {100e-12 300e-12 500e-12} {40e-12 40e-12 40e-12}] 0 2
} -result {{80 40 0.0000} {280 40 1.2000} {480 40 0.0000}}

# Crossings 10 ps apart with 40 ps ramps: the edges meet at 105 ps and 115 ps, where the first edge has
# gone 62.5% of the way down and the second is 37.5% of the way back.
test train-middle-cut {a middle edge cut on both sides runs from one meeting to the next} -body {
    train 1.2 0 {100e-12 110e-12 120e-12} {40e-12 40e-12 40e-12}
} -result {{80 25 0.4500} {105 10 0.7500} {115 25 0.0000}}

test train-gone-first {a first pulse that is gone leaves the third edge alone} -body {
    lindex [train 1.2 0 {100e-12 60e-12 300e-12} {40e-12 40e-12 40e-12}] 0
} -result {280 40 0.0000}

test train-unused {edges a train does not use keep its last level, a second apart} -body {
    lrange [train 0 1.2 {100e-12} {40e-12}] 1 2
} -result {{1e+12 1 1.2000} {2e+12 1 1.2000}}

test train-before-zero {a train whose first edge would start before time 0 is refused} -body {
    brdyn::edge_train 1.2 0 {10e-12} {40e-12}
} -returnCodes error -result {the train at '10e-12' starts before time 0}

test train-four {a train of four edges is refused} -body {
    brdyn::edge_train 1.2 0 {1e-9 2e-9 3e-9 4e-9} {1e-11 1e-11 1e-11 1e-11}
} -returnCodes error -match glob -result {an edge train takes one to three crossings*}

test train-ramps {a train with fewer ramps than crossings is refused} -body {
    brdyn::edge_train 1.2 0 {1e-9 2e-9} {1e-11}
} -returnCodes error -match glob -result {an edge train takes one to three crossings*}

# A whole precharge starts to rise at rise less half the clock ramp; a runt where its edges meet.
test late-edge-whole {an input's edge ends as a whole precharge starts to rise} -body {
    format %.4g [expr {[brdyn::late_edge 1e-9 40e-12 200e-12 30e-12] * 1e12}]
} -result 965

test late-edge-runt {an input's edge ends at the bottom of a runt precharge} -body {
    format %.4g [expr {[brdyn::late_edge 5e-9 4e-9 1e-9 30e-12] * 1e12}]
} -result 4485

# FUNCTION
# The side inputs come from the cell's function: the states of the other inputs in which the pin alone
# decides Y with CLK high, fewest inputs high first.

proc states {function data pin} {
    brdyn::side_states [dict create function $function clock CLK data $data] $pin
}

test states-and {in an AND the other input is high} -body {
    list [states CLK&A&B {A B} A] [states CLK&A&B {A B} B]
} -result {{{B 1}} {{A 1}}}

test states-or {in an OR the other input is low} -body {
    states CLK&(A|B) {A B} B
} -result {{A 0}}

test states-buffer {a one-input cell has one empty state} -body {
    states CLK&A {A} A
} -result {{}}

# Three states let A decide A&B|C&D: B high, and C and D not both high.
test states-ao22 {every state in which the pin decides Y is given, fewest inputs high first} -body {
    states {CLK&(A&B | C&D)} {A B C D} A
} -result {{B 1 C 0 D 0} {B 1 C 1 D 0} {B 1 C 0 D 1}}

test states-never {a pin that decides Y in no state is refused} -body {
    states CLK&A {A B} B
} -returnCodes error -result {B decides Y of 'CLK&A' in no state of the other inputs}

test function-unknown-name {a name with no level is refused} -body {
    states CLK&A&C {A B} A
} -returnCodes error -result {function 'CLK&A&C' names C, which has no level}

test function-garbled {an operator char does not read is refused} -body {
    brdyn::function_value CLK&A^B {CLK 1 A 1 B 0}
} -returnCodes error -result {function 'CLK&A^B' holds '^', which char does not read}

test function-unbalanced {a function that does not parse is refused} -body {
    brdyn::function_value {CLK&(A|B} {CLK 1 A 1 B 0}
} -returnCodes error -result {function 'CLK&(A|B' does not parse}

test function-values {the function is read with & before |, and ! on a name} -body {
    lmap levels {{A 1 B 0 C 1} {A 0 B 0 C 1} {A 0 B 1 C 0}} {brdyn::function_value {A&!B | C&A} $levels}
} -result {1 0 0}

# BRACKETS

# Setup 50 ps and a 31 ps ramp: the fall's 50% point 65.5 ps before CLK's, and a runt of a quarter of VDD.
# CLK falls at 1 ns here.
test bracket-hold-fail {hold_falling's failing end is where its pulse peaks at a quarter of VDD} -body {
    set search [brdyn::constraint_search $dand2 hold_falling A 0 0 50e-12]
    set ramp [dict get $search data_ramp]
    set pulse [brdyn::runt_pulse 0 1.2 [expr {1e-9 - 50e-12}] $ramp [expr {1e-9 + [dict get $search fail]}] $ramp]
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
    set bench [dict create name p verdict [list [brdyn::verdict_of $measure \
        [expr {$measure eq "peak" ? "below" : "above"}] 1.2 [expr {$measure eq "peak" ? 10 : 90}]]]]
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

# The low phase's bench holds two bounds, X recharged and Y under 10% in the next evaluate.
proc low_verdict {x_top peak} {
    set bench [dict create name p verdict [list [brdyn::verdict_of x_top above 1.2 90] \
        [brdyn::verdict_of peak below 1.2 10]]]
    brdyn::bench_passed $bench [brdyn::measure_blocks "== point p\nx_top = $x_top\npeak = $peak\n"] here
}

test verdict-two-hold {a bench that keeps both bounds passes} -body {
    low_verdict 1.08 0.12
} -result 1

test verdict-two-first {a bench that breaks its first bound only fails} -body {
    low_verdict 1.0799 0.12
} -result 0

test verdict-two-second {a bench that breaks its second bound only fails} -body {
    low_verdict 1.08 0.1201
} -result 0

# A bench of two parts, each with a bound from below on peak and one from above on x_top.
proc worst {first second} {
    set verdict [list [brdyn::verdict_of peak below 1.2 10] [brdyn::verdict_of x_top above 1.2 90]]
    set bench [dict create name p parts [list [dict create name p#0 verdict $verdict] [dict create name p#1 verdict $verdict]]]
    set text "== point p#0\npeak = [lindex $first 0]\nx_top = [lindex $first 1]\n"
    append text "== point p#1\npeak = [lindex $second 0]\nx_top = [lindex $second 1]\n"
    set blocks [brdyn::measure_blocks $text]
    return [list [brdyn::bench_worst $bench $blocks here] [brdyn::bench_passed $bench $blocks here]]
}

test worst-first {the largest peak and least x_top are taken when both are in the first part} -body {
    worst {0.11 1.09} {0.05 1.15}
} -result {{peak 0.11 x_top 1.09} 1}

test worst-second {the largest peak and least x_top are taken when both are in the second part} -body {
    worst {0.05 1.15} {0.11 1.09}
} -result {{peak 0.11 x_top 1.09} 1}

test worst-split {each measure's worst is taken from the part that holds it, and either part can fail the bench} -body {
    worst {0.13 1.15} {0.05 1.07}
} -result {{peak 0.13 x_top 1.07} 0}

test verdict-failed-measure {a measure ngspice could not take is an error, not a verdict} -body {
    set bench [dict create name p verdict [list [brdyn::verdict_of peak below 1.2 10]]]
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
    set file [log_case good "setup_rising:A/0/0@fail         -0.3  peak 1.2000  fail\nwidth_low:CLK/0/1@pass  1.5  x_top 1.0791  peak 0.0012  pass\nresult hold_falling A 1 0 stated 0 raw -0.25 step 0.1\n"]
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
        set point [brdyn::bench_width_high $info 1.2 100e-12 23.25e-12 200e-12]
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
    set info [brdyn::with_precharge $dand2 {200e-12 1.5e-9}]
    set search [brdyn::constraint_search $info setup_rising A 0 0]
    set lines {}
    brdyn::bisect $folder undecided br_dand2_f1 $info [brdyn::path build extracted br_dand2_f1.spice] 1.2 \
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
    set text [brdyn::read_file [built_liberty $corner]]
    set info [brdyn::with_precharge $info [brdyn::liberty_precharge $text br_dand2_f1 $info]]
    set entry [brdyn::liberty_constraint $text br_dand2_f1 $info setup_rising A]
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

# PREVIOUS CYCLE
# Every bench but the low phase's takes the least low width at its CLK slew as the precharge of its
# previous cycle.

test precharge-count {a precharge list that is not one a CLK slew is refused} -body {
    brdyn::with_precharge $dand2 {2e-10}
} -returnCodes error -result {the previous cycle takes 2 least low widths, one a CLK slew, not '2e-10'}

test precharge-zero {a least low width of zero is refused, and the least positive one taken} -body {
    list [catch {brdyn::with_precharge $dand2 {2e-10 0}} message] $message \
        [dict get [brdyn::with_precharge $dand2 {2e-10 1e-15}] precharge]
} -result {1 {a least low width of '0' s leaves no precharge for the previous cycle} {2e-10 1e-15}}

test precharge-garbled {a least low width with a unit glued on is refused} -body {
    brdyn::with_precharge $dand2 {2e-10 1.5ns}
} -returnCodes error -result {a least low width of '1.5ns' s leaves no precharge for the previous cycle}

test precharge-liberty {the least low widths are read from the Liberty's low-phase table, in s} -body {
    lmap width [brdyn::liberty_precharge [brdyn::read_file [file join $cases lib_constraints_good.lib]] \
        br_dand2_f1 $dand2] {format %.5g $width}
} -result {1.428e-10 1.255e-09}

test bench-no-precharge {a bench that needs a previous cycle is refused without the least low width} -body {
    brdyn::constraint_bench $dand2 1.2 [brdyn::constraint_search $dand2 setup_rising A 0 0] 0 p
} -returnCodes error -result {setup_rising:A/0/0: no least low width for the previous cycle of its bench}

# One part for each data input and share of the precharge; X is judged where every input falls late.
test bench-low-parts {the low phase's bench needs no least low width and holds a part for each input and share} -body {
    set bench [brdyn::constraint_bench $dand2 1.2 [brdyn::constraint_search $dand2 width_low CLK 0 1] 1e-9 p]
    lmap part [dict get $bench parts] {
        list [dict get $part name] [lmap verdict [dict get $part verdict] {lindex $verdict 0}]
    }
} -result {{p#A0 peak} {p#A1 peak} {p#A2 peak} {p#A3 peak} {p#A4 {peak x_top}} {p#B0 peak} {p#B1 peak} {p#B2 peak} {p#B3 peak} {p#B4 {peak x_top}} {p#Alow peak} {p#Blow peak}}

# In an OR each input decides Y with the other low, so nothing rises in the precharge and no low part
# is added.
test bench-low-parts-or {the low phase of br_dor2_f1 holds the share parts only} -body {
    set info [brdyn::constraint_info [brdyn::char_cell br_dor2_f1] [brdyn::char_grid tt]]
    set bench [brdyn::constraint_bench $info 1.2 [brdyn::constraint_search $info width_low CLK 0 0] 200e-12 p]
    lmap part [dict get $bench parts] {dict get $part label}
} -result {A0 A1 A2 A3 A4 B0 B1 B2 B3 B4}

# A precharge of 200 ps at the fastest slew, a 31 ps ramp: CLK's fall crosses 50% 200 ps before its
# rise, which starts 15.5 ps before that, so A's fall ends 0, 46.1, 92.2, 138.4 and 184.5 ps after CLK's
# fall while B stays high.
test bench-low-shares {each part lets its input fall at its share of the precharge} -body {
    set bench [brdyn::constraint_bench $dand2 1.2 [brdyn::constraint_search $dand2 width_low CLK 0 0] 200e-12 p]
    set fall [expr {[dict get $bench rise] - 200e-12}]
    lmap part [lrange [dict get $bench parts] 0 4] {
        set a [dict get $part sources A]
        list [format %.1f [expr {([dict get $a t1] + [dict get $a r1] - $fall) * 1e12}]] [dict get $part sources B v1]
    }
} -result {{0.0 1.2} {46.1 1.2} {92.2 1.2} {138.4 1.2} {184.5 1.2}}

# br_dor2_f1's setup_falling on A at the fastest slews after a 200 ps precharge: CLK and both inputs
# start high, CLK falls 200 ps before its rise, and A and B fall to end as CLK starts to rise.
test bench-previous-cycle {a setup_falling bench starts from an evaluate with the whole pull-down on} -body {
    set info [brdyn::with_precharge [brdyn::constraint_info [brdyn::char_cell br_dor2_f1] [brdyn::char_grid tt]] \
        {200e-12 1.5e-9}]
    set bench [brdyn::constraint_bench $info 1.2 [brdyn::constraint_search $info setup_falling A 0 0] 50e-12 p]
    set rise [dict get $bench rise]
    set clock [dict get $bench sources CLK]
    set ramp [dict get $clock r2]
    set starts [list [dict get $clock v0]]
    foreach pin {A B} {
        set source [dict get $bench sources $pin]
        lappend starts [dict get $source v0] [dict get $source v1]
        lappend ends [format %.3g [expr {($rise - $ramp / 2.0 - [dict get $source t1] - [dict get $source r1]) * 1e12}]]
    }
    list $starts [format %.4g [expr {($rise - [dict get $clock t1] - [dict get $clock r1] / 2.0) * 1e12}]] $ends
} -result {{1.2 1.2 0 1.2 0} 200 {0 0}}

# SIDE INPUTS
# In a bench whose Y must stay low, an input that is high in the evaluate under test crosses 50% with
# CLK's fall and rises to end as CLK starts to rise; one that is low in it falls with the pin under test.
# A precharge of 200 ps at the fastest slews, 31 ps ramps.

# The 50% crossing of edge n of a source whose edges are whole, in s.
proc crossing {source n} {
    expr {[dict get $source t$n] + [dict get $source r$n] / 2.0}
}

test side-rise-and {in br_dand2_f1's setup_rising of B, A is low through the precharge and rises as CLK starts to rise} -body {
    set info [brdyn::with_precharge $dand2 {200e-12 1.5e-9}]
    set bench [brdyn::constraint_bench $info 1.2 [brdyn::constraint_search $info setup_rising B 0 0] 20e-12 p]
    set rise [dict get $bench rise]
    set a [dict get $bench sources A]
    set clock [dict get $bench sources CLK]
    list [dict get $a v0] [dict get $a v1] [dict get $a v2] \
        [format %.1f [expr {($rise - [crossing $a 1]) * 1e12}]] \
        [format %.1f [expr {([dict get $clock t2] - [dict get $a t2] - [dict get $a r2]) * 1e12}]] \
        [format %.1f [expr {($rise - [crossing [dict get $bench sources B] 1]) * 1e12}]]
} -result {1.2 0 1.2 200.0 0.0 20.0}

test side-fall-or {in br_dor2_f1's setup_rising of A, B falls with A at A's time and slew} -body {
    set info [brdyn::with_precharge [brdyn::constraint_info [brdyn::char_cell br_dor2_f1] [brdyn::char_grid tt]] \
        {200e-12 1.5e-9}]
    set bench [brdyn::constraint_bench $info 1.2 [brdyn::constraint_search $info setup_rising A 1 0] -50e-12 p]
    set a [dict get $bench sources A]
    set b [dict get $bench sources B]
    list [expr {[dict get $a t1] == [dict get $b t1] && [dict get $a r1] == [dict get $b r1]}] \
        [format %.1f [expr {([crossing $b 1] - [dict get $bench rise]) * 1e12}]] [dict get $b v1]
} -result {1 50.0 0}

test side-low-part {in the low phase's part Alow, A crosses 50% with CLK's fall and B rises as CLK starts to rise} -body {
    set bench [brdyn::constraint_bench $dand2 1.2 [brdyn::constraint_search $dand2 width_low CLK 0 0] 200e-12 p]
    set part [lindex [dict get $bench parts] end-1]
    set clock [dict get $part sources CLK]
    set a [dict get $part sources A]
    set b [dict get $part sources B]
    list [dict get $part label] [expr {[crossing $a 1] == [crossing $clock 1]}] [dict get $a v2] \
        [expr {[crossing $b 1] == [crossing $clock 1]}] \
        [format %.1f [expr {([dict get $clock t2] - [dict get $b t2] - [dict get $b r2]) * 1e12}]] [dict get $b v2]
} -result {Alow 1 0 1 0.0 1.2}

# A function in which the pin decides Y in more than one state gets one part a state: for A of
# A&B|C&D, C and D fall with A in the first, C rises late in the second and D in the third; B rises
# late in all three. No cell of ours has such a function yet.
test side-parts-ao22 {setup_rising takes a part for each state in which the pin decides Y} -body {
    set info [brdyn::with_precharge [brdyn::constraint_info [dict create kind footed function {CLK&(A&B | C&D)} \
        clock CLK data {A B C D} evaluate {A B} output Y] [brdyn::char_grid tt]] {200e-12 1.5e-9}]
    set bench [brdyn::constraint_bench $info 1.2 [brdyn::constraint_search $info setup_rising A 0 0] 20e-12 p]
    lmap part [dict get $bench parts] {
        list [dict get $part name] [lmap pin {B C D} {
            set source [dict get $part sources $pin]
            expr {[dict get $source v2] == 1.2 ? "rise" : "fall"}
        }]
    }
} -result {{p#s1 {rise fall fall}} {p#s2 {rise rise fall}} {p#s3 {rise fall rise}}}

# A second simulation at two points of findings R16 and R17: char's bench with the side inputs as they
# were before, steady high in br_dand2_f1 and falling late in br_dor2_f1, and with the side inputs of the
# bench now. At the figure the Liberty stated before (tests/cases/setup_rising_before.txt) the old history
# passes and the new one fails; at the figure of the built Liberty the new one passes. The bench of
# br_dand2_f1 also reads n1 and n2, under A, where A starts to rise.
proc side_history {cell corner pin i j} {
    global cases repository side_found
    if {[info exists side_found($cell/$corner/$pin/$i/$j)]} {
        return $side_found($cell/$corner/$pin/$i/$j)
    }
    set before {}
    foreach line [split [string trim [brdyn::read_file [file join $cases setup_rising_before.txt]]] \n] {
        if {[string index $line 0] eq "#"} {
            continue
        }
        if {[llength $line] != 7 || ![brdyn::is_number [lindex $line 5]] || ![brdyn::is_number [lindex $line 6]]} {
            error "unreadable line in setup_rising_before.txt: $line"
        }
        if {[lrange $line 0 4] eq [list $cell $corner $pin $i $j]} {
            set before [lrange $line 5 6]
        }
    }
    if {$before eq ""} {
        error "setup_rising_before.txt has no $cell $corner $pin ($i, $j)"
    }
    lassign $before old old_precharge
    set vdd [dict get [brdyn::corner $corner] vdd]
    set info [brdyn::constraint_info [brdyn::char_cell $cell] [brdyn::char_grid $corner]]
    set text [brdyn::read_file [built_liberty $corner]]
    set new [lindex [brdyn::table_rows setup_rising [brdyn::liberty_constraint $text $cell $info setup_rising $pin]] $i $j]
    set search [brdyn::constraint_search $info setup_rising $pin $i $j]

    # the old bench with the least low width stated before, the new one with the built Liberty's
    set built [brdyn::liberty_precharge $text $cell $info]
    set benches {}
    foreach {history value widths} [list old $old [lreplace $built $j $j [expr {$old_precharge * 1e-9}]] \
            new $old $built stated $new $built] {
        set bench [brdyn::constraint_bench [brdyn::with_precharge $info $widths] $vdd $search [expr {$value * 1e-9}] $history]
        if {$history eq "old"} {
            set clock_ramp [dict get $search clock_ramp]
            dict set bench sources [dict merge [dict get $bench sources] [brdyn::side_sources $info $vdd $pin \
                [dict get $bench rise] $clock_ramp [lindex $widths $j] [dict get $search data_ramp]]]
        } elseif {$cell eq "br_dand2_f1"} {
            set a [dict get $bench sources A]
            foreach node {n1 n2} {
                dict lappend bench measures [format "meas tran $node find v(xdut.$node) at=%.6g" [dict get $a t2]]
            }
        }
        lappend benches $bench
    }
    set folder [file join $repository build test side_history_${cell}_$corner]
    brdyn::fresh_folder build test side_history_${cell}_$corner
    brdyn::spice_folder $folder $corner
    set blocks [brdyn::run_benches $folder side $cell $info [brdyn::path build extracted $cell.spice] $vdd $benches]
    set found [dict create old $old new $new]
    foreach bench $benches {
        set name [dict get $bench name]
        dict set found $name [list [brdyn::bench_passed $bench $blocks side] \
            [format %.3f [expr {[brdyn::figure $blocks $name peak side] / $vdd}]]]
        if {$cell eq "br_dand2_f1" && $name ne "old"} {
            foreach node {n1 n2} {
                dict set found $name:$node [brdyn::figure $blocks $name $node side]
            }
        }
    }
    puts "side-history $cell $corner $pin ($i, $j): old figure $old ns, new [format %.4f $new] ns, peak/VDD\
        old history [lindex [dict get $found old] 1], new [lindex [dict get $found new] 1],\
        new at its figure [lindex [dict get $found stated] 1]"
    set side_found($cell/$corner/$pin/$i/$j) $found
    return $found
}

test side-history-and-ss {br_dand2_f1 ss B (1, 0): the old side history passes at the old figure, the new fails there and passes at the new figure} -body {
    set found [side_history br_dand2_f1 ss B 1 0]
    list [lindex [dict get $found old] 0] [lindex [dict get $found new] 0] [lindex [dict get $found stated] 0]
} -result {1 0 1}

test side-history-or-tt {br_dor2_f1 tt A (1, 0): the old side history passes at the old figure, the new fails there and passes at the new figure} -body {
    set found [side_history br_dor2_f1 tt A 1 0]
    list [lindex [dict get $found old] 0] [lindex [dict get $found new] 0] [lindex [dict get $found stated] 0]
} -result {1 0 1}

test side-stack-drained {in br_dand2_f1's setup_rising of B at ss, A rises onto n1 and n2 below 0.1 V} -body {
    set found [side_history br_dand2_f1 ss B 1 0]
    lmap node {n1 n2} {
        set level [dict get $found stated:$node]
        expr {$level < 0.1 ? "$node below" : [format "%s at %.3f V" $node $level]}
    }
} -result {{n1 below} {n2 below}}

# Every setup_rising point of br_dand2_f1 and br_dor2_f1 that char stated was simulated in its search with
# the side inputs as above, and kept Y at or under 10% of VDD: the bench line at the stated value in the
# run's constraints.log passed with its peak under the limit.
proc stated_points {cell corner} {
    set vdd [dict get [brdyn::corner $corner] vdd]
    set log [char_log $corner $cell]
    set lines [split [brdyn::read_file $log] \n]
    set bad {}
    set count 0
    dict for {pin rows} [dict get [brdyn::constraint_log $log] setup_rising] {
        dict for {i columns} $rows {
            dict for {j figures} $columns {
                set stated [lindex $figures 0]
                set found 0
                foreach line $lines {
                    if {[regexp "^setup_rising:$pin/$i/$j\\S*\\s+(\\S+)\\s+peak (\\S+)\\s.*\\s(pass|fail)$" $line -> value peak verdict]
                            && abs($value - $stated) <= 1e-6 * max(1e-3, abs($stated))} {
                        set found 1
                        if {$verdict ne "pass" || $peak > 0.1 * $vdd} {
                            lappend bad "$pin ($i, $j) peak $peak V $verdict"
                        }
                    }
                }
                if {!$found} {
                    lappend bad "$pin ($i, $j): no bench at $stated ns"
                }
                incr count
            }
        }
    }
    return [list $count $bad]
}

foreach cell {br_dand2_f1 br_dor2_f1} {
    foreach corner {tt ss} {
        test setup-rising-stated-$cell-$corner "every setup_rising point of $cell at $corner keeps Y low at its stated value" -body {
            stated_points $cell $corner
        } -result {8 {}}
    }
}

test width-low-window {a low phase too short for X's window before the late falls gives it 1 ps} -body {
    set bench [brdyn::bench_width_low $dand2 1.2 0 23.25e-12 1e-9]
    set part [lsearch -inline -index 0 [lmap part [dict get $bench parts] {list [dict get $part label] $part}] B4]
    lassign [regexp -inline {from=(\S+) to=(\S+)} [lindex [dict get [lindex $part 1] measures] end]] -> from to
    format %.4g [expr {($to - $from) * 1e12}]
} -result 1

# At ss, setup_rising on A at the fastest slews, with char's bench after its previous cycle and with the
# same bench started from the operating point of CLK low and both inputs high. The nodes are read where
# CLK starts its rise under test, in the benches of the bracket's failing end, where A falls after it,
# and both benches are bisected together ten times from char's bracket.
proc previous_cycle {corner} {
    global dand2 repository
    set vdd [dict get [brdyn::corner $corner] vdd]
    set info [brdyn::constraint_info $dand2 [brdyn::char_grid $corner]]
    set text [brdyn::read_file [built_liberty $corner]]
    set info [brdyn::with_precharge $info [brdyn::liberty_precharge $text br_dand2_f1 $info]]
    set stated [lindex [dict get [brdyn::liberty_constraint $text br_dand2_f1 $info setup_rising A] values] 0 0]
    set step [lindex [dict get [brdyn::constraint_log [char_log $corner]] setup_rising A 0 0] 2]
    set search [brdyn::constraint_search $info setup_rising A 0 0]
    set folder [file join $repository build test previous_cycle_$corner]
    brdyn::fresh_folder build test previous_cycle_$corner
    brdyn::spice_folder $folder $corner
    set netlist [brdyn::path build extracted br_dand2_f1.spice]

    set ends [dict create real [list [dict get $search pass] [dict get $search fail]] \
        dc [list [dict get $search pass] [dict get $search fail]]]
    set nodes {}
    for {set round 0} {$round <= 10} {incr round} {
        set benches {}
        set tried {}
        foreach history {real dc} {
            lassign [dict get $ends $history] pass fail
            set values [expr {$round == 0 ? [list $pass $fail] : [list [expr {($pass + $fail) / 2.0}]]}]
            foreach value $values {
                set bench [brdyn::constraint_bench $info $vdd $search $value $history/[llength $benches]]
                set start [expr {[dict get $bench rise] - [dict get $search clock_ramp] / 2.0}]
                if {$history eq "dc"} {
                    dict set bench sources CLK [brdyn::one_edge 0 $vdd [dict get $bench rise] [dict get $search clock_ramp]]
                }
                dict lappend bench measures [format "meas tran n1 find v(xdut.n1) at=%.6g" $start] \
                    [format "meas tran n2 find v(xdut.n2) at=%.6g" $start]
                lappend benches $bench
                lappend tried $history $value
            }
        }
        set blocks [brdyn::run_benches $folder round_$round br_dand2_f1 $info $netlist $vdd $benches]
        foreach bench $benches {history value} $tried {
            set passed [brdyn::bench_passed $bench $blocks round_$round]
            if {$round == 0} {
                if {$passed != ($value == [lindex [dict get $ends $history] 0])} {
                    error "the $history bench's bracket end at $value s did not give its verdict"
                }

                # the failing end lets the data fall after CLK's rise, so its nodes are the cycle's alone
                if {$value == [lindex [dict get $ends $history] 1]} {
                    foreach node {n1 n2} {
                        dict set nodes $history $node [brdyn::figure $blocks [dict get $bench name] $node round_0]
                    }
                }
                continue
            }
            lassign [dict get $ends $history] pass fail
            dict set ends $history [expr {$passed ? [list $value $fail] : [list $pass $value]}]
        }
    }
    set fine [expr {abs([lindex [dict get $ends real] 0] - [lindex [dict get $ends real] 1]) * 1e9}]
    return [list $nodes [expr {[lindex [dict get $ends real] 0] * 1e9}] [expr {[lindex [dict get $ends dc] 0] * 1e9}] \
        $stated $step $fine]
}

test previous-cycle-ss {at ss the internal nodes start below their DC values and setup_rising moves the safe way} -body {
    lassign [previous_cycle ss] nodes real dc stated step fine
    set found {}
    foreach node {n1 n2} {
        set drop [expr {[dict get $nodes dc $node] - [dict get $nodes real $node]}]
        lappend found [expr {$drop > 0.1 ? "$node below" : [format "%s %.3f V against %.3f V" $node \
            [dict get $nodes real $node] [dict get $nodes dc $node]]}]
    }
    lappend found [expr {$real > $dc + $fine ? "later" : [format "%.4f ns against %.4f ns" $real $dc]}]
    lappend found [expr {$stated >= $real - $fine && $stated <= $real + $step + $fine ? "stated within a step" \
        : [format "stated %.4f ns, boundary %.4f ns, step %.4f ns" $stated $real $step]}]
    puts [format "previous-cycle-ss: n1 %.3f V (DC %.3f V), n2 %.3f V (DC %.3f V), boundary %.4f ns (from DC %.4f ns), stated %.4f ns" \
        [dict get $nodes real n1] [dict get $nodes dc n1] [dict get $nodes real n2] [dict get $nodes dc n2] $real $dc $stated]
    set found
} -result {{n1 below} {n2 below} later {stated within a step}}

# LOW-PHASE SHARES
# br_dor2_f1 at ss at its stated low phase and the fastest CLK slew: Y's peak from CLK's rise in each part
# of the low phase's bench.

proc low_parts {cell corner} {
    global repository
    set vdd [dict get [brdyn::corner $corner] vdd]
    set info [brdyn::constraint_info [brdyn::char_cell $cell] [brdyn::char_grid $corner]]
    set text [brdyn::read_file [built_liberty $corner]]
    set width [lindex [brdyn::liberty_precharge $text $cell $info] 0]
    set bench [brdyn::constraint_bench $info $vdd [brdyn::constraint_search $info width_low CLK 0 0] $width low]
    set folder [file join $repository build test low_parts_$corner]
    brdyn::fresh_folder build test low_parts_$corner
    brdyn::spice_folder $folder $corner
    set blocks [brdyn::run_benches $folder parts $cell $info [brdyn::path build extracted $cell.spice] $vdd [list $bench]]
    return [list [brdyn::bench_passed $bench $blocks parts] [lmap part [dict get $bench parts] {
        list [dict get $part label] [brdyn::figure $blocks [dict get $part name] peak parts]
    }]]
}

test low-shares-dor2-ss {at ss the stated low phase holds in every part, and an earlier fall than the last is the worst} -body {
    lassign [low_parts br_dor2_f1 ss] passed peaks
    set worst [lindex [lsort -real -decreasing -index 1 $peaks] 0]
    puts "low-shares-dor2-ss: [join [lmap pair $peaks {format "%s %.4f V" {*}$pair}] {, }]"
    list $passed [expr {[string index [lindex $worst 0] end] < 4 ? "earlier" : "last: $worst"}]
} -result {1 earlier}

# LONG PRECHARGE
# A clock held low for a long time, as a gated clock is, leaves the stack of br_dand2_f1 charged to its
# operating point, above where a least low width leaves it. The high phase and setup_falling are taken
# after the least low width, as the plan's rule says; here the same benches start instead from the
# operating point with CLK low, at ss, at the stated value, and must still pass.

proc long_precharge {kind pin i j} {
    global dand2 repository
    set corner ss
    set vdd [dict get [brdyn::corner $corner] vdd]
    set info [brdyn::constraint_info $dand2 [brdyn::char_grid $corner]]
    set text [brdyn::read_file [built_liberty $corner]]
    set info [brdyn::with_precharge $info [brdyn::liberty_precharge $text br_dand2_f1 $info]]
    set rows [brdyn::table_rows $kind [brdyn::liberty_constraint $text br_dand2_f1 $info $kind $pin]]
    set stated [lindex $rows $i $j]
    set search [brdyn::constraint_search $info $kind $pin $i $j]
    set bench [brdyn::constraint_bench $info $vdd $search [expr {$stated * 1e-9}] long]
    set clock [dict get $bench sources CLK]
    set ramp [dict get $search clock_ramp]
    set fall [expr {[dict get $clock t3] + [dict get $clock r3] / 2.0}]
    dict set bench sources CLK [brdyn::runt_pulse 0 $vdd [dict get $bench rise] $ramp $fall $ramp]
    foreach other [dict get $info data] {
        if {$other ne $pin} {
            dict set bench sources $other [brdyn::steady $vdd]
        }
    }
    if {$kind eq "setup_falling"} {
        set source [dict get $bench sources $pin]
        dict set bench sources $pin [brdyn::one_edge 0 $vdd [expr {[dict get $source t2] + [dict get $source r2] / 2.0}] \
            [dict get $search data_ramp]]
    }
    set folder [file join $repository build test long_precharge_${kind}_$pin]
    brdyn::fresh_folder build test long_precharge_${kind}_$pin
    brdyn::spice_folder $folder $corner
    set blocks [brdyn::run_benches $folder long br_dand2_f1 $info [brdyn::path build extracted br_dand2_f1.spice] \
        $vdd [list $bench]]
    return [list $stated [brdyn::bench_passed $bench $blocks long] [format %.4f [brdyn::figure $blocks long top long]]]
}

test long-precharge-high-ss {at ss the stated high phase still discharges X after a long precharge} -body {
    lassign [long_precharge width_high CLK 0 0] stated passed top
    puts "long-precharge-high-ss: high phase $stated ns, Y reaches $top V"
    set passed
} -result 1

test long-precharge-setup-falling-ss {at ss the stated setup_falling of B still evaluates after a long precharge} -body {
    lassign [long_precharge setup_falling B 1 0] stated passed top
    puts "long-precharge-setup-falling-ss: setup_falling $stated ns, Y reaches $top V"
    set passed
} -result 1

cleanupTests
