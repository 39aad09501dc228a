source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $repository tcl ngspice.tcl]
source [file join $repository tcl char.tcl]
source [file join $repository tcl liberty.tcl]

namespace eval leakage {
    variable tolerance 0.1 ;# of the second figure
    variable stop 20e-6
    variable step 10e-9
    variable clock_rise 1e-9
    variable clock_ramp 50e-12
}

# STATES

# A state written with its pins in name order, so that "CLK&!A" and "!A&CLK" are one state.
proc leakage::state_key {state} {
    set literals [lmap literal [split $state &] {string trim $literal}]
    return [join [lsort -command leakage::by_pin $literals] &]
}

proc leakage::by_pin {first second} {
    return [string compare [string trimleft $first !] [string trimleft $second !]]
}

# Every combination of the inputs as a list of {name levels}, levels being pin -> 0 or 1. The states are
# counted here from the netlist's ports, not taken from char's brdyn::leakage_states, so that a state
# char leaves out shows as missing from the Liberty.
proc leakage::cell_states {inputs} {
    set states {}
    for {set code 0} {$code < (1 << [llength $inputs])} {incr code} {
        set levels [dict create]
        set bit 0
        foreach pin $inputs {
            dict set levels $pin [expr {($code >> $bit) & 1}]
            incr bit
        }
        set name [join [lmap {pin level} $levels {expr {$level ? $pin : "!$pin"}}] &]
        lappend states [list [state_key $name] $levels]
    }
    return $states
}

# VERDICTS

# Each state of either side against the other: "agrees" when the Liberty's value is within the tolerance
# of the second figure, else why not. Both sides are dicts of state -> pW.
proc leakage::verdicts {liberty second} {
    variable tolerance
    set ours [dict create]
    dict for {state value} $second {
        dict set ours [state_key $state] $value
    }
    set verdicts [dict create]
    set seen {}
    dict for {state value} $liberty {
        set key [state_key $state]
        lappend seen $key
        if {![dict exists $ours $key]} {
            dict set verdicts $key "no second figure (Liberty $value pW)"
            continue
        }
        set figure [dict get $ours $key]
        if {![brdyn::is_number $value]} {
            dict set verdicts $key "unreadable Liberty value '$value'"
        } elseif {![brdyn::is_number $figure] || $figure <= 0} {
            dict set verdicts $key "unusable second figure '$figure'"
        } else {
            set ratio [expr {double($value) / $figure}]
            if {$ratio >= 1 - $tolerance && $ratio <= 1 + $tolerance} {
                dict set verdicts $key agrees
            } else {
                dict set verdicts $key [format "Liberty %s pW against %s pW, ratio %.3f" $value $figure $ratio]
            }
        }
    }
    dict for {key figure} $ours {
        if {$key ni $seen} {
            dict set verdicts $key "missing from the Liberty (second figure $figure pW)"
        }
    }
    return $verdicts
}

# LIBERTY

# The cell's leakage_power values by state, as written; a group without a when, or a state given twice,
# is refused.
proc leakage::liberty_states {file cell} {
    set body [brdyn::liberty_cell [brdyn::liberty_text $file] $cell]
    set states [dict create]
    foreach group [brdyn::liberty_groups $body leakage_power] {
        set attributes [brdyn::liberty_attributes [lindex $group 1]]
        if {![dict exists $attributes when]} {
            brdyn::fail "a leakage_power group of $cell in [brdyn::relative $file] has no when"
        }
        set key [state_key [dict get $attributes when]]
        if {[dict exists $states $key]} {
            brdyn::fail "[brdyn::relative $file] gives the leakage of $cell in $key twice"
        }
        dict set states $key [expr {[dict exists $attributes value] ? [dict get $attributes value] : ""}]
    }
    return $states
}

# SECOND SIMULATION

