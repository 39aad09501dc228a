source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $repository tcl liberty.tcl]
source [file join $repository tcl verilog.tcl]

set cases [file join $repository tests cases]
set sample [brdyn::read_file [file join $cases lib_sample.lib]]
set committed_verilog [file join $repository verilog brdyn.v]
set committed_liberty [file join $repository lib brdyn_tt_1p20V_25C.lib]

proc kit_liberty {corner} {
    return [brdyn::read_file [brdyn::pdk_file \
        "\$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_$corner.lib"]]
}

proc sample_case {name} {
    global cases
    return [brdyn::read_file [file join $cases $name]]
}

# OWN FORMAT

test liberty-sample-table {indexes and rows of a table, entry (2,1) apart from its mirror (1,2)} -body {
    set table [brdyn::liberty_table $sample br_hsinv_1 Y A combinational cell_rise]
    set values [dict get $table values]
    list [dict get $table index_1] [dict get $table index_2] [llength $values] \
        [lindex $values 2 1] [lindex $values 1 2]
} -result {{0.0186 0.0635 0.2166 0.739 2.5074} {0.001 0.00416 0.0173 0.072 0.3} 5 0.10301 0.16726}

test liberty-sample-no-type {an empty timing_type finds the combinational group} -body {
    set table [brdyn::liberty_table $sample br_hsinv_1 Y A "" cell_fall]
    lindex [dict get $table values] 2 1
} -result 0.09014

test liberty-sample-exponent {numbers written with an exponent read as numbers} -body {
    set row [lindex [dict get [brdyn::liberty_table $sample br_hsinv_1 Y A "" rise_transition] values] 0]
    list [expr {[lindex $row 0] == 0.01542}] [expr {[lindex $row 1] == 0.07924}]
} -result {1 1}

test liberty-sample-clock-arcs {evaluate and precharge come from their own timing_type} -body {
    set evaluate [brdyn::liberty_table $sample br_dand2_f1 Y CLK rising_edge cell_rise]
    set precharge [brdyn::liberty_table $sample br_dand2_f1 Y CLK falling_edge cell_fall]
    list [lindex [dict get $evaluate values] 2 1] [lindex [dict get $precharge values] 2 1]
} -result {0.14289 0.08875}

test liberty-sample-values {simple attributes of pins and of the cell} -body {
    list [brdyn::liberty_value $sample br_hsinv_1 A capacitance] \
        [brdyn::liberty_value $sample br_hsinv_1 A fall_capacitance] \
        [brdyn::liberty_value $sample br_dand2_f1 CLK clock] \
        [brdyn::liberty_value $sample br_dand2_f1 Y function] \
        [brdyn::liberty_value $sample br_dand2_f1 "" area]
} -result {0.0021 2.03e-03 true CLK&A&B 21.7728}

test liberty-sample-arcs {delay arcs are listed and the setup constraint is not} -body {
    lmap arc [brdyn::liberty_arcs $sample br_dand2_f1] {
        list [dict get $arc related] [dict get $arc timing_type] [dict get $arc tables]
    }
} -result {{CLK rising_edge cell_rise} {CLK falling_edge cell_fall} {A combinational cell_rise} {B combinational cell_rise}}

test liberty-sample-cells {cells of a library in file order} -body {
    brdyn::liberty_cells $sample
} -result {br_hsinv_1 br_dand2_f1}

# KIT FILES

test liberty-kit-typ {the kit's and2_1 A to X cell_rise at tt} -body {
    set table [brdyn::liberty_table [kit_liberty typ_1p20V_25C] sg13g2_and2_1 X A combinational cell_rise]
    set slews [dict get $table index_1]
    set loads [dict get $table index_2]
    set values [dict get $table values]
    list [lindex $slews 0] [lindex $slews end] [lindex $loads 0] [lindex $loads end] \
        [llength $values] [llength [lindex $values end]] [lindex $values 0 0] [lindex $values 6 0]
} -result {0.0186 2.5074 0.001 0.3 7 7 0.0662975 0.314294}

test liberty-kit-slow {the kit's and2_1 at ss, with its quoted direction and a pin capacitance} -body {
    set kit [kit_liberty slow_1p08V_125C]
    set table [brdyn::liberty_table $kit sg13g2_and2_1 X A "" cell_rise]
    list [lindex [dict get $table values] 0 0] [lindex [dict get $table index_1] end] \
        [brdyn::liberty_value $kit sg13g2_and2_1 X direction] \
        [brdyn::liberty_value $kit sg13g2_and2_1 A capacitance]
} -result {0.102764 2.5074 output 0.00238471}

test liberty-kit-flop-arcs {a kit flip-flop lists its clock, clear and preset arcs} -body {
    lmap arc [brdyn::liberty_arcs [kit_liberty typ_1p20V_25C] sg13g2_dfrbp_1] {
        list [dict get $arc pin] [dict get $arc related] [dict get $arc timing_type]
    }
} -result {{Q CLK rising_edge} {Q RESET_B clear} {Q_N CLK rising_edge} {Q_N RESET_B preset}}

