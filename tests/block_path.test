source [file join [file dirname [file normalize [info script]]] common.tcl]
foreach part {ngspice char liberty sta block_path} {
    source [file join $repository tcl $part.tcl]
}

set routed_netlist [file join $repository build block 6_final.v]
set routed_spef [file join $repository build block 6_final.spef]

proc report_case {name} {
    return [brdyn::block_path_reports [brdyn::read_file [case $name]]]
}


# A path as the comparison sees it: ends, delay in ps and the cells of its stages.
proc path_summary {path} {
    return [list [dict get $path start] [dict get $path end] [format %.1f [expr {[dict get $path delay] * 1e3}]] \
        [lmap stage [dict get $path stages] {dict get $stage cell}]]
}

# ROUTED BLOCK
# One transient with the Liberty capacitance on every pin off the path, and one with our own cells there.

test block-path-routed {the routed block's worst domino path agrees between OpenSTA and ngspice within 10%} -body {
    set ::routed [brdyn::block_path $routed_netlist $routed_spef [file join $repository build test block_path]]
    brdyn::block_path_compare [dict get $::routed sta] [dict get $::routed spice]
    list [dict get $::routed start] [dict get $::routed end]
} -match glob -result {rail_* latch_*}

test block-path-routed-stages {each stage of that path agrees within 10%} -body {
    if {![info exists ::routed]} {
        error "the routed block was not simulated"
    }
    llength [brdyn::block_path_compare_stages [dict get $::routed stages]]
} -result 10

# The Liberty capacitance of br_dand2_f1's A is the charge of a whole rise, so the seven other select
# pins on the path load the select buffer more than the cells themselves do by its 50% point.
test block-path-fanout-cells {with our cells in place of their pin capacitance, each stage agrees within 10%} -body {
    set result [brdyn::block_path $routed_netlist $routed_spef [file join $repository build test block_path_cells] cells]
    llength [brdyn::block_path_compare_stages [dict get $result stages]]
} -result 10

# PATH REPORTS

test block-path-report {every path of a report is read with its data path delay and stages} -body {
    lmap path [report_case block_path_report.txt] {path_summary $path}
} -result {{rail_bl7 latch_y3 696.5 {br_dbuf_f1 br_dand2_f1 br_dor2_f1 br_dor2_f1 br_dor2_f1 br_dor2_f1 sg13g2_inv_1 br_hsinv_1 br_dand2_f1 br_dor2_f1}} {rail_bl7 latch_y5 701.6 {br_dbuf_f1 br_dand2_f1 br_dor2_f1 br_dor2_f1 br_dor2_f1 br_dor2_f1 sg13g2_inv_1 br_hsinv_1 br_dand2_f1 br_dor2_f1}}}

test block-path-report-stage {a stage takes the wire to its input into its delay} -body {
    set stage [lindex [dict get [lindex [report_case block_path_report.txt] 1] stages] 8]
    list [dict get $stage instance] [dict get $stage input] [dict get $stage net] \
        [format %.1f [expr {[dict get $stage delay] * 1e3}]] [dict get $stage fanout] [dict get $stage cap]
} -result {take_q5 A {take_q[5]} 95.1 1 0.0059}

test block-path-longest-second {the longer path is taken when it comes second} -body {
    lrange [path_summary [brdyn::block_path_longest [report_case block_path_report.txt]]] 0 2
} -result {rail_bl7 latch_y5 701.6}

test block-path-longest-first {the longer path is taken when it comes first} -body {
    lrange [path_summary [brdyn::block_path_longest [lreverse [report_case block_path_report.txt]]]] 0 2
} -result {rail_bl7 latch_y5 701.6}

test block-path-report-empty {a report without a path fails} -body {
    brdyn::block_path_reports "No paths found.\n"
} -returnCodes error -result {the path report holds no path}

test block-path-report-missing {a log without the path section fails} -body {
    brdyn::block_path_sections "== pins\npin x a/Y c Y output\n== end\n"
} -returnCodes error -result {OpenSTA printed no report paths}

test block-path-report-unfinished {a log whose path section never ends fails} -body {
    brdyn::block_path_sections "== pins\npin x a/Y c Y output\n== paths\n[brdyn::read_file [case block_path_report.txt]]"
} -returnCodes error -result {OpenSTA printed no report end}

test block-path-report-garbled {a line that cannot be read fails, with its number} -body {
    report_case block_path_garbled.txt
} -returnCodes error -result {cannot read line 102 of the path report: '     8    0.0498    0.2O29    0.1516    1.1366 ^ buffer_ne_skewed/Y (br_hsinv_1)'}

test block-path-report-cut {a path cut before its arrival fails} -body {
    set lines [split [brdyn::read_file [case block_path_report.txt]] \n]
    brdyn::block_path_reports [join [lrange $lines 0 35] \n]
} -returnCodes error -result {the path from line 1 has no data arrival time}

test block-path-no-netlist {a stage whose cell has no extracted netlist fails} -body {
    set path [brdyn::block_path_longest [report_case block_path_u1.txt]]
    brdyn::block_path_netlists [dict get $path stages] [file join $repository build test block_path_u1]
} -returnCodes error -result {no extracted netlist build/extracted/br_dand2_u1.spice for take_q5}

# COMPARISON

test block-path-limit-above {ngspice just over 10% above OpenSTA fails} -body {
    brdyn::block_path_compare 0.7016 [expr {0.7016 * 1.1 + 0.0001}]
} -returnCodes error -result {the path: ngspice gives 771.9 ps and OpenSTA 701.6 ps, +10.01%, past the 10% limit}

