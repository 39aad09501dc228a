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

    # An input may fall anywhere in a precharge, and where it falls moves Y's level at CLK's next rise.
    # The latest fall is not always the worst: in br_dor2_f1 at ss a fall a quarter of the way in leaves
    # Y higher (test low-shares-dor2-ss). The low phase's bench lets each input fall with its fall ending
    # at these shares of the precharge.
    variable low_fall_shares {0 0.25 0.5 0.75 1}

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
# An edge train is a list of edges {crossing ramp}, alternately from the first level to the second and
# back, each a straight ramp of its own full length whose 50% point is its crossing.

# How far along edge k's line from the first level to the second the train is at time t.
proc brdyn::train_share {edges k t} {
    lassign [lindex $edges $k] crossing ramp
    return [expr {0.5 + ($k % 2 ? -1 : 1) * ($t - $crossing) / $ramp}]
}

# Where edges k and k + 1 meet, as {time height}: the height of the pulse between them, 1 for a whole
# pulse and 0 or less for a pulse that is gone.
proc brdyn::train_meet {edges k} {
    lassign [lindex $edges $k] c1 r1
    lassign [lindex $edges [expr {$k + 1}]] c2 r2
    set time [expr {($c1 * $r2 + $c2 * $r1) / ($r1 + $r2)}]
    set share [train_share $edges $k $time]
    return [list $time [expr {$k % 2 ? 1.0 - $share : $share}]]
}

# A source of up to three edges between levels from and to. Edges that overlap are cut where they meet,
# so a pulse narrower than its ramps is a runt, as a real narrow pulse would be, and a pulse the cut
# leaves no height is gone with both its edges.
proc brdyn::edge_train {from to crossings ramps} {
    set count [llength $crossings]
    if {$count < 1 || $count > 3 || [llength $ramps] != $count} {
        fail "an edge train takes one to three crossings, each with a ramp, not '$crossings' and '$ramps'"
    }
    set edges [lmap crossing $crossings ramp $ramps {list $crossing $ramp}]
    for {set k 0} {$k < [llength $edges] - 1} {} {
        if {[lindex [train_meet $edges $k] 1] <= 0} {
            set edges [lreplace $edges $k [expr {$k + 1}]]
            set k 0
        } else {
            incr k
        }
    }
    if {[llength $edges] == 0} {
        return [steady $from]
    }

    set source [dict create v0 $from]
    set last 0
    set used [llength $edges]
    for {set k 0} {$k < 3} {incr k} {
        set n [expr {$k + 1}]
        if {$k >= $used} {
            dict set source v$n [dict get $source v$k]
            dict set source t$n [expr {$last + ($k - $used + 1) * 1.0}]
            dict set source r$n 1e-12
            continue
        }
        lassign [lindex $edges $k] crossing ramp
        set begin [expr {$crossing - $ramp / 2.0}]
        set end [expr {$crossing + $ramp / 2.0}]
        if {$k > 0} {
            lassign [train_meet $edges [expr {$k - 1}]] time height
            if {$height < 1} {
                set begin $time
            }
        }
        set share [expr {$k % 2 ? 0.0 : 1.0}]
        if {$k < $used - 1} {
            lassign [train_meet $edges $k] time height
            if {$height < 1} {
                set end $time
                set share [train_share $edges $k $end]
            }
        }
        if {$begin < 0} {
            fail "the train at '$crossings' starts before time 0"
        }
        if {$end <= $begin || $begin < $last} {
            fail "edge $n of the train at '$crossings' is hidden by its neighbours"
        }
        dict set source t$n $begin
        dict set source r$n [expr {$end - $begin}]
        dict set source v$n [expr {$share == 1.0 ? $to : ($share == 0.0 ? $from : $from + $share * ($to - $from))}]
        set last $end
    }
    return $source
}

# A pulse whose first edge crosses 50% at first and second edge at second.
proc brdyn::runt_pulse {from to first first_ramp second second_ramp} {
    return [edge_train $from $to [list $first $second] [list $first_ramp $second_ramp]]
}

