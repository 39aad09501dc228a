namespace eval brdyn {
    # SEARCH
    variable constraint_steps 6
    variable glitch_pct 10
    variable full_pct 90

    # Constraint benches load Y with the smallest grid load, so that each figure is the cell's own and
    # the load's share stays in the delay arcs, where OpenSTA adds it.
    variable constraint_load_index 0

    # Y is watched this long after the last edge of a bench that should leave it low.
    variable watch_window 1e-9
    variable bench_start 100e-12

    # Bracket of each kind, in s: the end that must fail and the end that must pass, as shares of the
    # data ramp, the clock ramp and the setup_falling found, plus a margin. A slow edge acts near its
    # threshold rather than at 50%, so a quarter of each ramp covers it. The ends are simulated before
    # the search starts. hold_falling passes once its fall starts after CLK's, and fails where its
    # pulse peaks at a quarter of VDD.
    variable brackets {
        setup_rising  {fail {-0.25 -0.25  0 -300e-12} pass {0.25 0.25 0 100e-12}}
        setup_falling {fail {-0.25 -0.25  0 -50e-12}  pass {0.25 0.25 0 500e-12}}
        hold_falling  {fail {-0.5   0    -1  0}       pass {0.5  0    0 10e-12}}
        width_high    {fail {0      0     0  0}       pass {0    0.5  0 500e-12}}
        width_low     {fail {0      0     0  0}       pass {0    0.5  0 1e-9}}
    }
}

# SOURCES

# A pulse whose first edge crosses 50% at first and second edge at second, each a straight ramp of its
# own full length. Edges that overlap are cut where they meet, so a pulse narrower than its ramps is a
# runt, as a real narrow pulse would be.
proc brdyn::runt_pulse {from to first first_ramp second second_ramp} {
    set start [expr {$first - $first_ramp / 2.0}]
    set end [expr {$second + $second_ramp / 2.0}]
    set top [expr {$first + $first_ramp / 2.0}]
    set drop [expr {$second - $second_ramp / 2.0}]
    if {$top <= $drop} {
        return [pulse $from $to $start $first_ramp $drop $second_ramp]
    }
    set meet [expr {($first * $second_ramp + $second * $first_ramp) / ($first_ramp + $second_ramp)}]
    set share [expr {($meet - $first) / $first_ramp + 0.5}]
    if {$share <= 0} {
        return [steady $from]
    }
    set peak [expr {$from + $share * ($to - $from)}]
    return [dict create v0 $from v1 $peak v2 $from t1 $start r1 [expr {$meet - $start}] \
        t2 $meet r2 [expr {$end - $meet}]]
}

# One edge at time middle (50%), then the level held past the end of any bench.
proc brdyn::one_edge {from to middle ramp} {
    return [pulse $from $to [expr {$middle - $ramp / 2.0}] $ramp 1.0 1e-12]
}

# BENCHES
# A bench is a point of char (name, sources, load, stop, step, measures) with a verdict: the measure
# and the bound that Y must keep. Every input is set, because alterparam values last between points.

proc brdyn::verdict_of {measure bound vdd pct} {
    return [list $measure $bound [level $vdd $pct]]
}

# A data fall before CLK rises (setup_rising): the pin starts high with the side inputs, falls value
# before CLK's rise, and Y must stay under glitch_pct from the start to the end of the watch window.
proc brdyn::bench_setup_rising {info vdd pin value data_ramp clock_ramp latest} {
    variable bench_start
    variable watch_window
    variable glitch_pct
    set rise [expr {$bench_start + $data_ramp / 2.0 + $latest}]
    set fall [expr {$rise - $value}]
    set stop [expr {max($rise + $clock_ramp / 2.0, $fall + $data_ramp / 2.0) + $watch_window}]
    set sources [side_sources $info $vdd $pin]
    dict set sources [dict get $info clock] [one_edge 0 $vdd $rise $clock_ramp]
    dict set sources $pin [one_edge $vdd 0 $fall $data_ramp]
    return [dict create sources $sources stop $stop \
        measures [list [format "meas tran peak max v(y) from=0 to=%.6g" $stop] [end_measure y_end $stop]] \
        verdict [verdict_of peak below $vdd $glitch_pct]]
}

