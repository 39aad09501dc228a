source [file join [file dirname [file normalize [info script]]] common.tcl]
foreach part {ngspice char lef route block} {
    source [file join $repository tcl $part.tcl]
}

set folder [file join $repository build block]
set kit_lef [brdyn::platform_file lef/sg13g2_stdcell.lef]

# The routed netlist as instance -> {cell connections}, read once.
proc routed {} {
    global routed folder kit_lef
    if {![info exists routed]} {
        set cells [concat [brdyn::library_cells] [dict keys [brdyn::lef_macros $kit_lef]]]
        set routed [brdyn::route_netlist_instances [file join $folder 6_final.v] $cells]
    }
    return $routed
}

# Instances whose output drives each net, as net -> {instance cell}.
proc drivers {} {
    set outputs {X Y Q L_HI L_LO}
    set found [dict create]
    dict for {instance entry} [routed] {
        lassign $entry cell connections
        dict for {pin net} $connections {
            if {$pin in $outputs} {
                dict set found $net [list $instance $cell]
            }
        }
    }
    return $found
}

# A folder holding the configuration alone, as a fresh clone before any build.
proc bare_root {name} {
    global repository
    set root [file join $repository build test block_flow_$name]
    file delete -force $root
    file mkdir [file join $root signoff]
    foreach file {brdyn.toml brdyn.limits.toml} {
        file copy [file join $repository signoff $file] [file join $root signoff $file]
    }
    return $root
}

proc in_root {root body} {
    set saved $::brdyn::root
    set ::brdyn::root $root
    try {
        uplevel 1 $body
    } finally {
        set ::brdyn::root $saved
    }
}

# THE ROUTED BLOCK

test block-flow-clean {the router ends with no violation, every pin of ours has access and no net breaks an antenna rule} -body {
    set figures [brdyn::block_figures $folder]
    lmap key {violations inaccessible antenna_nets antenna_pins} {dict get $figures $key}
} -result {0 0 0 0}

test block-flow-every-cell {the block places every listed cell} -body {
    set instances [dict get [brdyn::block_figures $folder] instances]
    set missing {}
    foreach cell [brdyn::library_cells] {
        if {![dict exists $instances $cell]} {
            lappend missing $cell
        }
    }
    set missing
} -result {}

test block-flow-clock-sinks {every domino CLK pin and every latch enable hangs on a kit buffer of the tree} -body {
    set drivers [drivers]
    set sinks 0
    set wrong {}
    dict for {instance entry} [routed] {
        lassign $entry cell connections
        foreach pin {CLK GATE GATE_N} {
            if {![dict exists $connections $pin]} {
                continue
            }
            incr sinks
            set net [dict get $connections $pin]
            if {![dict exists $drivers $net] || ![string match sg13g2_buf_* [lindex [dict get $drivers $net] 1]]} {
                lappend wrong $instance/$pin
            }
        }
    }
    list $sinks $wrong
} -result {177 {}}

test block-flow-clock-buffers {the clock tree holds kit buffers only} -body {
    set drivers [drivers]
    set cells {}
    dict for {net driver} $drivers {
        if {[string match clknet_* $net]} {
            lappend cells [lindex $driver 1]
        }
    }
    lsort -unique [lmap cell $cells {string match sg13g2_buf_* $cell}]
} -result 1

test block-flow-tie {RESET_B of every input latch is driven by a kit tie cell} -body {
    set drivers [drivers]
    set cells {}
    dict for {instance entry} [routed] {
        lassign $entry cell connections
        if {[dict exists $connections RESET_B]} {
            lappend cells [lindex [dict get $drivers [dict get $connections RESET_B]] 1]
        }
    }
    list [llength $cells] [lsort -unique $cells]
} -result {32 sg13g2_tiehi}

test block-flow-fill {the fill is of kit fill cells only, without decaps} -body {
    set cells [dict keys [dict get [brdyn::block_figures $folder] instances]]
    list [lsearch -all -inline $cells sg13g2_fill_*] [lsearch -all -inline $cells *decap*]
} -result {{sg13g2_fill_8 sg13g2_fill_2 sg13g2_fill_1 sg13g2_fill_4} {}}

test block-flow-views {the block leaves its database, DEF, netlist, SPEF, GDS and picture} -body {
    set missing {}
    foreach file {6_final.odb 6_final.def 6_final.v 6_final.spef 6_final.gds eqsel_r1.png report.txt} {
        if {![file exists [file join $folder $file]] || [file size [file join $folder $file]] == 0} {
            lappend missing $file
        }
    }
    set missing
} -result {}