# One edge at time middle (50%), then the level held past the end of any bench.
proc brdyn::one_edge {from to middle ramp} {
    return [edge_train $from $to [list $middle] [list $ramp]]
}

# BENCHES
# A bench is a point of char (name, sources, load, stop, step, measures) with the time of CLK's rise
# under test (rise) and a verdict: a list of measures, each with the bound it must keep. A bench may
# instead hold parts, points of their own, and passes when every part does. Every input is set, because
# alterparam values last between points.
#
# Every bench starts from a real previous cycle: CLK high with every data input high, where an evaluate
# with the whole pull-down on ends with X and the stack discharged, then a precharge, then the evaluate
# under test from CLK's rise at rise. The precharge is the cell's least low width (the stated low phase
# at the bench's CLK slew) in every bench but the low phase's own, where it is the width under test.
# Y is judged from CLK's rise; before it, Y still falls from the previous cycle, the same in every bench
# of a search.
#
# A footed cell's data inputs may rise anywhere in the precharge, and OpenSTA checks each pin's
# constraint alone, so the inputs other than the pin under test take the history that is worst for the
# bench's verdict. In the benches whose Y must stay low (setup_rising, and the low phase's parts named
# low) an input that is high in the evaluate under test falls with CLK's fall, so that the stack under
# it stays drained, and rises at the fastest slew, its rise ending as CLK starts to rise: the drained
# stack joins X as the precharge ends (finding R16). An input that is low in it is high at CLK's rise
# and falls with the pin under test, at its time and slew, so that its branch discharges X as long as
# the pin's does (finding R17). In the benches whose Y must rise, and in the low phase's parts that
# load X with the stack, every input stays high through the precharge and one that is low in the
# evaluate under test falls as late as it can, its fall ending as CLK starts to rise.

proc brdyn::verdict_of {measure bound vdd pct} {
    return [list $measure $bound [level $vdd $pct]]
}

# The train of CLK: high, the precharge before rise, then the edges after it.
proc brdyn::clock_train {vdd rise clock_ramp precharge {after {}}} {
    set crossings [concat [list [expr {$rise - $precharge}] $rise] $after]
    return [edge_train $vdd 0 $crossings [lrepeat [llength $crossings] $clock_ramp]]
}

# The crossing of an input's edge that ends as CLK starts to rise at rise. A precharge narrower than
# the clock ramp is a runt, which starts to rise where its edges meet.
proc brdyn::late_edge {rise clock_ramp precharge ramp} {
    return [expr {$rise - min($clock_ramp, $precharge) / 2.0 - $ramp / 2.0}]
}

# The ramp of the fastest constraint slew, at which the side inputs move.
proc brdyn::fast_ramp {info} {
    return [ramp [lindex [dict get $info constraint_slews] 0]]
}

# The earliest time that puts every edge of a bench after bench_start: leads lists how long before rise
# each edge starts.
proc brdyn::first_rise {leads} {
    variable bench_start
    return [expr {$bench_start + [tcl::mathfunc::max {*}$leads]}]
}

# The data inputs other than pin in a bench whose Y must rise, at their level in the first state of
# side_states: high throughout, or falling late with ramp.
proc brdyn::side_sources {info vdd pin rise clock_ramp precharge ramp} {
    set sources [dict create]
    dict for {other level} [lindex [side_states $info $pin] 0] {
        if {$level} {
            dict set sources $other [steady $vdd]
        } else {
            dict set sources $other [one_edge $vdd 0 [late_edge $rise $clock_ramp $precharge $ramp] $ramp]
        }
    }
    return $sources
}

