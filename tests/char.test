source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $repository tcl ngspice.tcl]
source [file join $repository tcl char.tcl]
source [file join $repository tcl liberty.tcl]

# A scratch copy whose extracted netlist of a cell is the given file.
proc char_copy {name cell netlist} {
    set copy [scratch $name]
    file mkdir [file join $copy build extracted] [file join $copy build lef]
    file copy $netlist [file join $copy build extracted $cell.spice]
    file copy [file join $copy lef $cell.lef] [file join $copy build lef $cell.lef]
    return $copy
}

# REFUSALS

test char-unknown-cell {char refuses a cell the library does not list} -body {
    brdyn_in $repository char nokit_inv_1 -corners tt
} -match glob -result {1 {*unknown cell 'nokit_inv_1'*}}

test char-unknown-corner {char refuses a corner the limits do not give} -body {
    brdyn_in $repository char br_hsinv_1 -corners tt,ff
} -match glob -result {1 {*unknown corner 'ff'*}}

test char-empty-corner {an empty name in the corner list is refused} -body {
    brdyn_in $repository char br_hsinv_1 -corners tt,
} -match glob -result {1 {*bad corner list 'tt,'*}}

test char-unknown-option {char refuses an option it does not know} -body {
    brdyn_in $repository char br_hsinv_1 -corner tt
} -match glob -result {1 {*unknown option '-corner'*}}

test char-bad-assemble {-assemble takes a boolean} -body {
    brdyn_in $repository char br_hsinv_1 -corners tt -assemble maybe
} -match glob -result {1 {*-assemble takes 1 or 0, not 'maybe'*}}

test char-no-netlist {char refuses a cell with no extracted netlist} -setup {
    set copy [scratch char_no_netlist]
} -body {
    brdyn_in $copy char br_hsinv_1 -corners tt
} -match glob -result {1 {*no extracted netlist build/extracted/br_hsinv_1.spice*}}

test char-no-ngspice {char refuses to run without ngspice} -setup {
    set copy [char_copy char_no_ngspice br_hsinv_1 [file join $repository cells br_hsinv_1 br_hsinv_1.spice]]
    set saved $::env(PATH)
    set ::env(PATH) [path_without [file join $copy bin] {}]
} -body {
    brdyn_in $copy char br_hsinv_1 -corners tt
} -cleanup {
    set ::env(PATH) $saved
} -match glob -result {1 {*ngspice not found on PATH*}}

test char-failed-measure {a measure that ngspice reports as failed stops char and is named} -setup {
    set copy [char_copy char_dead br_hsinv_1 [file join $repository tests cases char_dead_hsinv.spice]]
} -body {
    brdyn_in $copy char br_hsinv_1 -corners tt
} -match glob -result {1 {*measure settle_rise of point probe failed in build/char/br_hsinv_1/tt/probe.log*}}

# MEASURES

test figure-garbled {a measure that is not a number is refused} -body {
    brdyn::figure [brdyn::measure_blocks "== point p\nd_rise = 1.2e-1x0\n"] p d_rise here
} -returnCodes error -result {unreadable measurement d_rise = 1.2e-1x0 in here}

test figure-missing-point {a point with no block in the log is refused} -body {
    brdyn::figure [brdyn::measure_blocks "== point p\nd_rise = 1e-10\n"] q d_rise here
} -returnCodes error -result {no result for point q in here}

test figure-missing {a measure missing from its block is refused} -body {
    brdyn::figure [brdyn::measure_blocks "== point p\nd_rise = 1e-10\n"] p s_rise here
} -returnCodes error -result {no measurement s_rise in here}

# Blocks with a point whose Y ends at the given levels, at 1.2 V.
proc settled {rise fall} {
    set blocks [brdyn::measure_blocks "== point p\ny_rise = $rise\ny_fall = $fall\n"]
    brdyn::check_settled $blocks {name p} 1.2 here
}

test settled-inside {Y just inside 5% of each rail passes} -body {
    settled 1.1401 0.0599
} -result {}

