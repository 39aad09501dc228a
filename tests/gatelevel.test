source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $repository tcl liberty.tcl]
source [file join $repository tcl verilog.tcl]

set sample_liberty [file join $repository tests cases lib_sample.lib]
set committed_verilog [file join $repository verilog brdyn.v]
set committed_liberty [file join $repository lib brdyn_tt_1p20V_25C.lib]

# Compiles a testbench with a Verilog library, specify delays on, and returns what the simulation printed.
proc simulate_gates {name testbench verilog args} {
    global repository
    set folder [file join $repository build test gate_$name]
    file delete -force $folder
    file mkdir $folder
    set binary [file join $folder tb]
    brdyn::run [file join $folder compile.log] [brdyn::tool iverilog] -gspecify -o $binary \
        -I [file join $repository tests cases] [file join $repository tests cases $testbench] $verilog
    brdyn::run [file join $folder run.log] [brdyn::tool vvp] $binary {*}$args
    return [string trim [brdyn::read_file [file join $folder run.log]]]
}

proc sample_verilog {} {
    global repository sample_liberty
    set verilog [file join $repository build test gate_assembled brdyn.v]
    file delete $verilog
    brdyn::assemble_verilog {br_hsinv_1 br_dand2_f1} $sample_liberty $verilog
    return $verilog
}

# The Liberty figure of an arc to Y at the specify point.
proc point_delay {liberty cell related timing_type table} {
    set what "$cell $related $timing_type $table"
    set entry [brdyn::liberty_table $liberty $cell Y $related $timing_type $table]
    return [lindex [brdyn::liberty_point $entry $brdyn::specify_slew $brdyn::specify_load $what] 2]
}

# Each delay the testbench printed as "NAME VALUE" against the Liberty's figure, then its PASS or FAIL lines.
# The timescale's 1 ps precision rounds every specify delay, so half a picosecond is allowed.
proc compare_delays {output expected} {
    set lines [split $output \n]
    set results {}
    dict for {name figure} $expected {
        set line [lsearch -inline -regexp $lines "^$name \[-0-9.\]+\$"]
        if {$line eq ""} {
            lappend results "$name not printed"
        } elseif {abs([lindex $line end] - $figure) > 0.0006} {
            lappend results "$name measured [lindex $line end], Liberty $figure"
        } else {
            lappend results "$name ok"
        }
    }
    return [concat $results [lsearch -all -inline -regexp $lines {^(PASS|FAIL)}]]
}

# A domino cell's clock and data delays against its testbench, gate_SHORT_tb.v.
proc domino_gates {name cell pins verilog liberty_file} {
    set liberty [brdyn::read_file $liberty_file]
    set expected [dict create \
        evaluate [point_delay $liberty $cell CLK rising_edge cell_rise] \
        precharge [point_delay $liberty $cell CLK falling_edge cell_fall]]
    foreach pin $pins {
        dict set expected "data $pin" [point_delay $liberty $cell $pin combinational cell_rise]
    }

    # equal figures would not show that each clock edge takes its own path
    if {abs([dict get $expected evaluate] - [dict get $expected precharge]) < 0.002} {
        error "evaluate and precharge delays are within 2 ps of each other"
    }
    set testbench gate_[string map {br_ {} _f1 {}} $cell]_tb.v
    set output [simulate_gates $name $testbench $verilog +evaluate=[dict get $expected evaluate]]
    return [compare_delays $output $expected]
}

proc dand2_gates {name verilog liberty_file} {
    return [domino_gates $name br_dand2_f1 {A B} $verilog $liberty_file]
}

proc hsinv_gates {name verilog liberty_file} {
    set liberty [brdyn::read_file $liberty_file]
    set expected [dict create \
        rise [point_delay $liberty br_hsinv_1 A combinational cell_rise] \
        fall [point_delay $liberty br_hsinv_1 A combinational cell_fall]]
    return [compare_delays [simulate_gates $name gate_hsinv_tb.v $verilog] $expected]
}

# ASSEMBLED FROM THE SAMPLE

test gate-dand2-sample {br_dand2_f1 takes each arc's delay and gives X for a fall in evaluate} -body {
    dand2_gates dand2_sample [sample_verilog] $sample_liberty
} -result {{evaluate ok} {precharge ok} {data A ok} {data B ok} PASS}

test gate-hsinv-sample {br_hsinv_1 rises after cell_rise and falls after cell_fall} -body {
    hsinv_gates hsinv_sample [sample_verilog] $sample_liberty
} -result {{rise ok} {fall ok} PASS}

test gate-dand2-untimed {the model without a specify block fails the early check} -body {
    dand2_gates dand2_untimed [file join $repository cells br_dand2_f1 br_dand2_f1.v] $sample_liberty
} -match glob -result {{evaluate measured 0.0000, Liberty 0.14289} *{FAIL just before the evaluate delay: Y = 1 *}}

# COMMITTED MODELS

test gate-dand2-committed {the committed br_dand2_f1 model against the committed tt Liberty} -body {
    dand2_gates dand2_committed $committed_verilog $committed_liberty
} -result {{evaluate ok} {precharge ok} {data A ok} {data B ok} PASS}

test gate-dbuf-committed {the committed br_dbuf_f1 model against the committed tt Liberty} -body {
    domino_gates dbuf_committed br_dbuf_f1 A $committed_verilog $committed_liberty
} -result {{evaluate ok} {precharge ok} {data A ok} PASS}

test gate-dor2-committed {the committed br_dor2_f1 model against the committed tt Liberty} -body {
    domino_gates dor2_committed br_dor2_f1 {A B} $committed_verilog $committed_liberty
} -result {{evaluate ok} {precharge ok} {data A ok} {data B ok} PASS}

test gate-hsinv-committed {the committed br_hsinv_1 model against the committed tt Liberty} -body {
    hsinv_gates hsinv_committed $committed_verilog $committed_liberty
} -result {{rise ok} {fall ok} PASS}

cleanupTests
