source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $repository tcl ngspice.tcl]
source [file join $repository tcl char.tcl]
source [file join $repository tcl liberty.tcl]

namespace eval step {
    variable share 0.05  ;# of the converged figure
    variable least 2e-12

    # Each point runs at both steps. The finer run counts as converged only where the two are closer than
    # a tenth of the tolerance.
    variable steps {1e-12 0.5e-12}
    variable converged_share 0.1

    # the two slowest slews into the lightest load, where an output edge is fastest against its ramp
    variable points {3 0 4 0}

    variable edge_steps 10
}

# TABLES

# The delay and transition tables of an arc of char, each as {related timing_type table measure}.
proc step::tables {info arc} {
    set rise {cell_rise d_rise rise_transition s_rise}
    set fall {cell_fall d_fall fall_transition s_fall}
    switch -glob -- $arc {
        static {set groups [list [lindex [dict get $info inputs] 0] combinational [concat $rise $fall]]}
        clock {
            set clock [dict get $info clock]
            set groups [list $clock rising_edge $rise $clock falling_edge $fall]
        }
        data:* {set groups [list [string range $arc 5 end] combinational $rise]}
        default {brdyn::fail "no tables for arc $arc"}
    }
    set tables {}
    foreach {related type pairs} $groups {
        foreach {table measure} $pairs {
            lappend tables [list $related $type $table $measure]
        }
    }
    return $tables
}

# One entry of a table as {slew load value}, in ns and pF.
proc step::entry {text cell info entry i j} {
    lassign $entry related type table
    set what "$cell $related $type $table"
    return [brdyn::liberty_point [brdyn::liberty_table $text $cell [dict get $info output] $related $type $table] \
        $i $j $what]
}

# VERDICTS

proc step::allowed {figure} {
    variable share
    variable least
    return [expr {max($share * abs($figure), $least)}]
}

# "agrees" when the Liberty's figure is within the tolerance of the finer run and the two runs are
# converged, else why not; all in s.
proc step::verdict {liberty coarse fine} {
    variable converged_share
    foreach value [list $liberty $coarse $fine] {
        if {![brdyn::is_number $value]} {
            return "unreadable figure '$value'"
        }
    }
    if {abs($coarse - $fine) > $converged_share * [allowed $fine]} {
        return [format "not converged: %.3f ps and %.3f ps at the two steps" [expr {$coarse * 1e12}] \
            [expr {$fine * 1e12}]]
    }
    if {abs($liberty - $fine) > [allowed $fine]} {
        return [format "Liberty %.2f ps against %.2f ps, %.2f ps off where %.2f ps is allowed" \
            [expr {$liberty * 1e12}] [expr {$fine * 1e12}] [expr {abs($liberty - $fine) * 1e12}] \
            [expr {[allowed $fine] * 1e12}]]
    }
    return agrees
}

# CONVERGED RE-SIMULATION

# The probe's settling times from the char run of a cell, which set the windows of its points.
proc step::built_settle {cell corner} {
    set log [file join [brdyn::char_folder $cell $corner] probe.log]
    if {![file readable $log]} {
        brdyn::fail "no probe log [brdyn::relative $log]"
    }
    lassign [brdyn::char_grid $corner] slews loads
    return [brdyn::probe_settle [brdyn::measure_blocks [brdyn::read_file $log]] \
        [expr {[lindex $loads end] * 1e-12}] [brdyn::relative $log]]
}

