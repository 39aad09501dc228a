source [file join [file dirname [file normalize [info script]]] common.tcl]

set kit_gds [string map [list {$PDK_ROOT} $::env(PDK_ROOT)] $brdyn::kit_gds]
file mkdir [file join $repository build test logs]
proc log_file {name} {
    global repository
    return [file join $repository build test logs $name.log]
}

# KIT NUMBERS

test template-kit-inverter {sg13g2_inv_1 gives the plan's template numbers} -body {
    set numbers [brdyn::cell_report $kit_gds sg13g2_inv_1 [log_file kit_inv_1]]
    dict remove $numbers metal1_right activ_right psd_right nwell_right
} -result [dict create devices 2 template none labels {A VDD VSS Y} width 1.440 height 3.780 outside none \
    metal1_left {-0.220:0.220 3.560:4.000} activ_left {-0.150:0.150 3.630:3.930} \
    psd_left {-0.180:0.180 1.760:3.600} psd_overhang {0.070 0.070} \
    nwell_left 1.750:4.170 nwell_overhang {0.240 0.240}]

test template-missing-cell {a cell that is not in the GDS is an error} -body {
    brdyn::cell_report $kit_gds nokit_inv_1 [log_file missing_cell]
} -returnCodes error -match glob -result {*klayout exited with status 1*}

test template-garbled-gds {a file that is no GDS is an error} -body {
    brdyn::cell_report [file join $repository tests cases not_a_stream.txt] br_hsinv_1 [log_file garbled]
} -returnCodes error -match glob -result {*klayout exited with status 1*}

# A stand-in for KLayout that prints the given text and exits 0.
proc klayout_printing {name text} {
    global repository
    set bin [file join $repository build test stub_$name]
    file delete -force $bin
    file mkdir $bin
    set stub [file join $bin klayout]
    brdyn::write_file $stub "#!/bin/sh\ncat <<'END'\n$text\nEND\n"
    file attributes $stub -permissions 0755
    # auto_execok remembers where it found each tool
    array unset ::auto_execs
    return $bin
}

test cell-report-unparsed {a report line that is not "name = value" is an error} -setup {
    set saved $::env(PATH)
    set ::env(PATH) [klayout_printing unparsed "devices 2"]:$saved
} -body {
    brdyn::cell_report $kit_gds sg13g2_inv_1 [log_file unparsed]
} -cleanup {
    set ::env(PATH) $saved
    array unset ::auto_execs
} -returnCodes error -match glob -result {*unreadable line 'devices 2'*}

test cell-report-short {a report without the template line is an error} -setup {
    set saved $::env(PATH)
    set ::env(PATH) [klayout_printing short "devices = 2\nwidth = 1.440"]:$saved
} -body {
    brdyn::cell_report $kit_gds sg13g2_inv_1 [log_file short]
} -cleanup {
    set ::env(PATH) $saved
    array unset ::auto_execs
} -returnCodes error -match glob -result {*no template for sg13g2_inv_1*}

# COMPARISON

test template-differences-both-orders {a difference is found whichever side holds the odd value} -body {
    set kit [dict create width 1.44 height 3.78 nwell_overhang {0.240 0.240}]
    set ours [dict create width 2.40 height 3.78 nwell_overhang {0.240 0.235}]
    list [brdyn::template_differences $kit $ours] [brdyn::template_differences $ours $kit]
} -result {nwell_overhang nwell_overhang}

test template-differences-missing-key {a number on one side only is a difference} -body {
    set kit [dict create width 1.44 height 3.78 psd_left {-0.180:0.180}]
    set ours [dict create width 1.44 height 3.78]
    list [brdyn::template_differences $kit $ours] [brdyn::template_differences $ours $kit]
} -result {psd_left psd_left}

test template-width-ignored {width, devices, template and labels may differ from the inverter's} -body {
    brdyn::template_differences [dict create width 1.44 devices 2 template none labels {A Y} outside none height 3.78] \
        [dict create width 4.80 devices 9 template {brdyn_tpl_10 2} labels {A B X} outside 8/0 height 3.78]
} -result {}

# LAYOUTS JUST PAST THE TEMPLATE

test template-short-nwell {views refuses NWell 5 nm short of the template on one side} -setup {
    set copy [scratch short_nwell]
    edit_layout $copy "rect -48 350 336 834" "rect -48 350 335 834"
} -body {
    brdyn_in $copy views br_hsinv_1
} -match glob -result {1 {*differs from the template at nwell_overhang*}}

test template-pin-outside {views refuses a Metal1 shape wholly left of the boundary} -setup {
    set copy [scratch pin_outside]
    edit_layout $copy "rect 0 -44 288 -16" "rect 0 -44 288 -16\nrect -100 300 -60 400"
} -body {
    brdyn_in $copy views br_hsinv_1
} -match glob -result {1 {*br_hsinv_1 has shapes past its boundary on 8/0*}}

test template-odd-width {views refuses a boundary 5 nm off the site grid} -setup {
    set copy [scratch odd_width]
    edit_layout $copy "string FIXED_BBOX 0 0 288 756" "string FIXED_BBOX 0 0 289 756"
} -body {
    brdyn_in $copy views br_hsinv_1
} -match glob -result {1 {*is 1.445 um wide, not a whole number of 0.48 um sites*}}

# FRESHNESS

test template-stale-report {the template is made again when the cell report script is newer than it} -setup {
    set copy [scratch template_stale]
    foreach name {brdyn_template.gds brdyn_tpl_32.mag kit_report.log} {
        brdyn::write_file [file join $copy build template $name] ""
        file mtime [file join $copy build template $name] 1000000000
    }
    set saved $brdyn::root
    set brdyn::root $copy
} -body {
    file mtime [file join $copy klayout template.py] 1000000000
    set before [brdyn::template_current]
    file mtime [file join $copy klayout cell_report.py] 1000000000
    list $before [brdyn::template_current]
} -cleanup {
    set brdyn::root $saved
} -result {0 1}

cleanupTests