# The router's own patches must reach the DEF that KLayout streams; OpenRCX drops them from the
# wires it orders, so the views are written before it.
test block-flow-patches {the streamed DEF keeps the router's patches} -body {
    regexp -line {^\s+NEW Metal\d \( \d+ \d+ \) RECT \(} [brdyn::read_file [file join $folder 6_final.def]]
} -result 1

test block-flow-stream-log {the merge reported every LEF cell matched and no orphan} -body {
    brdyn::check_stream_log [file join $folder 6_merge.log]
} -result {}

# BAD INPUT

test block-flow-unknown-cell {a netlist cell in neither the library nor the kit stops the flow} -body {
    brdyn::check_block_cells [case block_flow_unknown.v] $kit_lef
} -returnCodes error -match glob -result {*block_flow_unknown.v uses br_dxor2_f1, in neither the library nor the kit}

test block-flow-missing-view {a cell without its built LEF stops the flow} -body {
    in_root [bare_root missing_view] {
        brdyn::block_views
    }
} -returnCodes error -result {no build/lef/br_hsinv_1.lef; run views br_hsinv_1 first}

test block-flow-missing-liberty {a library without its built Liberty stops the flow} -body {
    set root [bare_root missing_liberty]
    foreach cell [brdyn::library_cells] {
        brdyn::write_file [file join $root build lef $cell.lef] ""
        brdyn::write_file [file join $root build gds $cell.gds] ""
    }
    in_root $root {
        brdyn::block_views
    }
} -returnCodes error -result {no build/lib/brdyn_tt_1p20V_25C.lib; run char of every cell first}

test block-flow-stage-fails {a stage whose OpenROAD run fails stops the flow, naming the stage} -body {
    set run [file join $repository build test block_flow_stage]
    file delete -force $run
    file mkdir $run
    file copy [file join $folder settings.tcl] $run
    brdyn::block_stage $run 2_place
} -returnCodes error -match glob -result {block 2_place: *}

test block-flow-violations {a route log that ends with violations stops the flow} -body {
    brdyn::check_route [file join $repository tests cases] 0 route_log_violations.txt block_flow_unknown.v
} -returnCodes error -match glob -result {detailed routing ends with 3 violations *}

test block-flow-stream-clean {a merge log with every cell matched passes} -body {
    brdyn::check_stream_log [case block_flow_stream_clean.txt]
} -result {}

test block-flow-stream-missing {a LEF cell without layout fails the merge} -body {
    brdyn::check_stream_log [case block_flow_stream_missing.txt]
} -returnCodes error -match glob -result {block stream: \[ERROR\] LEF Cell 'br_hsinv_1' has no matching GDS/OAS cell.*}

test block-flow-stream-orphan {an orphan cell fails the merge} -body {
    brdyn::check_stream_log [case block_flow_stream_orphan.txt]
} -returnCodes error -match glob -result {block stream: \[ERROR\] Found orphan cell 'br_hsinv_1_old'*}

test block-flow-stream-cut {a merge log that stops early fails} -body {
    brdyn::check_stream_log [case block_flow_stream_cut.txt]
} -returnCodes error -match glob -result {block stream: KLayout did not report 'All LEF cells have matching GDS/OAS cells'*}

test block-flow-stream-none {a missing merge log fails} -body {
    brdyn::check_stream_log [case block_flow_none.log]
} -returnCodes error -match glob -result {no KLayout log *block_flow_none.log}

test block-flow-report-garbled {a final report line that does not read fails} -body {
    brdyn::block_figures [case block_flow_garbled]
} -returnCodes error -match glob -result {*final.rpt: 'instances br_dbuf_f1 forty-eight' does not read}

test block-flow-usage {a step's seconds and peak memory are read after GNU time's own line} -body {
    set file [file join $repository build test block_flow_usage.time]
    brdyn::write_file $file "Command exited with non-zero status 1\n12.34 56789\n"
    brdyn::read_usage $file 4_route
} -result {12.34 56789}

test block-flow-usage-garbled {a usage file without seconds and memory fails} -body {
    set file [file join $repository build test block_flow_usage_garbled.time]
    brdyn::write_file $file "Command terminated by signal 9\n"
    brdyn::read_usage $file 4_route
} -returnCodes error -match glob -result {block 4_route: no time and memory in *}

# Two runs with unequal peaks, written in both orders.
proc peaks {name first second} {
    global repository
    set folder [file join $repository build test block_flow_peaks_$name]
    file delete -force $folder
    brdyn::write_file [file join $folder period_a peak] "$first\n"
    brdyn::write_file [file join $folder period_b peak] "$second\n"
    brdyn::timing_peak $folder
}

test block-flow-peak-first {the larger peak is taken when it comes first} -body {
    peaks first 300 100
} -result 300

test block-flow-peak-second {the larger peak is taken when it comes second} -body {
    peaks second 100 300
} -result 300

test block-flow-peak-none {a timing folder without any peak fails} -body {
    set folder [file join $repository build test block_flow_peaks_none]
    file delete -force $folder
    file mkdir [file join $folder period_a]
    brdyn::timing_peak $folder
} -returnCodes error -match glob -result {no OpenSTA run under * gave its peak memory}

test block-flow-argument {block takes no cell} -body {
    brdyn_in $repository block br_hsinv_1
} -match glob -result {2 {brdyn: block takes no argument*}}

cleanupTests