# The data inputs of state (other -> level) in a bench whose Y must stay low. An input that is high in
# the evaluate under test crosses 50% with CLK's fall at rise - precharge, at the fastest slew, and rises
# at that slew to end as CLK starts to rise at rise; an input that is low in it falls with the pin, its
# crossing at fall with ramp.
proc brdyn::low_side_sources {info vdd state rise clock_ramp precharge fall ramp} {
    set fast [fast_ramp $info]
    set sources [dict create]
    dict for {other level} $state {
        if {$level} {
            dict set sources $other [edge_train $vdd 0 [list [expr {$rise - $precharge}] \
                [late_edge $rise $clock_ramp $precharge $fast]] [list $fast $fast]]
        } else {
            dict set sources $other [one_edge $vdd 0 $fall $ramp]
        }
    }
    return $sources
}

# Points of a bench, one for each state of side_states, or the one point itself when the pin decides
# Y in one state only. Each point is a dict of sources, measures and verdict; the bench gets rise and
# stop.
proc brdyn::state_bench {points rise stop} {
    if {[llength $points] == 1} {
        return [dict merge [lindex $points 0] [dict create rise $rise stop $stop]]
    }
    set index 0
    return [dict create rise $rise stop $stop parts [lmap point $points {
        dict merge $point [dict create label s[incr index]]
    }]]
}

# A data fall before CLK rises (setup_rising): the pin is high through the previous cycle, falls value
# before CLK's rise, and Y must stay under glitch_pct from CLK's rise to the end of the watch window.
# The other inputs move as low_side_sources says, one part for each state in which the pin decides Y.
proc brdyn::bench_setup_rising {info vdd pin value data_ramp clock_ramp latest precharge} {
    variable watch_window
    variable glitch_pct
    set fast [fast_ramp $info]
    set rise [first_rise [list [expr {$precharge + max($clock_ramp, $fast) / 2.0}] \
        [expr {$latest + $data_ramp / 2.0}] [expr {$clock_ramp / 2.0 + $data_ramp}]]]
    set fall [expr {$rise - $value}]
    set stop [expr {max($rise + $clock_ramp / 2.0, $fall + $data_ramp / 2.0) + $watch_window}]
    set clock [clock_train $vdd $rise $clock_ramp $precharge]
    set measures [list [format "meas tran peak max v(y) from=%.6g to=%.6g" $rise $stop] [end_measure y_end $stop]]
    set points [lmap state [side_states $info $pin] {
        set sources [low_side_sources $info $vdd $state $rise $clock_ramp $precharge $fall $data_ramp]
        dict set sources [dict get $info clock] $clock
        dict set sources $pin [one_edge $vdd 0 $fall $data_ramp]
        dict create sources $sources measures $measures verdict [list [verdict_of peak below $vdd $glitch_pct]]
    }]
    return [state_bench $points $rise $stop]
}

# A data rise before CLK falls (setup_falling): the pin falls late in the previous cycle, rises value
# before CLK's fall, and Y must pass full_pct from CLK's rise to CLK's fall at 50%. With a hold, the
# pin falls hold after CLK's fall.
proc brdyn::bench_setup_falling {info vdd pin value data_ramp clock_ramp latest precharge {hold {}}} {
    variable full_pct
    set rise [first_rise [list [expr {$precharge + $clock_ramp / 2.0}] [expr {$clock_ramp / 2.0 + $data_ramp}]]]
    set clock_fall [expr {$rise + $clock_ramp / 2.0 + 100e-12 + $latest + $data_ramp / 2.0}]
    set data_rise [expr {$clock_fall - $value}]
    set stop [expr {$clock_fall + $clock_ramp / 2.0}]
    set sources [side_sources $info $vdd $pin $rise $clock_ramp $precharge $data_ramp]
    dict set sources [dict get $info clock] [clock_train $vdd $rise $clock_ramp $precharge [list $clock_fall]]
    set crossings [list [late_edge $rise $clock_ramp $precharge $data_ramp] $data_rise]
    if {$hold ne ""} {
        lappend crossings [expr {$clock_fall + $hold}]
    }
    dict set sources $pin [edge_train $vdd 0 $crossings [lrepeat [llength $crossings] $data_ramp]]
    return [dict create sources $sources rise $rise stop $stop \
        measures [list [format "meas tran top max v(y) from=%.6g to=%.6g" $rise $clock_fall]] \
        verdict [list [verdict_of top above $vdd $full_pct]]]
}