# A data rise before CLK falls (setup_falling): CLK is high, the pin rises value before CLK's fall, and
# Y must pass full_pct before CLK's fall crosses 50%. With a hold, the pin falls hold after CLK's fall.
proc brdyn::bench_setup_falling {info vdd pin value data_ramp clock_ramp latest {hold {}}} {
    variable bench_start
    variable full_pct
    set clock_rise [expr {$bench_start + $clock_ramp / 2.0}]
    set clock_fall [expr {$bench_start + $clock_ramp + 100e-12 + $latest + $data_ramp / 2.0}]
    set data_rise [expr {$clock_fall - $value}]
    set stop [expr {$clock_fall + $clock_ramp / 2.0}]
    set sources [side_sources $info $vdd $pin]
    dict set sources [dict get $info clock] [runt_pulse 0 $vdd $clock_rise $clock_ramp $clock_fall $clock_ramp]
    if {$hold eq ""} {
        dict set sources $pin [one_edge 0 $vdd $data_rise $data_ramp]
    } else {
        dict set sources $pin [runt_pulse 0 $vdd $data_rise $data_ramp [expr {$clock_fall + $hold}] $data_ramp]
    }
    return [dict create sources $sources stop $stop \
        measures [list [format "meas tran top max v(y) from=0 to=%.6g" $clock_fall]] \
        verdict [verdict_of top above $vdd $full_pct]]
}

# hold_falling: the pin rises at the latest time that still evaluates (its setup_falling) and falls
# value after CLK's fall; Y must still pass full_pct before CLK falls.
proc brdyn::bench_hold_falling {info vdd pin value data_ramp clock_ramp setup latest} {
    return [bench_setup_falling $info $vdd $pin $setup $data_ramp $clock_ramp $latest $value]
}

# CLK high for value with the evaluate inputs high: Y must pass full_pct before CLK's fall crosses 50%.
proc brdyn::bench_width_high {info vdd value clock_ramp} {
    variable bench_start
    variable full_pct
    set rise [expr {$bench_start + $clock_ramp / 2.0}]
    set fall [expr {$rise + $value}]
    set sources [evaluate_sources $info $vdd]
    dict set sources [dict get $info clock] [runt_pulse 0 $vdd $rise $clock_ramp $fall $clock_ramp]
    return [dict create sources $sources stop [expr {$fall + $clock_ramp / 2.0}] \
        measures [list [format "meas tran top max v(y) from=0 to=%.6g" $fall]] \
        verdict [verdict_of top above $vdd $full_pct]]
}

# CLK low for value after an evaluate with every input high. The input next to the foot falls first,
# so that the next evaluate has the pull-down off while the precharge still charges the stack above it.
# Y must be under glitch_pct from CLK's rise on.
proc brdyn::bench_width_low {info vdd value clock_ramp} {
    variable bench_start
    variable watch_window
    variable glitch_pct
    set fast [ramp [lindex [dict get $info constraint_slews] 0]]
    set foot [dict get $info bottom]
    set fall [expr {$bench_start + $fast + 100e-12 + $clock_ramp / 2.0}]
    set rise [expr {$fall + $value}]
    set stop [expr {$rise + $clock_ramp / 2.0 + $watch_window}]
    set sources [side_sources $info $vdd ""]
    dict set sources [dict get $info clock] [runt_pulse $vdd 0 $fall $clock_ramp $rise $clock_ramp]
    dict set sources $foot [one_edge $vdd 0 [expr {$bench_start + $fast / 2.0}] $fast]
    return [dict create sources $sources stop $stop \
        measures [list [format "meas tran peak max v(y) from=%.6g to=%.6g" $rise $stop] [end_measure y_end $stop]] \
        verdict [verdict_of peak below $vdd $glitch_pct]]
}

proc brdyn::side_sources {info vdd pin} {
    set sources [dict create]
    foreach other [dict get $info data] {
        if {$other ne $pin} {
            dict set sources $other [steady [expr {[dict get $info side] ? $vdd : 0}]]
        }
    }
    return $sources
}

# SEARCHES

# A footed cell's info with the slews and the load of its constraint benches.
proc brdyn::constraint_info {info grid} {
    variable constraint_load_index
    dict set info constraint_slews [constraint_slews $grid]
    dict set info constraint_load [expr {[lindex $grid 1 $constraint_load_index] * 1e-12}]
    return $info
}