test settled-short-rise {Y just short of 95% of VDD at the end of a rise window fails} -body {
    settled 1.1399 0.0
} -returnCodes error -match glob -result {Y ends at 1.1399 V, not within 5% of VDD, in the rise window of point p*}

test settled-short-fall {Y just above 5% of VDD at the end of a fall window fails} -body {
    settled 1.2 0.0601
} -returnCodes error -match glob -result {Y ends at 0.0601 V, not within 5% of VSS, in the fall window of point p*}

# GRID AND STEPS

test corner-tags {library names carry the corner's voltage and temperature} -body {
    list [brdyn::corner_tag tt] [brdyn::corner_tag ss]
} -result {tt_1p20V_25C ss_1p08V_125C}

test kit-index {the kit's and2_1 index at tt spans 18.6 ps to 2.5 ns and 1 fF to 0.3 pF} -body {
    lassign [brdyn::kit_index tt sg13g2_and2_1] slews loads
    list [lindex $slews 0] [lindex $slews end] [llength $slews] [lindex $loads 0] [lindex $loads end]
} -result {0.0186 2.5074 7 0.001 0.3}

test kit-index-unknown {a cell the kit's Liberty lacks is refused} -body {
    brdyn::kit_index tt nokit_and2_1
} -returnCodes error -match glob -result {*nokit_and2_1*}

test grid-spread {five points from the least to the greatest value, evenly in log} -body {
    brdyn::spread 0.001 0.1 5
} -result {0.001 0.003162 0.01 0.03162 0.1}

test grid-corner {the tt grid spans the kit's range in five points} -body {
    lassign [brdyn::char_grid tt] slews loads
    list [llength $slews] [lindex $slews 0] [lindex $slews end] [llength $loads] [lindex $loads 0] [lindex $loads end]
} -result {5 0.0186 2.507 5 0.001 0.3}

test step-fastest-either-order {the largest step follows the faster of two output edges, in either order} -body {
    list [format %.4g [brdyn::largest_step 100e-15 300e-15 {1e-9 3e-9}]] \
        [format %.4g [brdyn::largest_step 100e-15 300e-15 {3e-9 1e-9}]]
} -result {1.333e-11 1.333e-11}

test step-least {an edge scaled just over 10 ps sets the step, and one just under is held at 10 ps} -body {
    list [format %.4g [brdyn::largest_step 1e-15 300e-15 {7.575e-9}]] \
        [format %.4g [brdyn::largest_step 1e-15 300e-15 {7.425e-9}]]
} -result {1.01e-12 1e-12}

test step-most {an edge just over 200 ps is held at the largest step, and one just under steps by a tenth} -body {
    list [format %.4g [brdyn::largest_step 300e-15 300e-15 {502.5e-12}]] \
        [format %.4g [brdyn::largest_step 300e-15 300e-15 {497.5e-12}]]
} -result {2e-11 1.99e-11}

# br_dand2_f1's tt probe settles in 1.213 ns (rise) and 5.615 ns (fall) into 0.3 pF. Its Y rises in
# 50 ps behind the slowest CLK ramp into 1 fF, so that point needs a step near 5 ps or less.
test step-light-load {a point into 1 fF steps by a tenth of 10 ps, whatever its ramp} -body {
    format %.4g [brdyn::largest_step 1e-15 300e-15 {1.213e-9 5.615e-9}]
} -result {1e-12}

test ramp-slew {the ramp's 20-80% time is the slew} -body {
    format %.4g [brdyn::ramp 0.06]
} -result {1e-10}

# STATES

test leakage-states {every input state of br_dand2_f1, data pins before CLK} -body {
    lmap state [brdyn::leakage_states [brdyn::char_cell br_dand2_f1]] {brdyn::state_name $state}
} -result {!A&!B&!CLK !A&!B&CLK !A&B&!CLK !A&B&CLK A&!B&!CLK A&!B&CLK A&B&!CLK A&B&CLK}

# COUNT