# Every delay and transition of a cell in the built Liberty of a corner, at the table points given as
# slew and load indexes, that disagrees with char's own point run at the Liberty's slew and load and
# at the two steps, with its figures.
proc step::disagreeing {cell corner points} {
    variable steps
    set info [brdyn::char_cell $cell]
    set vdd [dict get [brdyn::corner $corner] vdd]
    set text [brdyn::liberty_text [brdyn::library_file $corner]]
    set netlist [brdyn::path build extracted $cell.spice]
    if {![file readable $netlist]} {
        brdyn::fail "no extracted netlist [brdyn::relative $netlist]"
    }
    set settle [built_settle $cell $corner]

    # every arc at each table point, once at each step
    set lines {}
    set simulated [dict create]
    foreach {i j} $points {
        set first [lindex [tables $info [lindex [brdyn::arc_names $info] 0]] 0]
        lassign [entry $text $cell $info $first $i $j] slew load
        dict set simulated $i/$j [list $slew $load]
        foreach point [brdyn::char_points $info $vdd [list [list $slew] [list $load]] $settle] {
            set arc [lindex [split [dict get $point name] /] 0]
            foreach step $steps label {coarse fine} {
                dict set point name $arc/$i/$j/$label
                dict set point step $step
                lappend lines {*}[brdyn::point_control $point]
            }
        }
    }
    set folder [brdyn::fresh_folder test step $cell $corner]
    brdyn::spice_folder $folder $corner
    set blocks [brdyn::run_deck $folder converged \
        [concat [brdyn::char_deck $cell $info $netlist $vdd] [brdyn::control $lines]]]
    set where [brdyn::relative [file join $folder converged.log]]

    set found {}
    foreach {i j} $points {
        foreach arc [brdyn::arc_names $info] {
            foreach table [tables $info $arc] {
                set measure [lindex $table 3]
                lassign [entry $text $cell $info $table $i $j] slew load value
                if {[list $slew $load] ne [dict get $simulated $i/$j]} {
                    lappend found "$arc [lindex $table 2] ($i, $j): the table's index is not the point simulated"
                    continue
                }
                set liberty [expr {$value * 1e-9}]
                set coarse [brdyn::figure $blocks $arc/$i/$j/coarse $measure $where]
                set fine [brdyn::figure $blocks $arc/$i/$j/fine $measure $where]
                set verdict [verdict $liberty $coarse $fine]
                if {$verdict ne "agrees"} {
                    lappend found "$arc [lindex $table 2] ($i, $j): $verdict"
                }
            }
        }
    }
    return $found
}

# STEPS OF THE BUILT DECK

# The largest step of each point of a char deck, as name -> s. Every tran line must follow a point of its
# own and be readable.
proc step::deck_steps {text where} {
    set steps [dict create]
    set point ""
    foreach line [split $text \n] {
        if {[regexp {^echo "== point (\S+)"$} $line -> point]} {
            continue
        }
        if {![regexp {^tran\s} $line]} {
            continue
        }
        if {$point eq "" || [dict exists $steps $point]} {
            brdyn::fail "$where: '$line' follows no point of its own"
        }
        if {![regexp {^tran\s+\S+\s+\S+\s+\S+\s+(\S+)\s*$} $line -> most] || ![brdyn::is_number $most]
                || $most <= 0} {
            brdyn::fail "$where: unreadable '$line'"
        }
        dict set steps $point $most
    }
    return $steps
}

# Every transition, given as point -> list of {table s}, that spans fewer than edge_steps of its point's
# largest step; a point the deck lacks is named too.
proc step::thin_edges {transitions steps} {
    variable edge_steps
    set found {}
    dict for {point entries} $transitions {
        if {![dict exists $steps $point]} {
            lappend found "$point: not in the deck"
            continue
        }
        set most [dict get $steps $point]
        foreach entry $entries {
            lassign $entry table value
            if {$value < $edge_steps * $most} {
                lappend found [format "%s %s: %.2f ps is %.2f steps of %.3f ps" $point $table \
                    [expr {$value * 1e12}] [expr {$value / $most}] [expr {$most * 1e12}]]
            }
        }
    }
    return $found
}