# One instance of the cell for each state, each with its own supply and input sources. A footed cell
# reaches a state with CLK high from a precharge, with CLK rising at clock_rise and the data inputs at
# their levels from the start, because the held state has a metastable operating point beside the
# held one.
proc leakage::deck {cell netlist ports states clock} {
    variable stop
    variable step
    variable clock_rise
    variable clock_ramp
    set lines [list "second leakage simulation of $cell" ".include corner.inc" ".include [list $netlist]" ""]
    set powers {}
    set index 0
    foreach state $states {
        lassign $state name levels
        set nodes [lmap port $ports {
            switch -- $port {
                VDD {string cat vdd_$index}
                VSS {string cat 0}
                default {string cat [string tolower $port]_$index}
            }
        }]
        set terms [list "v(vdd_$index) * i(vdd_$index)"]
        lappend lines "* $name" "VDD_$index vdd_$index 0 {vdd}"
        dict for {pin level} $levels {
            set node [string tolower $pin]_$index
            if {$pin eq $clock && $level} {
                set wave [format "PWL(0 0 %.6g 0 %.6g {vdd})" $clock_rise [expr {$clock_rise + $clock_ramp}]]
            } else {
                set wave [expr {$level ? "{vdd}" : 0}]
            }
            lappend lines "V$node $node 0 $wave"
            lappend terms "v($node) * i(v$node)"
        }
        lappend lines "X$index [join $nodes { }] $cell" ""
        lappend powers "let power_$index = -([join $terms { + }])"
        incr index
    }

    # average over the second half
    set control [list [format "tran %.4g %.6g" $step $stop] {*}$powers]
    for {set index 0} {$index < [llength $states]} {incr index} {
        lappend control "echo \"== point $index\"" \
            [format "meas tran power avg power_%d from=%.6g to=%.6g" $index [expr {$stop / 2}] $stop]
    }
    return [concat $lines [brdyn::control $control]]
}

# Power of each state in pW from the log's blocks, in the order of the deck.
proc leakage::figures {blocks states where} {
    set figures [dict create]
    set index 0
    foreach state $states {
        dict set figures [lindex $state 0] [format %.5g [expr {[brdyn::figure $blocks $index power $where] * 1e12}]]
        incr index
    }
    return $figures
}

# The cell's inputs are the netlist's ports but the supplies and the output.
proc leakage::simulate {folder corner cell netlist} {
    if {![file readable $netlist]} {
        brdyn::fail "no extracted netlist [brdyn::relative $netlist]"
    }
    set info [brdyn::char_cell $cell]
    set ports [brdyn::subckt_ports $netlist $cell]
    set inputs {}
    foreach port $ports {
        if {$port ni [list VDD VSS [dict get $info output]]} {
            lappend inputs $port
        }
    }
    set states [cell_states $inputs]
    set clock [expr {[dict exists $info clock] ? [dict get $info clock] : ""}]
    brdyn::spice_folder $folder $corner
    set blocks [brdyn::run_deck $folder leakage [deck $cell $netlist $ports $states $clock]]
    return [figures $blocks $states [brdyn::relative [file join $folder leakage.log]]]
}

# The states of every listed cell at a corner that disagree with the built Liberty, with both figures.
proc leakage::disagreeing {corner} {
    set library [brdyn::library_file $corner]
    set cells [brdyn::library_cells]
    if {[llength $cells] == 0} {
        brdyn::fail "the library lists no cells"
    }
    set found {}
    foreach cell $cells {
        set liberty [liberty_states $library $cell]
        set folder [brdyn::fresh_folder test leakage $cell $corner]
        set second [simulate $folder $corner $cell [brdyn::path build extracted $cell.spice]]
        dict for {state verdict} [verdicts $liberty $second] {
            if {$verdict ne "agrees"} {
                lappend found "$cell $state: $verdict"
            }
        }
    }
    return $found
}

# VERDICTS ON MADE-UP FIGURES

test leakage-verdict-inside {ratios just inside 10% either way agree} -body {
    leakage::verdicts {A 109.9 !A 90.1} {A 100 !A 100}
} -result {A agrees !A agrees}

