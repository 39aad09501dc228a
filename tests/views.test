source [file join [file dirname [file normalize [info script]]] common.tcl]

# REFUSALS

test views-unknown-cell {views refuses a cell the library does not list} -body {
    brdyn_in $repository views nokit_inv_1
} -match glob -result {1 {*unknown cell 'nokit_inv_1'*}}

test views-no-cell {views wants exactly one cell} -body {
    brdyn_in $repository views
} -match glob -result {2 {*views takes one cell*}}

test views-missing-mag {views refuses a cell whose layout is missing} -setup {
    set copy [scratch missing_mag]
    file delete [file join $copy cells br_hsinv_1 br_hsinv_1.mag]
} -body {
    brdyn_in $copy views br_hsinv_1
} -match glob -result {1 {*no layout cells/br_hsinv_1/br_hsinv_1.mag*}}

test views-garbled-mag {views refuses a layout Magic cannot parse, though Magic exits 0} -setup {
    set copy [scratch garbled_mag]
    file copy -force [file join $repository tests cases garbled.mag] \
        [file join $copy cells br_hsinv_1 br_hsinv_1.mag]
} -body {
    brdyn_in $copy views br_hsinv_1
} -match glob -result {1 {*Magic: File br_hsinv_1 contained format error*}}

test views-no-magic {views refuses to run without Magic} -setup {
    set copy [scratch no_magic]
    set bin [path_without [file join $copy bin] magic]
    set saved $::env(PATH)
    set ::env(PATH) $bin
} -body {
    brdyn_in $copy views br_hsinv_1
} -cleanup {
    set ::env(PATH) $saved
} -match glob -result {1 {*magic not found on PATH*}}