# The transitions of every point of a cell in the built Liberty of a corner against the steps of the
# char deck that made them.
proc step::built_thin_edges {cell corner} {
    set info [brdyn::char_cell $cell]
    set text [brdyn::liberty_text [brdyn::library_file $corner]]
    set deck [file join [brdyn::char_folder $cell $corner] char.sp]
    if {![file readable $deck]} {
        brdyn::fail "no char deck [brdyn::relative $deck]"
    }
    set transitions [dict create]
    foreach arc [brdyn::arc_names $info] {
        foreach table [tables $info $arc] {
            if {![string match *_transition [lindex $table 2]]} {
                continue
            }
            lassign $table related type name
            set values [dict get [brdyn::liberty_table $text $cell [dict get $info output] $related $type $name] values]
            set i 0
            foreach row $values {
                set j 0
                foreach value $row {
                    dict lappend transitions $arc/$i/$j [list $name [expr {$value * 1e-9}]]
                    incr j
                }
                incr i
            }
        }
    }
    return [thin_edges $transitions [deck_steps [brdyn::read_file $deck] [brdyn::relative $deck]]]
}

# VERDICTS ON MADE-UP FIGURES

test step-verdict-inside {5% either side of a 100 ps figure agrees} -body {
    list [step::verdict 104.99e-12 100e-12 100e-12] [step::verdict 95.01e-12 100e-12 100e-12]
} -result {agrees agrees}

test step-verdict-over {just over 5% above a 100 ps figure fails} -body {
    step::verdict 105.01e-12 100e-12 100e-12
} -result {Liberty 105.01 ps against 100.00 ps, 5.01 ps off where 5.00 ps is allowed}

test step-verdict-under {just over 5% below a 100 ps figure fails} -body {
    step::verdict 94.99e-12 100e-12 100e-12
} -result {Liberty 94.99 ps against 100.00 ps, 5.01 ps off where 5.00 ps is allowed}

test step-verdict-least {under 40 ps the tolerance is 2 ps, either side} -body {
    list [step::verdict 21.99e-12 20e-12 20e-12] [step::verdict 18.01e-12 20e-12 20e-12] \
        [step::verdict 22.01e-12 20e-12 20e-12]
} -result {agrees agrees {Liberty 22.01 ps against 20.00 ps, 2.01 ps off where 2.00 ps is allowed}}

test step-verdict-fault {br_dand2_f1's old tt CLK rise_transition at 2.507 ns, 1 fF, 53.04 ps against 49.94 ps, fails} -body {
    step::verdict 53.04e-12 49.93e-12 49.94e-12
} -result {Liberty 53.04 ps against 49.94 ps, 3.10 ps off where 2.50 ps is allowed}

test step-verdict-converged {runs a tenth of the tolerance apart converge, in either order} -body {
    list [step::verdict 100e-12 100.49e-12 100e-12] [step::verdict 100e-12 99.51e-12 100e-12]
} -result {agrees agrees}

test step-verdict-not-converged {runs more than a tenth of the tolerance apart fail, in either order} -body {
    list [step::verdict 100e-12 100.51e-12 100e-12] [step::verdict 100e-12 99.49e-12 100e-12]
} -result {{not converged: 100.510 ps and 100.000 ps at the two steps} {not converged: 99.490 ps and 100.000 ps at the two steps}}

test step-verdict-garbled {a figure that is not a number fails} -body {
    list [step::verdict 5.3e-11x 5e-11 5e-11] [step::verdict 5.3e-11 failed 5e-11]
} -result {{unreadable figure '5.3e-11x'} {unreadable figure 'failed'}}

test step-tables-clock {a clock arc has both edges, each from its own timing_type} -body {
    step::tables [brdyn::char_cell br_dand2_f1] clock
} -result {{CLK rising_edge cell_rise d_rise} {CLK rising_edge rise_transition s_rise} {CLK falling_edge cell_fall d_fall} {CLK falling_edge fall_transition s_fall}}

test step-tables-unknown {an arc char does not make is refused} -body {
    step::tables [brdyn::char_cell br_dand2_f1] nokit
} -returnCodes error -result {no tables for arc nokit}

# STEPS ON MADE-UP DECKS