proc brdyn::bracket_end {kind side data_ramp clock_ramp setup} {
    variable brackets
    lassign [dict get $brackets $kind $side] data_share clock_share setup_share margin
    return [expr {$data_share * $data_ramp + $clock_share * $clock_ramp + $setup_share * $setup + $margin}]
}

# One table point: kind, pin, i (data slew), j (clock slew), the ramps and the bracket. A hold search
# keeps the timing and step of the setup_falling search of its point, so that the setup found there
# still passes in its benches; setup is that value, in s.
proc brdyn::constraint_search {info kind pin i j {setup 0}} {
    set slews [dict get $info constraint_slews]
    set data_ramp [ramp [lindex $slews $i]]
    set clock_ramp [ramp [lindex $slews $j]]
    set fail [bracket_end $kind fail $data_ramp $clock_ramp $setup]
    set pass [bracket_end $kind pass $data_ramp $clock_ramp $setup]
    set search [dict create name $kind:$pin/$i/$j kind $kind pin $pin i $i j $j \
        data_ramp $data_ramp clock_ramp $clock_ramp setup $setup fail $fail pass $pass \
        latest [expr {max($fail, $pass)}] width [expr {abs($pass - $fail)}]]
    if {$kind eq "hold_falling"} {
        set timing [constraint_search $info setup_falling $pin $i $j]
        dict set search latest [dict get $timing latest]
        dict set search width [dict get $timing width]
    }
    return $search
}

# Every point of the kinds given; setups holds the setup_falling found at pin/i/j, in s.
proc brdyn::constraint_searches {info kinds {setups {}}} {
    set count [llength [dict get $info constraint_slews]]
    set searches {}
    foreach kind $kinds {
        set width [string match width_* $kind]
        foreach pin [expr {$width ? [list [dict get $info clock]] : [dict get $info data]}] {
            for {set i 0} {$i < ($width ? 1 : $count)} {incr i} {
                for {set j 0} {$j < $count} {incr j} {
                    set setup [expr {$kind eq "hold_falling" ? [dict get $setups $pin/$i/$j] : 0}]
                    lappend searches [constraint_search $info $kind $pin $i $j $setup]
                }
            }
        }
    }
    return $searches
}

# The bench of a search at one value, named for the round.
proc brdyn::constraint_bench {info vdd search value name} {
    variable constraint_steps
    set pin [dict get $search pin]
    set data_ramp [dict get $search data_ramp]
    set clock_ramp [dict get $search clock_ramp]
    set latest [dict get $search latest]
    switch -- [dict get $search kind] {
        setup_rising {set bench [bench_setup_rising $info $vdd $pin $value $data_ramp $clock_ramp $latest]}
        setup_falling {set bench [bench_setup_falling $info $vdd $pin $value $data_ramp $clock_ramp $latest]}
        hold_falling {
            set bench [bench_hold_falling $info $vdd $pin $value $data_ramp $clock_ramp [dict get $search setup] $latest]
        }
        width_high {set bench [bench_width_high $info $vdd $value $clock_ramp]}
        width_low {set bench [bench_width_low $info $vdd $value $clock_ramp]}
        default {fail "unknown constraint kind [dict get $search kind]"}
    }

    # a tenth of the search's last step, so the step cannot move the verdict
    set step [expr {max(1e-12, min(20e-12, [dict get $search width] / (10 << $constraint_steps)))}]
    return [dict merge $bench [dict create name $name load [dict get $info constraint_load] step $step]]
}

# Whether Y kept its bound in a bench, from the measured blocks.
proc brdyn::bench_passed {bench blocks where} {
    lassign [dict get $bench verdict] measure bound level
    set value [figure $blocks [dict get $bench name] $measure $where]
    if {$bound eq "below"} {
        return [expr {$value <= $level}]
    }
    return [expr {$value >= $level}]
}

# One ngspice session for a round: every bench of the round, by name. Returns the measured blocks.
proc brdyn::run_benches {folder deck_name cell info netlist vdd benches} {
    set lines {}
    foreach bench $benches {
        lappend lines {*}[point_control $bench]
    }
    return [run_deck $folder $deck_name [concat [char_deck $cell $info $netlist $vdd] [control $lines]]]
}