# READER FAILURES

test liberty-missing-cell {a cell the Liberty does not hold is named} -body {
    brdyn::liberty_table $sample br_dand3_f1 Y CLK rising_edge cell_rise
} -returnCodes error -result {Liberty has no cell br_dand3_f1}

test liberty-missing-kit-cell {a near name of a kit cell is not taken for it} -body {
    brdyn::liberty_cell [kit_liberty typ_1p20V_25C] sg13g2_and2
} -returnCodes error -result {Liberty has no cell sg13g2_and2}

test liberty-missing-pin {a pin the cell does not have is named} -body {
    brdyn::liberty_table $sample br_hsinv_1 Z A "" cell_rise
} -returnCodes error -result {Liberty cell br_hsinv_1 has no pin Z}

test liberty-missing-arc {an arc with no timing group is named with its timing_type} -body {
    brdyn::liberty_table $sample br_dand2_f1 Y B falling_edge cell_fall
} -returnCodes error -result {Liberty has no arc br_dand2_f1 B->Y falling_edge}

test liberty-missing-table {a table the timing group lacks is named} -body {
    brdyn::liberty_table $sample br_dand2_f1 Y CLK rising_edge cell_fall
} -returnCodes error -result {Liberty has no br_dand2_f1 CLK->Y rising_edge cell_fall}

test liberty-missing-attribute {an attribute the pin lacks is named} -body {
    brdyn::liberty_value $sample br_hsinv_1 A max_transition
} -returnCodes error -result {Liberty cell br_hsinv_1 pin A has no max_transition}

test liberty-garbled-number {a letter in a number fails the table} -body {
    brdyn::liberty_table [sample_case lib_garbled_number.lib] br_hsinv_1 Y A "" cell_fall
} -returnCodes error \
    -result {Liberty br_hsinv_1 A->Y combinational cell_fall values holds '0.09O14', which is not a number}

test liberty-short-row {a row shorter than index_2 fails the table} -body {
    brdyn::liberty_table [sample_case lib_short_row.lib] br_hsinv_1 Y A "" cell_fall
} -returnCodes error \
    -result {Liberty br_hsinv_1 A->Y combinational cell_fall row 2 holds 4 values for 5 index_2 points}

# SPECIFY READ-BACK

proc read_back {verilog} {
    global cases
    brdyn::check_specify [file join $cases $verilog] [file join $cases lib_sample.lib]
}

# A copy of the good sample models with one line changed, or removed where to is empty, or with a line
# added after it where after is set; a line that is not there exactly once is an error.
proc planted {name from to {after 0}} {
    global cases repository
    set lines [split [brdyn::read_file [file join $cases lib_specify_good.v]] \n]
    set found [lsearch -all -exact $lines $from]
    if {[llength $found] != 1} {
        error "lib_specify_good.v holds '$from' [llength $found] times"
    }
    if {$after} {
        set lines [linsert $lines [expr {$found + 1}] $to]
    } else {
        set lines [lreplace $lines $found $found {*}[expr {$to eq "" ? {} : [list $to]}]]
    }
    set file [file join $repository build test planted $name.v]
    brdyn::write_file $file [join $lines \n]
    return $file
}

proc read_planted {args} {
    global cases
    brdyn::check_specify [planted {*}$args] [file join $cases lib_sample.lib]
}

test specify-good {the sample models agree with the sample Liberty} -body {
    read_back lib_specify_good.v
} -result {}