# hold_falling: the pin rises at the latest time that still evaluates (its setup_falling) and falls
# value after CLK's fall; Y must still pass full_pct before CLK falls.
proc brdyn::bench_hold_falling {info vdd pin value data_ramp clock_ramp setup latest precharge} {
    return [bench_setup_falling $info $vdd $pin $setup $data_ramp $clock_ramp $latest $precharge $value]
}

# CLK high for value with the evaluate inputs high: Y must pass full_pct from CLK's rise to CLK's fall
# at 50%. An input that is low in that state falls late, at the fastest slew.
proc brdyn::bench_width_high {info vdd value clock_ramp precharge} {
    variable full_pct
    set fast [fast_ramp $info]
    set rise [first_rise [list [expr {$precharge + $clock_ramp / 2.0}] [expr {$clock_ramp / 2.0 + $fast}]]]
    set fall [expr {$rise + $value}]
    set sources [dict create]
    foreach pin [dict get $info data] {
        if {$pin in [dict get $info evaluate]} {
            dict set sources $pin [steady $vdd]
        } else {
            dict set sources $pin [one_edge $vdd 0 [late_edge $rise $clock_ramp $precharge $fast] $fast]
        }
    }
    dict set sources [dict get $info clock] [clock_train $vdd $rise $clock_ramp $precharge [list $fall]]
    return [dict create sources $sources rise $rise stop [expr {$fall + $clock_ramp / 2.0}] \
        measures [list [format "meas tran top max v(y) from=%.6g to=%.6g" $rise $fall]] \
        verdict [list [verdict_of top above $vdd $full_pct]]]
}