proc brdyn::bench_line {search value bench blocks where passed} {
    lassign [dict get $bench verdict] measure
    return [format "%-24s %12.6g  %s %.4f  %s" [dict get $search name] [expr {$value * 1e9}] $measure \
        [figure $blocks [dict get $bench name] $measure $where] [expr {$passed ? "pass" : "fail"}]]
}

# Bisection of every search together, one ngspice session a round: the bracket's ends first, each of
# which must give its verdict, then constraint_steps halvings. Returns name -> {pass fail} in s.
proc brdyn::bisect {folder phase cell info netlist vdd searches log} {
    variable constraint_steps
    upvar 1 $log lines
    set benches {}
    foreach search $searches {
        foreach side {fail pass} {
            lappend benches [constraint_bench $info $vdd $search [dict get $search $side] \
                [dict get $search name]@$side]
        }
    }
    set deck ${phase}_0
    set blocks [run_benches $folder $deck $cell $info $netlist $vdd $benches]
    set where [relative [file join $folder $deck.log]]
    set ends [dict create]
    foreach search $searches {fail_bench pass_bench} $benches {
        foreach side {fail pass} {
            set bench [set ${side}_bench]
            set passed [bench_passed $bench $blocks $where]
            lappend lines [bench_line $search [dict get $search $side] $bench $blocks $where $passed]
            if {$passed != ($side eq "pass")} {
                fail "[dict get $search name]: the bracket's $side end\
                        ([format %.4g [expr {[dict get $search $side] * 1e9}]] ns) did not $side ($where)"
            }
        }
        dict set ends [dict get $search name] [list [dict get $search pass] [dict get $search fail]]
    }

    for {set round 1} {$round <= $constraint_steps} {incr round} {
        set middles {}
        set benches {}
        foreach search $searches {
            lassign [dict get $ends [dict get $search name]] pass fail
            lappend middles [expr {($pass + $fail) / 2.0}]
            lappend benches [constraint_bench $info $vdd $search [lindex $middles end] [dict get $search name]]
        }
        set deck ${phase}_$round
        set blocks [run_benches $folder $deck $cell $info $netlist $vdd $benches]
        set where [relative [file join $folder $deck.log]]
        foreach search $searches bench $benches middle $middles {
            set name [dict get $search name]
            lassign [dict get $ends $name] pass fail
            set passed [bench_passed $bench $blocks $where]
            lappend lines [bench_line $search $middle $bench $blocks $where $passed]
            dict set ends $name [expr {$passed ? [list $middle $fail] : [list $pass $middle]}]
        }
    }
    return $ends
}

# Every constraint of a footed cell at one corner. setup_rising, setup_falling and the widths are
# searched together; hold_falling follows, since its pin rises at the setup_falling found. Writes the
# rounds and results to constraints.log in the run folder and returns {results transients}, with
# results: kind -> pin -> rows (i) of columns (j) of {stated raw step} in ns.
proc brdyn::char_constraints {folder cell info netlist vdd} {
    variable constraint_steps
    set lines {}
    set first [constraint_searches $info {setup_rising setup_falling width_high width_low} {}]
    set ends [bisect $folder constraints_first $cell $info $netlist $vdd $first lines]
    set setups [dict create]
    foreach search $first {
        if {[dict get $search kind] eq "setup_falling"} {
            dict set setups [dict get $search pin]/[dict get $search i]/[dict get $search j] \
                [lindex [dict get $ends [dict get $search name]] 0]
        }
    }
    set second [constraint_searches $info {hold_falling} $setups]
    set ends [dict merge $ends [bisect $folder constraints_hold $cell $info $netlist $vdd $second lines]]

    set results [dict create]
    foreach search [concat $first $second] {
        lassign [dict get $ends [dict get $search name]] pass fail
        set raw [expr {$pass * 1e9}]
        set stated [expr {[dict get $search kind] eq "hold_falling" ? max(0.0, $raw) : $raw}]
        set step [expr {abs($pass - $fail) * 1e9}]
        dict set results [dict get $search kind] [dict get $search pin] \
            [dict get $search i] [dict get $search j] [list $stated $raw $step]
        lappend lines [format "result %s %s %d %d stated %.6g raw %.6g step %.6g" [dict get $search kind] \
            [dict get $search pin] [dict get $search i] [dict get $search j] $stated $raw $step]
    }
    write_file [file join $folder constraints.log] [join $lines \n]\n
    set transients [expr {[llength [concat $first $second]] * ($constraint_steps + 2)}]
    return [list $results $transients]
}