test block-path-limit-below {ngspice just over 10% below OpenSTA fails} -body {
    brdyn::block_path_compare 0.7016 [expr {0.7016 * 0.9 - 0.0001}]
} -returnCodes error -result {the path: ngspice gives 631.3 ps and OpenSTA 701.6 ps, -10.01%, past the 10% limit}

test block-path-limit-inside {ngspice just inside 10% either way passes} -body {
    lmap spice [list [expr {0.7016 * 1.1 - 0.0001}] [expr {0.7016 * 0.9 + 0.0001}]] {
        format %.4f [brdyn::block_path_compare 0.7016 $spice]
    }
} -result {0.0999 -0.0999}

test block-path-limit-stage {a factor of 2 in one stage fails the stage check though the total is within 10%} -body {
    set stages [dict get [lindex [report_case block_path_report.txt] 1] stages]
    set stages [lmap stage $stages {dict replace $stage spice [dict get $stage delay]}]
    lset stages 6 [dict replace [lindex $stages 6] spice [expr {2 * [dict get [lindex $stages 6] delay]}]]
    set total [tcl::mathop::+ {*}[lmap stage $stages {dict get $stage spice}]]
    list [format %.4f [brdyn::block_path_compare 0.7016 $total]] \
        [catch {brdyn::block_path_compare_stages $stages} message] $message
} -result {0.0412 1 {stage 7 (buffer_ne_kit): ngspice gives 58.4 ps and OpenSTA 29.2 ps, +100.00%, past the 10% limit}}

test block-path-nothing {a delay that is no number cannot be compared} -body {
    brdyn::block_path_compare 0.7016 failed
} -returnCodes error -result {cannot compare delay 'failed' of the path}

# LOADS

test block-path-spef {the SPEF's totals are read in pF through the name map, escapes taken out} -body {
    set caps [brdyn::block_path_spef [case block_path_spef.txt]]
    list [dict size $caps] {*}[lmap net {b_l[7] ne_sel y_domino[5]} {format %.4f [expr {[dict get $caps $net] * 1e3}]}]
} -result {10 1.9136 18.0492 3.5377}

test block-path-loads {wire and pins give OpenSTA's cap on every net, and the load leaves out the next input} -body {
    set path [lindex [report_case block_path_report.txt] 1]
    set nets [brdyn::block_path_pins [brdyn::read_file [case block_path_pins.txt]]]
    set stages [brdyn::block_path_loads [dict get $path stages] $nets \
        [brdyn::block_path_spef [case block_path_spef.txt]] [brdyn::block_path_libraries]]
    lmap stage $stages {format %.2f [expr {[dict get $stage load] * 1e3}]}
} -result {5.65 1.28 4.18 2.38 1.83 4.10 1.26 45.81 3.76 6.01}

test block-path-loads-no-wire {a net whose wire is missing from the loads fails against OpenSTA's cap} -body {
    set path [lindex [report_case block_path_report.txt] 1]
    set nets [brdyn::block_path_pins [brdyn::read_file [case block_path_pins.txt]]]
    brdyn::block_path_loads [dict get $path stages] $nets {} [brdyn::block_path_libraries]
} -returnCodes error -result {net b_l[7]: wire 0.0000 pF and pins 0.0075 pF, but OpenSTA's cap is 0.0094 pF}

test block-path-pins-garbled {a pin list line that cannot be read fails} -body {
    brdyn::block_path_pins "pin {ne_n} buffer_ne_kit/Y sg13g2_inv_1 Y\n"
} -returnCodes error -result {cannot read line 1 of the pin list: 'pin {ne_n} buffer_ne_kit/Y sg13g2_inv_1 Y'}

# STAGES

test block-path-sides {side inputs are set from the Liberty function so that the path's edge gets through} -body {
    set path [lindex [report_case block_path_report.txt] 1]
    set libraries [brdyn::block_path_libraries]
    lmap index {0 1 2 6 7} {brdyn::block_path_sides $libraries [lindex [dict get $path stages] $index]}
} -result {{A 1} {A 1} {B 0} {} {}}

test block-path-sides-swapped {a stage whose edges its function cannot give fails} -body {
    set stage [lindex [dict get [lindex [report_case block_path_report.txt] 1] stages] 6]
    brdyn::block_path_sides [brdyn::block_path_libraries] [dict replace $stage output_edge ^]
} -returnCodes error -result {no side inputs of sg13g2_inv_1 let A through to Y as OpenSTA names its edges}

test block-path-clock-late {a later domino stage whose CLK rises after its data fails} -body {
    set paths [report_case block_path_report.txt]
    set latencies [brdyn::block_path_latencies $paths]
    dict set latencies above7 0.5925
    dict set latencies differ7 0.5925
    dict set latencies differ_pair3 0.7900
    brdyn::block_path_clock_first [lindex $paths 1] $latencies
} -returnCodes error -result {differ_pair3/CLK rises 11.2 ps after its data input B}

test block-path-select-buffer {a longest path that misses the select buffer fails} -body {
    set path [lindex [report_case block_path_report.txt] 1]
    dict set path stages [lrange [dict get $path stages] 0 5]
    brdyn::block_path_select_buffer $path
} -returnCodes error -result {the longest path (br_dbuf_f1 br_dand2_f1 br_dor2_f1 br_dor2_f1 br_dor2_f1 br_dor2_f1) does not run through the select buffer}

cleanupTests