# Count files of two cells at tt in a scratch copy, and the summary char_summary writes from them.
proc summary_of {first second} {
    global repository
    set copy [file join $repository build test char_summary]
    file delete -force $copy
    set saved $brdyn::root
    set brdyn::root $copy
    try {
        foreach cell {br_hsinv_1 br_dand2_f1} text [list $first $second] {
            if {$text ne ""} {
                brdyn::write_file [file join [brdyn::char_folder $cell tt] count] $text
            }
        }
        brdyn::char_summary {br_hsinv_1 br_dand2_f1} tt
        return [string trim [brdyn::read_file [file join $copy build char summary]]]
    } finally {
        set brdyn::root $saved
    }
}

test summary-sums {the corner's transients and seconds are summed over the cells} -body {
    summary_of "transients 26 seconds 2.0\n" "transients 76 seconds 21.3\n"
} -result {tt 102 23.3}

test summary-missing {a cell with no count fails the summary} -body {
    summary_of "transients 26 seconds 2.0\n" ""
} -returnCodes error -match glob -result {no count of char br_dand2_f1 tt in *}

test summary-garbled {a count that does not read fails the summary} -body {
    summary_of "transients 26 seconds 2.0\n" "transients many seconds 21.3\n"
} -returnCodes error -match glob -result {no count of char br_dand2_f1 tt in *}

# SLOWEST EVALUATE STATE
# br_dor2_f1's clock arcs are taken with one input high. Each single input is simulated at the report
# point on the extracted netlist, and the one char holds must be the slower, or within 1% of it.

proc single_input_delays {cell corner} {
    set info [brdyn::char_cell $cell]
    set vdd [dict get [brdyn::corner $corner] vdd]
    lassign [brdyn::char_grid $corner] slews loads
    lassign $brdyn::report_point i j
    set load [expr {[lindex $loads $j] * 1e-12}]
    set settle [dict create rise 1e-9 fall 3e-9 cmax $load]
    set lines {}
    foreach pin [dict get $info data] {
        dict set info evaluate [list $pin]
        lappend lines {*}[brdyn::point_control [brdyn::clock_point $info $vdd $pin [lindex $slews $i] $load $settle]]
    }
    set folder [brdyn::fresh_folder test single_input_$corner]
    brdyn::spice_folder $folder $corner
    set netlist [brdyn::path build extracted $cell.spice]
    set blocks [brdyn::run_deck $folder single [concat [brdyn::char_deck $cell $info $netlist $vdd] \
        [brdyn::control $lines]]]
    return [lmap pin [dict get $info data] {list $pin [brdyn::figure $blocks $pin d_rise $folder]}]
}

# The pin of the larger delay, and whether the held one is it or within 1% of it.
proc slowest_held {delays held} {
    set slowest [lindex [lsort -real -decreasing -index 1 $delays] 0]
    set mine [lindex [lsearch -inline -index 0 $delays $held] 1]
    return [list [lindex $slowest 0] [expr {$mine >= 0.99 * [lindex $slowest 1]}]]
}

test slowest-held-first {the held pin is the slower one when it comes first} -body {
    slowest_held {{A 101e-12} {B 100e-12}} A
} -result {A 1}

test slowest-held-last {a held pin more than 1% faster than the other is refused, in either order} -body {
    list [slowest_held {{A 98e-12} {B 100e-12}} A] [slowest_held {{B 100e-12} {A 98e-12}} A]
} -result {{B 0} {B 0}}

test slowest-held-within {a held pin within 1% of the slower one is taken} -body {
    slowest_held {{A 99.5e-12} {B 100e-12}} A
} -result {B 1}

foreach corner {tt ss} {
    test evaluate-state-dor2-$corner "br_dor2_f1's clock arcs hold the slower single input at $corner" -body {
        set held [lindex [dict get [brdyn::char_cell br_dor2_f1] evaluate] 0]
        lindex [slowest_held [single_input_delays br_dor2_f1 $corner] $held] 1
    } -result 1
}

cleanupTests