test step-edges-ten {an edge of exactly ten steps passes and one just under fails} -body {
    step::thin_edges {clock/0/0 {{rise_transition 10e-12}} clock/0/1 {{rise_transition 9.99e-12}}} \
        {clock/0/0 1e-12 clock/0/1 1e-12}
} -result {{clock/0/1 rise_transition: 9.99 ps is 9.99 steps of 1.000 ps}}

test step-edges-either {each edge of a point is held to its step, the short one first or last} -body {
    list [step::thin_edges {clock/4/0 {{rise_transition 53e-12} {fall_transition 200e-12}}} {clock/4/0 20e-12}] \
        [step::thin_edges {clock/4/0 {{rise_transition 200e-12} {fall_transition 53e-12}}} {clock/4/0 20e-12}]
} -result {{{clock/4/0 rise_transition: 53.00 ps is 2.65 steps of 20.000 ps}} {{clock/4/0 fall_transition: 53.00 ps is 2.65 steps of 20.000 ps}}}

test step-edges-missing {a table point the deck does not hold fails} -body {
    step::thin_edges {clock/0/0 {{rise_transition 10e-12}}} {clock/0/1 1e-12}
} -result {{clock/0/0: not in the deck}}

test step-deck-steps {each point's tran line gives its largest step} -body {
    step::deck_steps "echo \"== point clock/0/0\"\ntran 1e-12 1e-09 0 1e-12\necho \"== point clock/4/0\"\ntran 1e-12 9e-09 0 2e-11\n" here
} -result {clock/0/0 1e-12 clock/4/0 2e-11}

test step-deck-garbled {a tran line without a readable largest step fails} -body {
    step::deck_steps "echo \"== point clock/0/0\"\ntran 1e-12 1e-09 0 2e-1x\n" here
} -returnCodes error -result {here: unreadable 'tran 1e-12 1e-09 0 2e-1x'}

test step-deck-no-point {a tran line before any point, or a second one in a point, fails} -body {
    list [catch {step::deck_steps "tran 1e-12 1e-09 0 1e-12\n" here} first] $first \
        [catch {step::deck_steps "echo \"== point p\"\ntran 1e-12 1e-09 0 1e-12\ntran 1e-12 1e-09 0 1e-12\n" here} second] $second
} -result {1 {here: 'tran 1e-12 1e-09 0 1e-12' follows no point of its own} 1 {here: 'tran 1e-12 1e-09 0 1e-12' follows no point of its own}}

# CHECKS THAT CANNOT RUN

test step-no-probe {a cell with no probe log fails} -setup {
    set saved $brdyn::root
    set brdyn::root [scratch step_no_probe]
} -body {
    step::built_settle br_dand2_f1 tt
} -cleanup {
    set brdyn::root $saved
} -returnCodes error -result {no probe log build/char/br_dand2_f1/tt/probe.log}

test step-no-deck {a cell with no char deck fails} -setup {
    set saved $brdyn::root
    set brdyn::root [scratch step_no_deck]
    file mkdir [file join $brdyn::root build lib]
    file copy [file join $repository lib [file tail [brdyn::library_file tt]]] [brdyn::library_file tt]
} -body {
    step::built_thin_edges br_dand2_f1 tt
} -cleanup {
    set brdyn::root $saved
} -returnCodes error -result {no char deck build/char/br_dand2_f1/tt/char.sp}

# THE BUILT LIBERTY

foreach corner [dict keys [brdyn::corners]] {
    foreach cell [brdyn::library_cells] {
        test step-edges-$cell-$corner "every transition of $cell in the built $corner Liberty spans ten or more\
                largest steps of its point in char's deck" -body {
            step::built_thin_edges $cell $corner
        } -result {}

        test converged-$cell-$corner "every delay and transition of $cell in the built $corner Liberty at the\
                two slowest slews into the lightest load is within 5% or 2 ps of ngspice at a converged step" -body {
            step::disagreeing $cell $corner $step::points
        } -result {}
    }
}

cleanupTests