# The table of one kind and pin as rows of stated values.
proc brdyn::constraint_rows {results kind pin} {
    set rows {}
    foreach i [lsort -integer [dict keys [dict get $results $kind $pin]]] {
        set row {}
        foreach j [lsort -integer [dict keys [dict get $results $kind $pin $i]]] {
            lappend row [lindex [dict get $results $kind $pin $i $j] 0]
        }
        lappend rows $row
    }
    return $rows
}

# CHAR LOG

# The results of a char log: kind -> pin -> i -> j -> {stated raw step}. A line that is not a bench or
# a result line, a point given twice and a step that is not above zero are errors.
proc brdyn::constraint_log {file} {
    if {![file readable $file]} {
        fail "no constraint log [relative $file]"
    }
    set results [dict create]
    foreach line [split [string trim [read_file $file]] \n] {
        if {[regexp {^\S+:\S+/\d+/\d+(@\w+)?\s+\S+\s+\w+\s+\S+\s+(pass|fail)$} $line]} {
            continue
        }
        if {![regexp {^result (\w+) (\w+) (\d+) (\d+) stated (\S+) raw (\S+) step (\S+)$} $line \
                -> kind pin i j stated raw step]
                || ![is_number $stated] || ![is_number $raw] || ![is_number $step] || $step <= 0} {
            fail "unreadable line in [relative $file]: $line"
        }
        if {[dict exists $results $kind $pin $i $j]} {
            fail "[relative $file] gives $kind $pin ($i, $j) twice"
        }
        dict set results $kind $pin $i $j [list $stated $raw $step]
    }
    if {[dict size $results] == 0} {
        fail "no results in [relative $file]"
    }
    return $results
}

# RE-SIMULATION
# Each constraint table of a Liberty is simulated again at its point of largest magnitude, at its value
# and short of it, with char's own benches on the extracted netlist.

namespace eval brdyn {
    # timing_type, table and the table of the other sense, which must not be there
    variable constraint_groups {
        setup_rising  {setup_rising fall_constraint rise_constraint}
        hold_falling  {hold_falling fall_constraint rise_constraint}
        setup_falling {setup_falling rise_constraint fall_constraint}
        width_high    {min_pulse_width rise_constraint {}}
        width_low     {min_pulse_width fall_constraint {}}
    }
    variable short_share 0.3
}

# The constraint table of one kind on a pin, as liberty_table gives it.
proc brdyn::liberty_constraint {text cell info kind pin} {
    variable constraint_groups
    lassign [dict get $constraint_groups $kind] timing_type table other
    set clock [dict get $info clock]
    if {$other ne ""} {
        set body [liberty_timing $text $cell $pin $clock $timing_type]
        if {[llength [liberty_groups $body $other]] > 0} {
            fail "Liberty $cell $clock->$pin $timing_type holds a $other, not only a $table"
        }
    }
    set entry [liberty_table $text $cell $pin $clock $timing_type $table]

    # the indexes must be the slews char took, at the precision Liberty prints
    set slews [dict get $info constraint_slews]
    set indexes [list [dict get $entry index_1]]
    if {[dict get $entry index_2] ne ""} {
        lappend indexes [dict get $entry index_2]
    }
    foreach index $indexes {
        if {[llength $index] != [llength $slews]} {
            fail "Liberty $cell $clock->$pin $timing_type $table has [llength $index] index points, not [llength $slews]"
        }
        foreach given $index slew $slews {
            if {abs($given - $slew) > 1e-4 * $slew} {
                fail "Liberty $cell $clock->$pin $timing_type $table is indexed at $given ns, not at $slew"
            }
        }
    }
    return $entry
}

# The entry of largest magnitude as {i j value}; the first of equal ones.
proc brdyn::largest_entry {rows} {
    set best {}
    set i 0
    foreach row $rows {
        set j 0
        foreach value $row {
            if {$best eq "" || abs($value) > abs([lindex $best 2])} {
                set best [list $i $j $value]
            }
            incr j
        }
        incr i
    }
    if {$best eq ""} {
        fail "an empty constraint table"
    }
    return $best
}