# CLK low for value after an evaluate with every data input high, as one part for each data input and
# each of low_fall_shares: that input falls with its fall ending at that share of the way from CLK's
# fall to its rise, the other inputs at their side level in the evaluate that follows, high or falling
# late, so that the stack loads X. Y must be under glitch_pct from CLK's rise on in every part. Where
# every input falls late, X must also recharge past full_pct while CLK is low and the whole pull-down
# is still on, from CLK's fall to the start of the late falls.
#
# Then one part for each data input and each state in which it decides Y with another input high,
# labelled low: the input crosses 50% with CLK's fall and stays low, and the others move as
# low_side_sources says, so an input that is high in the evaluate rises late onto the stack that the
# previous evaluate drained. A state with every other input low gets no such part: nothing then rises
# in the precharge, and the share parts already hold those inputs high for longer.
proc brdyn::bench_width_low {info vdd value clock_ramp latest} {
    variable watch_window
    variable glitch_pct
    variable full_pct
    variable dynamic_node
    variable low_fall_shares
    set fast [fast_ramp $info]
    set rise [first_rise [list [expr {$latest + $clock_ramp / 2.0}] [expr {$latest + $fast}]]]
    set stop [expr {$rise + $clock_ramp / 2.0 + $watch_window}]
    set fall [expr {$rise - $value}]
    set late [late_edge $rise $clock_ramp $value $fast]
    set clock [clock_train $vdd $rise $clock_ramp $value]
    set glitch [format "meas tran peak max v(y) from=%.6g to=%.6g" $rise $stop]

    # a low phase too short to leave a window before the late falls is given one of 1 ps
    set to [expr {max($fall + 1e-12, $late - $fast / 2.0)}]
    set recharge [format "meas tran x_top max v(xdut.%s) from=%.6g to=%.6g" [string tolower $dynamic_node] $fall $to]

    set parts {}
    foreach pin [dict get $info data] {
        set others [side_sources $info $vdd $pin $rise $clock_ramp $value $fast]
        foreach share $low_fall_shares {
            set end [expr {$fall + $share * ($late + $fast / 2.0 - $fall)}]
            set sources [dict merge $others [dict create $pin [one_edge $vdd 0 [expr {$end - $fast / 2.0}] $fast] \
                [dict get $info clock] $clock]]
            set measures [list $glitch [end_measure y_end $stop]]
            set verdict [list [verdict_of peak below $vdd $glitch_pct]]
            if {$share == 1} {
                lappend measures $recharge
                lappend verdict [verdict_of x_top above $vdd $full_pct]
            }
            lappend parts [dict create label $pin[lsearch $low_fall_shares $share] sources $sources \
                measures $measures verdict $verdict]
        }
    }
    foreach pin [dict get $info data] {
        set states {}
        foreach state [side_states $info $pin] {
            if {1 in [dict values $state]} {
                lappend states $state
            }
        }
        set index 0
        foreach state $states {
            set sources [low_side_sources $info $vdd $state $rise $clock_ramp $value $fall $fast]
            dict set sources $pin [one_edge $vdd 0 $fall $fast]
            dict set sources [dict get $info clock] $clock
            lappend parts [dict create label ${pin}low[expr {[llength $states] > 1 ? [incr index] : ""}] \
                sources $sources measures [list $glitch [end_measure y_end $stop]] \
                verdict [list [verdict_of peak below $vdd $glitch_pct]]]
        }
    }
    return [dict create parts $parts rise $rise stop $stop]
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
    set kind [dict get $search kind]
    if {$kind ni {setup_rising setup_falling hold_falling width_high width_low}} {
        fail "unknown constraint kind $kind"
    }
    if {$kind ne "width_low"} {
        if {![dict exists $info precharge]} {
            fail "[dict get $search name]: no least low width for the previous cycle of its bench"
        }
        set precharge [lindex [dict get $info precharge] [dict get $search j]]
    }
    switch -- $kind {
        setup_rising {
            set bench [bench_setup_rising $info $vdd $pin $value $data_ramp $clock_ramp $latest $precharge]
        }
        setup_falling {
            set bench [bench_setup_falling $info $vdd $pin $value $data_ramp $clock_ramp $latest $precharge]
        }
        hold_falling {
            set bench [bench_hold_falling $info $vdd $pin $value $data_ramp $clock_ramp [dict get $search setup] \
                $latest $precharge]
        }
        width_high {set bench [bench_width_high $info $vdd $value $clock_ramp $precharge]}
        width_low {set bench [bench_width_low $info $vdd $value $clock_ramp $latest]}
    }

    # a tenth of the search's last step, so the step cannot move the verdict
    set step [expr {max(1e-12, min(20e-12, [dict get $search width] / (10 << $constraint_steps)))}]
    set common [dict create load [dict get $info constraint_load] step $step stop [dict get $bench stop]]
    if {[dict exists $bench parts]} {
        dict set bench parts [lmap part [dict get $bench parts] {
            dict merge $part $common [dict create name $name#[dict get $part label]]
        }]
        return [dict merge $bench [dict create name $name]]
    }
    return [dict merge $bench $common [dict create name $name]]
}

# The points of a bench: its parts, or the bench itself.
proc brdyn::bench_points {bench} {
    if {[dict exists $bench parts]} {
        return [dict get $bench parts]
    }
    return [list $bench]
}

# Whether every point of a bench kept every bound of its verdict, from the measured blocks.
proc brdyn::bench_passed {bench blocks where} {
    set passed 1
    foreach point [bench_points $bench] {
        foreach verdict [dict get $point verdict] {
            lassign $verdict measure bound level
            set value [figure $blocks [dict get $point name] $measure $where]
            if {$bound eq "below" ? $value > $level : $value < $level} {
                set passed 0
            }
        }
    }
    return $passed
}

# Each measure a bench judges with the worst value over its points: the largest of a bound from below,
# the least of one from above.
proc brdyn::bench_worst {bench blocks where} {
    set worst [dict create]
    foreach point [bench_points $bench] {
        foreach verdict [dict get $point verdict] {
            lassign $verdict measure bound
            set value [figure $blocks [dict get $point name] $measure $where]
            if {![dict exists $worst $measure]
                    || ($bound eq "below" ? $value > [dict get $worst $measure] : $value < [dict get $worst $measure])} {
                dict set worst $measure $value
            }
        }
    }
    return $worst
}

# One ngspice session for a round: every bench of the round, by name. Returns the measured blocks.
proc brdyn::run_benches {folder deck_name cell info netlist vdd benches} {
    set lines {}
    foreach bench $benches {
        foreach point [bench_points $bench] {
            lappend lines {*}[point_control $point]
        }
    }
    return [run_deck $folder $deck_name [concat [char_deck $cell $info $netlist $vdd] [control $lines]]]
}

proc brdyn::bench_line {search value bench blocks where passed} {
    set figures {}
    dict for {measure figure} [bench_worst $bench $blocks $where] {
        lappend figures [format "%s %.4f" $measure $figure]
    }
    return [format "%-24s %12.6g  %s  %s" [dict get $search name] [expr {$value * 1e9}] [join $figures "  "] \
        [expr {$passed ? "pass" : "fail"}]]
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

# The least low width at each constraint CLK slew, in s, as the previous cycle of every other bench.
proc brdyn::with_precharge {info widths} {
    set count [llength [dict get $info constraint_slews]]
    if {[llength $widths] != $count} {
        fail "the previous cycle takes $count least low widths, one a CLK slew, not '$widths'"
    }
    foreach width $widths {
        if {![is_number $width] || $width <= 0} {
            fail "a least low width of '$width' s leaves no precharge for the previous cycle"
        }
    }
    dict set info precharge $widths
    return $info
}

# The least low widths a Liberty states for a cell, in s.
proc brdyn::liberty_precharge {text cell info} {
    set row [lindex [table_rows width_low [liberty_constraint $text $cell $info width_low [dict get $info clock]]] 0]
    return [lmap width $row {expr {$width * 1e-9}}]
}

# Every constraint of a footed cell at one corner. The low phase is searched first, since its widths
# are the precharge of every other bench's previous cycle; setup_rising, setup_falling and the high
# phase follow together, then hold_falling, since its pin rises at the setup_falling found. Writes the
# rounds and results to constraints.log in the run folder and returns {results transients}, with
# results: kind -> pin -> rows (i) of columns (j) of {stated raw step} in ns.
proc brdyn::char_constraints {folder cell info netlist vdd} {
    variable constraint_steps
    set lines {}
    set low [constraint_searches $info {width_low} {}]
    set ends [bisect $folder constraints_low $cell $info $netlist $vdd $low lines]
    set info [with_precharge $info [lmap search $low {lindex [dict get $ends [dict get $search name]] 0}]]
    set first [constraint_searches $info {setup_rising setup_falling width_high} {}]
    set ends [dict merge $ends [bisect $folder constraints_first $cell $info $netlist $vdd $first lines]]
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
    foreach search [concat $low $first $second] {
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
    set transients 0
    foreach search [concat $low $first $second] {
        set points [llength [bench_points [constraint_bench $info $vdd $search [dict get $search pass] count]]]
        incr transients [expr {$points * ($constraint_steps + 2)}]
    }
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
        if {[regexp {^\S+:\S+/\d+/\d+(@\w+)?\s+\S+(\s+\w+\s+\S+)+\s+(pass|fail)$} $line]} {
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
# kind pin i j, and at and short, each {value passed measures}, with the measured block of each point of
# the bench in measures. The cell must pass at and fail short.
proc brdyn::recheck_constraints {liberty_file cell corner log_file folder} {
    set info [char_cell $cell]
    if {[dict get $info kind] ne "footed"} {
        fail "$cell has no constraints to simulate"
    }
    set netlist [path build extracted $cell.spice]
    if {![file readable $netlist]} {
        fail "no extracted netlist build/extracted/$cell.spice (run views $cell first)"
    }
    set info [constraint_info $info [char_grid $corner]]
    set text [liberty_text $liberty_file]
    set info [with_precharge $info [liberty_precharge $text $cell $info]]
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
            set measures [lmap point [bench_points $bench] {dict get $blocks [dict get $point name]}]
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