test views-no-template {views refuses a layout that does not place the template's pSD strips} -setup {
    set copy [scratch no_template]
    plant $copy no_template.patch
} -body {
    brdyn_in $copy views br_hsinv_1
} -match glob -result {1 {*lacks the template's pSD strips*}}

test views-device-short {views refuses a GDS with one device fewer than the schematic} -setup {
    set copy [scratch device_short]
    file copy -force [file join $repository tests cases extra_device.spice] \
        [file join $copy cells br_hsinv_1 br_hsinv_1.spice]
} -body {
    brdyn_in $copy views br_hsinv_1
} -match glob -result {1 {*holds 2 devices, the schematic 3*}}

test views-extract-mismatch {views fails when signoff extract finds the layout unlike the schematic} -setup {
    set copy [scratch extract_mismatch]
    file copy -force [file join $repository tests cases wide_nmos.spice] \
        [file join $copy cells br_hsinv_1 br_hsinv_1.spice]
} -body {
    brdyn_in $copy views br_hsinv_1
} -match glob -result {1 {*signoff exited with status 1 (log build/run/views/br_hsinv_1/extract.log)*}}

# GOOD CELL

test views-good-cell {views of br_hsinv_1 writes GDS, LEF and netlist, with the schematic's devices} -setup {
    set copy [scratch good_cell]
} -body {
    lassign [brdyn_in $copy views br_hsinv_1] status output
    set log [brdyn::read_file [file join $copy build run views br_hsinv_1 report.log]]
    regexp -line {^devices = (\d+)$} $log -> devices
    list $status $devices [brdyn::schematic_devices br_hsinv_1] \
        [file exists [file join $copy build lef br_hsinv_1.lef]] \
        [file exists [file join $copy build extracted br_hsinv_1.spice]]
} -result {0 2 2 1 1}

# SCHEMATIC COUNT

test schematic-fingers {fingers and multiples count as devices} -setup {
    set copy [scratch fingers]
    file copy -force [file join $repository tests cases fingers.spice] \
        [file join $copy cells br_hsinv_1 br_hsinv_1.spice]
    set saved $brdyn::root
    set brdyn::root $copy
} -body {
    brdyn::schematic_devices br_hsinv_1
} -cleanup {
    set brdyn::root $saved
} -result 7

test schematic-empty {a schematic with no kit device is refused} -setup {
    set copy [scratch empty_schematic]
    brdyn::write_file [file join $copy cells br_hsinv_1 br_hsinv_1.spice] \
        ".subckt br_hsinv_1 A Y VDD VSS\nR1 A Y 1k\n.ends\n"
    set saved $brdyn::root
    set brdyn::root $copy
} -body {
    brdyn::schematic_devices br_hsinv_1
} -cleanup {
    set brdyn::root $saved
} -returnCodes error -match glob -result {*has no sg13_lv device*}

# INNER LABELS

test inner-nets {the inner nets are the schematic's device nets that are not ports} -body {
    list [brdyn::inner_nets br_dand2_f1] [brdyn::inner_nets br_hsinv_1]
} -result {{N1 N2 X} {}}

test labels-all-there {a cell whose inner nets are all labelled passes} -body {
    brdyn::check_labels br_dand2_f1 {labels {A B CLK N1 N2 VDD VSS X Y}}
} -result {}

test labels-one-missing {a cell without a label on N2 is refused} -body {
    brdyn::check_labels br_dand2_f1 {labels {A B CLK N1 VDD VSS X Y}}
} -returnCodes error -result {build/gds/br_dand2_f1.gds has no Metal1 label on N2}

test labels-none {a report with no label at all names every inner net} -body {
    brdyn::check_labels br_dand2_f1 {labels none}
} -returnCodes error -result {build/gds/br_dand2_f1.gds has no Metal1 label on N1, N2, X}

test views-missing-label {views refuses br_dand2_f1 without its N2 label} -setup {
    set copy [scratch missing_label]
    edit_layout $copy "rlabel metal1 621 258 621 258 0 N2" "" br_dand2_f1
} -body {
    brdyn_in $copy views br_dand2_f1
} -match glob -result {1 {*br_dand2_f1.gds has no Metal1 label on N2*}}

test views-good-domino {views of br_dand2_f1 gives the schematic's 14 gates and its inner labels} -setup {
    set copy [scratch good_domino]
} -body {
    lassign [brdyn_in $copy views br_dand2_f1] status output
    set log [brdyn::read_file [file join $copy build run views br_dand2_f1 report.log]]
    regexp -line {^devices = (\d+)$} $log -> devices
    regexp -line {^labels = (.*)$} $log -> labels
    list $status $devices $labels
} -result {0 14 {A B CLK N1 N2 VDD VSS X Y}}

test views-good-dbuf {views of br_dbuf_f1 gives the schematic's gates and labels X and N1} -setup {
    set copy [scratch good_dbuf]
} -body {
    lassign [brdyn_in $copy views br_dbuf_f1] status output
    set log [brdyn::read_file [file join $copy build run views br_dbuf_f1 report.log]]
    regexp -line {^devices = (\d+)$} $log -> devices
    regexp -line {^labels = (.*)$} $log -> labels
    list $status [expr {$devices == [brdyn::schematic_devices br_dbuf_f1]}] $labels
} -result {0 1 {A CLK N1 VDD VSS X Y}}

test views-good-dor2 {views of br_dor2_f1 gives the schematic's gates and labels X and N1} -setup {
    set copy [scratch good_dor2]
} -body {
    lassign [brdyn_in $copy views br_dor2_f1] status output
    set log [brdyn::read_file [file join $copy build run views br_dor2_f1 report.log]]
    regexp -line {^devices = (\d+)$} $log -> devices
    regexp -line {^labels = (.*)$} $log -> labels
    list $status [expr {$devices == [brdyn::schematic_devices br_dor2_f1]}] $labels
} -result {0 1 {A B CLK N1 VDD VSS X Y}}

# DRAWING SCRIPTS

# The first line that differs, or "same".
proc first_difference {written committed} {
    set written [split [brdyn::read_file $written] \n]
    set committed [split [brdyn::read_file $committed] \n]
    set count [expr {max([llength $written], [llength $committed])}]
    for {set line 0} {$line < $count} {incr line} {
        if {[lindex $written $line] ne [lindex $committed $line]} {
            return "line [expr {$line + 1}] differs"
        }
    }
    return same
}

test draw-reproduces {each cell's draw.tcl writes its committed .mag again, line for line} -setup {
    set copy [scratch draw]
    set saved $brdyn::root
    set brdyn::root $copy
    brdyn::template
    set brdyn::root $saved
    set folder [file join $copy build draw]
    file mkdir $folder
} -body {
    set found {}
    foreach script [lsort [glob [file join $copy cells * draw.tcl]]] {
        set cell [file tail [file dirname $script]]
        set written [file join $copy cells $cell $cell.mag]
        file delete $written
        brdyn::with_folder $folder {
            brdyn::run [file join $folder $cell.log] [brdyn::tool magic] -dnull -noconsole \
                -rcfile [brdyn::pdk_file $brdyn::magicrc] $script
        }
        if {![file exists $written]} {
            lappend found $cell "no .mag (log build/test/draw/build/draw/$cell.log)"
            continue
        }
        lappend found $cell [first_difference $written [file join $repository cells $cell $cell.mag]]
    }
    set found
} -result {br_dand2_f1 same br_dbuf_f1 same br_dor2_f1 same}

cleanupTests