# A width table holds CLK slews in its one index; its point j is the search's clock slew.
proc brdyn::table_rows {kind entry} {
    set values [dict get $entry values]
    if {[string match width_* $kind]} {
        return [list [lmap row $values {lindex $row 0}]]
    }
    return $values
}

# The value to try at and the value short of it, in ns, for one kind at a point.
proc brdyn::recheck_values {kind stated logged} {
    variable short_share
    lassign $logged logged_stated raw step
    if {$kind eq "hold_falling"} {
        return [list $stated [expr {$raw - $step}]]
    }
    return [list $stated [expr {$stated - max($short_share * abs($stated), 2 * $step)}]]
}

# Re-simulates every constraint table of a cell's Liberty at one corner. Returns records, each a dict:
# kind pin i j, and at and short, each {value passed measures}. The cell must pass at and fail short.
proc brdyn::recheck_constraints {liberty_file cell corner log_file folder} {
    set info [char_cell $cell]
    if {[dict get $info kind] ne "footed"} {
        fail "$cell has no constraints to simulate"
    }
    set netlist [path build extracted $cell.spice]
    if {![file readable $netlist]} {
        fail "no extracted netlist build/extracted/$cell.spice (run views $cell first)"
    }
    if {![file readable $liberty_file]} {
        fail "no Liberty [relative $liberty_file]"
    }
    set info [constraint_info $info [char_grid $corner]]
    set text [read_file $liberty_file]
    set logged [constraint_log $log_file]
    set vdd [dict get [corner $corner] vdd]

    set records {}
    set benches {}
    foreach kind {setup_rising setup_falling hold_falling width_high width_low} {
        set pins [expr {[string match width_* $kind] ? [list [dict get $info clock]] : [dict get $info data]}]
        foreach pin $pins {
            set rows [table_rows $kind [liberty_constraint $text $cell $info $kind $pin]]
            if {$kind eq "hold_falling"} {
                set raws [lmap row [lsort -integer [dict keys [dict get $logged $kind $pin]]] {
                    lmap column [lsort -integer [dict keys [dict get $logged $kind $pin $row]]] {
                        lindex [dict get $logged $kind $pin $row $column] 1
                    }
                }]
                lassign [largest_entry $raws] i j
            } else {
                lassign [largest_entry $rows] i j
            }
            if {![dict exists $logged $kind $pin $i $j]} {
                fail "[relative $log_file] has no $kind result for $pin at ($i, $j)"
            }
            set stated [lindex $rows $i $j]
            lassign [recheck_values $kind $stated [dict get $logged $kind $pin $i $j]] at short
            set setup 0
            if {$kind eq "hold_falling"} {
                set setup [expr {[lindex [dict get $logged setup_falling $pin $i $j] 1] * 1e-9}]
            }
            set search [constraint_search $info $kind $pin $i $j $setup]
            set record [dict create kind $kind pin $pin i $i j $j]
            foreach side {at short} {
                set value [set $side]
                set bench [constraint_bench $info $vdd $search [expr {$value * 1e-9}] $kind:$pin/$i/$j@$side]
                lappend benches $bench
                dict set record $side [list $value $bench]
            }
            lappend records $record
        }
    }

    set folder [file normalize $folder]
    file mkdir $folder
    spice_folder $folder $corner
    set blocks [run_benches $folder recheck $cell $info $netlist $vdd $benches]
    set where [relative [file join $folder recheck.log]]
    return [lmap record $records {
        foreach side {at short} {
            lassign [dict get $record $side] value bench
            set measures [dict get $blocks [dict get $bench name]]
            dict set record $side [list $value [bench_passed $bench $blocks $where] $measures]
        }
        set record
    }]
}

# The records that break the rule, as lines; none means the Liberty holds.
proc brdyn::recheck_failures {records} {
    set lines {}
    foreach record $records {
        lassign [dict get $record at] at at_passed
        lassign [dict get $record short] short short_passed
        set where "[dict get $record kind] [dict get $record pin] ([dict get $record i], [dict get $record j])"
        if {!$at_passed} {
            lappend lines "$where fails at its value [format %.4g $at] ns"
        }
        if {$short_passed} {
            lappend lines "$where still works short of it, at [format %.4g $short] ns"
        }
    }
    return $lines
}