test leakage-verdict-high {a Liberty value just over 10% above the second figure fails} -body {
    leakage::verdicts {A 110.1} {A 100}
} -result {A {Liberty 110.1 pW against 100 pW, ratio 1.101}}

test leakage-verdict-low {a Liberty value just over 10% below the second figure fails} -body {
    leakage::verdicts {A 89.9} {A 100}
} -result {A {Liberty 89.9 pW against 100 pW, ratio 0.899}}

test leakage-verdict-no-second {a Liberty state with no second figure fails} -body {
    leakage::verdicts {!A 26 A 63} {!A 26}
} -result {!A agrees A {no second figure (Liberty 63 pW)}}

test leakage-verdict-not-in-liberty {a state of the cell that the Liberty lacks fails} -body {
    leakage::verdicts {!A&CLK 100} {!A&CLK 100 A&CLK 200}
} -result {!A&CLK agrees A&CLK {missing from the Liberty (second figure 200 pW)}}

test leakage-verdict-garbled {a value that is not a number fails, on either side} -body {
    leakage::verdicts {A 1.0e2x !A 100 B 100} {A 100 !A nan B -100}
} -result {A {unreadable Liberty value '1.0e2x'} !A {unusable second figure 'nan'} B {unusable second figure '-100'}}

test leakage-verdict-order {a state is matched whatever the order of its pins} -body {
    leakage::verdicts {CLK&!B&A 100} {A&!B&CLK 101}
} -result {A&!B&CLK agrees}

test leakage-cell-states {every input combination once, named with the pins in order} -body {
    lmap state [leakage::cell_states {CLK A B}] {lindex $state 0}
} -result {!A&!B&!CLK !A&!B&CLK A&!B&!CLK A&!B&CLK !A&B&!CLK !A&B&CLK A&B&!CLK A&B&CLK}

# CHECKS THAT CANNOT RUN

test leakage-no-liberty {a missing Liberty is an error} -body {
    leakage::liberty_states [file join $repository build test no_such.lib] br_hsinv_1
} -returnCodes error -result {no Liberty build/test/no_such.lib}

test leakage-no-cell {a cell the Liberty lacks is an error} -body {
    leakage::liberty_states [file join $repository tests cases lib_sample.lib] br_nokit_1
} -returnCodes error -result {Liberty has no cell br_nokit_1}

test leakage-no-when {a leakage_power group without a when is an error} -setup {
    set file [file join $repository build test leakage_no_when.lib]
    brdyn::write_file $file "library (x) \{\n  cell (br_hsinv_1) \{\n    leakage_power () \{\n      value : 26;\n    \}\n  \}\n\}\n"
} -body {
    leakage::liberty_states $file br_hsinv_1
} -returnCodes error -result {a leakage_power group of br_hsinv_1 in build/test/leakage_no_when.lib has no when}

test leakage-no-netlist {a missing netlist is an error} -body {
    leakage::simulate [file join $repository build test leakage_no_netlist] tt br_hsinv_1 \
        [file join $repository build test no_such.spice]
} -returnCodes error -result {no extracted netlist build/test/no_such.spice}

test leakage-no-measurement {a state with no measurement in the log is an error} -body {
    leakage::figures [brdyn::measure_blocks "== point 0\npower = 2.6e-11\n"] {{!A {A 0}} {A {A 1}}} here
} -returnCodes error -result {no result for point 1 in here}

test leakage-failed-measurement {a measure that ngspice failed is an error} -body {
    leakage::figures [brdyn::measure_blocks "== point 0\n meas tran power avg power_0 from=1e-08 to=2e-08 failed!\n"] \
        {{!A {A 0}}} here
} -returnCodes error -result {measure power of point 0 failed in here}

# SECOND SIMULATION OF THE BUILT LIBERTY

foreach corner [dict keys [brdyn::corners]] {
    test leakage-second-simulation-$corner "every leakage state of every listed cell in the built $corner Liberty\
            is within 10% of a transient average" -body {
        leakage::disagreeing $corner
    } -result {}
}

cleanupTests