test specify-assembled {models assembled from the sample Liberty read back, with the stated point} -body {
    set verilog [file join $repository build test liberty_assembled brdyn.v]
    file delete $verilog
    brdyn::assemble_verilog {br_hsinv_1 br_dand2_f1} [file join $cases lib_sample.lib] $verilog
    brdyn::check_specify $verilog [file join $cases lib_sample.lib]
    set lines [split [brdyn::read_file $verilog] \n]
    list [lindex $lines 0] [llength [lsearch -all -exact $lines \
        "  // Delays at input slew 0.2166 ns and load 0.00416 pF"]]
} -result {{// Generated by tclsh brdyn.tcl char from lib_sample.lib.} 2}

test specify-rise-for-fall {a fall delay taken from cell_rise fails} -body {
    read_planted rise_for_fall "    (A => Y)                     = (0.10301, 0.09014);" \
        "    (A => Y)                     = (0.10301, 0.10301);"
} -returnCodes error -match glob \
    -result {*br_hsinv_1 path (A => Y) gives 0.10301 for cell_fall, which is 0.09014 *(the value is cell_rise at slew index 2, load index 1)}

test specify-slew-off {an evaluate delay one slew index off fails} -body {
    read_planted slew_off "    (posedge CLK => (Y : CLK))   = 0.14289;" "    (posedge CLK => (Y : CLK))   = 0.16422;"
} -returnCodes error -match glob \
    -result {*br_dand2_f1 path (posedge CLK => (Y : CLK)) gives 0.16422 for cell_rise, which is 0.14289 *(the value is cell_rise at slew index 3, load index 1)}

test specify-missing {a Liberty arc without a specify path fails} -body {
    read_planted missing "    (negedge CLK => (Y : CLK))   = 0.08875;" ""
} -returnCodes error -match glob \
    -result {*br_dand2_f1 has no specify path for Liberty arc br_dand2_f1 CLK->Y falling_edge cell_fall}

test specify-extra {a specify path without a Liberty arc fails} -body {
    read_planted extra "    (posedge B => (Y : B))       = 0.17203;" "    (negedge A => (Y : A))       = 0.16405;" 1
} -returnCodes error -match glob -result {*br_dand2_f1 path (negedge A => (Y : A)) matches no Liberty arc}

test specify-no-verilog {a missing Verilog file fails} -body {
    read_back lib_specify_absent.v
} -returnCodes error -match glob -result {no file *lib_specify_absent.v}

test assemble-garbled {assembling from a garbled table fails, naming the number} -body {
    brdyn::assemble_verilog br_hsinv_1 [file join $cases lib_garbled_number.lib] \
        [file join $repository build test liberty_garbled brdyn.v]
} -returnCodes error -match glob -result {*cell_fall values holds '0.09O14', which is not a number}

test assemble-unlisted {a cell without specify paths in the table fails} -body {
    brdyn::assemble_verilog nokit_inv_1 [file join $cases lib_sample.lib] \
        [file join $repository build test liberty_unlisted brdyn.v]
} -returnCodes error -result {no specify paths are listed for nokit_inv_1}

# COMMITTED MODELS

test specify-committed {the committed models agree with the committed tt Liberty} -body {
    brdyn::check_specify $committed_verilog $committed_liberty
} -result {}

# INTERPOLATION

test interpolate-grid-point {on an index point the table's own entry is returned} -body {
    set table [brdyn::liberty_table [kit_liberty typ_1p20V_25C] sg13g2_and2_1 X A "" cell_rise]
    brdyn::liberty_interpolate $table 0.174 0.0234 here
} -result {0.190195}

test interpolate-middle {midway in slew and load gives the mean of the four corners, 0.20109 by hand} -body {
    set table [brdyn::liberty_table [kit_liberty typ_1p20V_25C] sg13g2_and2_1 X A "" cell_rise]
    format %.5f [brdyn::liberty_interpolate $table 0.1353 0.0312 here]
} -result {0.20109}

test interpolate-slew-weight {a quarter of the way in slew weighs the lower row three to one} -body {
    set table [dict create index_1 {1.0 2.0} index_2 {1.0 2.0} values {{10.0 10.0} {30.0 30.0}}]
    list [brdyn::liberty_interpolate $table 1.25 1.5 here] [brdyn::liberty_interpolate $table 1.75 1.5 here]
} -result {15.0 25.0}

test interpolate-load-weight {a quarter of the way in load weighs the lower column three to one} -body {
    set table [dict create index_1 {1.0 2.0} index_2 {1.0 2.0} values {{10.0 30.0} {10.0 30.0}}]
    list [brdyn::liberty_interpolate $table 1.5 1.25 here] [brdyn::liberty_interpolate $table 1.5 1.75 here]
} -result {15.0 25.0}

test interpolate-past-slew {a slew just past the last index is refused} -body {
    set table [dict create index_1 {1.0 2.0} index_2 {1.0 2.0} values {{10.0 30.0} {10.0 30.0}}]
    brdyn::liberty_interpolate $table 2.001 1.5 here
} -returnCodes error -result {here slew 2.001 lies outside 1.0 to 2.0}

test interpolate-under-load {a load just under the first index is refused} -body {
    set table [dict create index_1 {1.0 2.0} index_2 {1.0 2.0} values {{10.0 30.0} {10.0 30.0}}]
    brdyn::liberty_interpolate $table 1.5 0.999 here
} -returnCodes error -result {here load 0.999 lies outside 1.0 to 2.0}

# PLANTED FAULT
# The patch is placed by its line number and context, which the CLK falling arcs of every domino cell
# share, so a Liberty that grows can move it onto another cell.

test fault-precharge-lands {precharge_arc_rise relabels br_dand2_f1's CLK falling arc and nothing else} -setup {
    set copy [file join $repository build test fault_precharge]
    file delete -force $copy
    file mkdir $copy
    file copy [file join $repository lib] $copy
    plant $copy precharge_arc_rise.patch
} -body {
    set before [brdyn::read_file $committed_liberty]
    set after [brdyn::read_file [file join $copy lib brdyn_tt_1p20V_25C.lib]]
    set changed {}
    foreach cell [brdyn::library_cells] {
        if {[brdyn::liberty_cell $before $cell] ne [brdyn::liberty_cell $after $cell]} {
            lappend changed $cell
        }
    }
    catch {brdyn::liberty_table $after br_dand2_f1 Y CLK rising_edge cell_fall} message
    list $changed $message
} -result {br_dand2_f1 {Liberty holds arc br_dand2_f1 CLK->Y rising_edge 2 times}}

cleanupTests
