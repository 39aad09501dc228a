source [file join [file dirname [file normalize [info script]]] common.tcl]
foreach part {ngspice char liberty sta block_sta block} {
    source [file join $repository tcl $part.tcl]
}

set routed_netlist [brdyn::path build block 6_final.v]
set routed_spef [brdyn::path build block 6_final.spef]
set block_sdc [brdyn::path block eqsel_r1.sdc]

# ROUTED BLOCK
# The output latches set the highest clock, so the search must end where their setup slack at the
# stated clock says: each ns of that slack is two ns of period. Every A and B pin of br_dand2_f1 and
# br_dor2_f1 is driven by a domino stage, through the select buffers or not, and every output latch
# by a domino output, so the race and the latch checks must reach them all.

proc instance_count {netlist cell} {
    return [regexp -all -line "^\\s*$cell \\S+ \\(" [brdyn::read_file $netlist]]
}

foreach corner [dict keys [brdyn::corners]] {
    test block-sta-stated-$corner "the routed block meets every check at its stated clock at $corner" -body {
        set folder [brdyn::path build test block_sta_$corner]
        set start [clock milliseconds]
        set figures [brdyn::block_timing_run $corner $routed_netlist $routed_spef $folder]
        puts "block timing at $corner in [expr {([clock milliseconds] - $start) / 1000.0}] s: $figures"

        set written {}
        foreach line [split [string trim [brdyn::read_file [file join $folder figures]]] \n] {
            lappend written {*}$line
        }
        set results {}
        foreach name {setup_slack_ns hold_slack_ns pulse_width_slack_ns latch_setup_slack_ns race_slack_ns
                latch_hold_slack_ns} {
            lappend results $name [expr {[dict get $figures $name] >= 0 ? "met" : "violated"}]
        }
        set stated [dict get $figures stated_period_ns]
        set limit [expr {$stated - 2 * [dict get $figures latch_setup_slack_ns]}]
        set beyond [expr {[dict get $figures period_ns] - $limit}]
        lassign $brdyn::block_bracket short long
        set step [expr {($long - $short) / 2.0 ** $brdyn::block_steps}]
        lappend results highest [expr {$beyond > -0.002 && $beyond < $step + 0.002 ? "where the output latches run out" : "$beyond ns from where the output latches run out"}]
        lappend results file [expr {$written eq $figures ? "as returned" : "different"}]
    } -result {setup_slack_ns met hold_slack_ns met pulse_width_slack_ns met latch_setup_slack_ns met race_slack_ns met latch_hold_slack_ns met highest {where the output latches run out} file {as returned}}

    test block-sta-coverage-$corner "the race reaches every domino data pin after a domino stage and the latch hold every output latch at $corner" -body {
        set period [dict get $brdyn::block_stated_period $corner]
        set result [brdyn::block_sta_run [brdyn::path build test block_sta_coverage_$corner] $corner $period \
            $routed_netlist $routed_spef [list $block_sdc]]
        set latches [instance_count $routed_netlist sg13g2_dlhq_1]
        list [expr {[dict get $result race_endpoints] - 2 * ([instance_count $routed_netlist br_dand2_f1]
                + [instance_count $routed_netlist br_dor2_f1])}] \
            [expr {[dict get $result latch_hold_endpoints] - $latches}] \
            [expr {[dict get $result latch_setup_endpoints] - $latches}]
    } -result {0 0 0}
}

# PHASES AND BOUNDARY
# A copy of the block SDC with one phase 20 ps wide, below every domino cell's least width, at the
# stated period. Every domino CLK pin must then show that phase violated with brdyn.sdc read.

proc short_phase_sdc {phase corner} {
    global block_sdc
    set period [dict get $brdyn::block_stated_period $corner]
    set waveform [dict get [list high {0 0.02} low [list 0 [expr {$period - 0.02}]]] $phase]
    set text [brdyn::read_file $block_sdc]
    set from {-waveform [list 0 [expr {$::block_period / 2.0}]]}
    if {[string first $from $text] < 0 || [string first $from $text] != [string last $from $text]} {
        error "eqsel_r1.sdc does not set the waveform once as the test expects"
    }
    set file [brdyn::path build test block_sta_short_${phase}_$corner eqsel_r1.sdc]
    brdyn::write_file $file [string map [list $from "-waveform [list $waveform]"] $text]
    return $file
}

foreach corner [dict keys [brdyn::corners]] {
    foreach phase {high low} {
        test block-sta-short-$phase-$corner "a $phase phase too short shows on every domino CLK pin of the routed block at $corner" -body {
            set sdc [short_phase_sdc $phase $corner]
            set result [brdyn::block_sta_run [brdyn::path build test block_sta_short_${phase}_$corner run] $corner \
                [dict get $brdyn::block_stated_period $corner] $routed_netlist $routed_spef [list $sdc]]
            set shown 0
            dict for {key slack} [dict get $result pulse_width_violations] {
                lassign $key pin found
                if {$found eq $phase && [string match */CLK $pin]} {
                    incr shown
                }
            }
            set domino 0
            foreach cell {br_dbuf_f1 br_dand2_f1 br_dor2_f1} {
                incr domino [instance_count $routed_netlist $cell]
            }
            expr {$domino > 0 && $shown == $domino ? "every one" : "$shown of $domino"}
        } -result {every one}
    }

    # The SDC sets the outputs' least delay as their greatest, which asks nothing of their hold.
    test block-sta-late-reader-$corner "y, eq and done hold for a reader at CLK's rise whose clock comes 0.6 ns late at $corner" -body {
        set result [brdyn::block_sta_run [brdyn::path build test block_sta_late_reader_$corner] $corner \
            [dict get $brdyn::block_stated_period $corner] $routed_netlist $routed_spef \
            [list $block_sdc [case block_late_reader.sdc]]]
        expr {[dict get $result hold_slack_ns] >= 0 ? "met" : "violated"}
    } -result met
}

# PLANTED COPIES
# A copy of the routed netlist under build/test with whole lines changed; a line that is not there
# exactly once is an error, so that a rerouted block cannot leave the case testing nothing.
proc planted_netlist {name edits} {
    global routed_netlist
    set lines [split [brdyn::read_file $routed_netlist] \n]
    foreach {from to} $edits {
        set found [lsearch -all -exact $lines $from]
        if {[llength $found] != 1} {
            error "6_final.v holds '$from' [llength $found] times"
        }
        set lines [lreplace $lines $found $found {*}[split $to \n]]
    }
    set file [brdyn::path build test block_sta_$name netlist.v]
    brdyn::write_file $file [join $lines \n]
    return $file
}

# The copy keeps the routed SPEF, which still joins the moved pin to its old net, so OpenSTA warns of
# that pin and the new net has no parasitics. Both are checked exactly.
proc planted_run {name corner netlist sdc_files} {
    global routed_spef
    set period [dict get $brdyn::block_stated_period $corner]
    brdyn::block_sta_run [brdyn::path build test block_sta_${name}_$corner run] $corner $period \
        $netlist $routed_spef $sdc_files
}

proc moved_pin_warnings {result instance net} {
    set net [string map {[ \\[ ] \\]} $net]
    set expected "Warning 1651: * line *, $instance not connected to net $net."
    set complaints [dict get $result complaints]
    set others [lsearch -all -inline -not -glob $complaints $expected]
    list [expr {[llength $complaints] - [llength $others]}] $others
}

set inverter_edits {
    { br_dand2_f1 same_quad0 (.A(eq_pair[0]),} { br_dand2_f1 same_quad0 (.A(planted_n),}
    { wire eq_all;} " wire eq_all;\n wire planted_n;"
    endmodule " sg13g2_inv_1 planted_inverter (.A(eq_pair\[0\]),\n    .Y(planted_n));\nendmodule"
}

set port_edits {
    {module eqsel_r1 (CLK,} "module eqsel_r1 (planted_in,\n    CLK,"
    { input CLK;} " input CLK;\n input planted_in;"
    {    .B(p_h[0]),} {    .B(planted_in),}
}

foreach corner [dict keys [brdyn::corners]] {
    test block-sta-planted-inverter-$corner "one kit inverter between two domino stages of the routed block fails the race at $corner" -body {
        set netlist [planted_netlist inverter $inverter_edits]
        set result [planted_run inverter $corner $netlist [list $block_sdc]]
        list [expr {[dict get $result race_slack_ns] < 0 ? "violated" : "met"}] \
            [dict get $result race_start] [dict get $result race_end] \
            [expr {[dict get $result hold_slack_ns] < 0 ? "violated" : "met"}] \
            [moved_pin_warnings $result same_quad0 {eq_pair[0]}] [dict get $result annotation]
    } -result {violated same_pair0 same_quad0/A violated {2 {}} {unannotated planted_inverter/Y partial same_pair0/Y}}

    test block-sta-planted-port-$corner "a port in brdyn_rise_ports driving a domino data pin of the routed block fails hold at $corner" -body {
        set netlist [planted_netlist port $port_edits]
        set result [planted_run port $corner $netlist [list $block_sdc [case block_rise_port.sdc]]]
        set log [brdyn::read_file [brdyn::path build test block_sta_port_$corner run sta.log]]
        lassign [brdyn::sta_path $log hold] start end slack
        list $start $end [expr {$slack < 0 ? "violated" : "met"}] \
            [moved_pin_warnings $result take_p0 {p_h[0]}] [dict get $result annotation]
    } -result {planted_in take_p0 violated {2 {}} {unannotated planted_in partial {}}}
}

# LOG READING
# tests/cases/block_sta.log is a short log in OpenSTA's form, at a period of 2 ns.

proc case_log {} {
    return [brdyn::read_file [case block_sta_log.txt]]
}

# The case log with the text of one section replaced.
proc with_section {log label text} {
    set start [string first "== $label\n" $log]
    if {$start < 0} {
        error "the case log has no section $label"
    }
    set start [expr {$start + [string length "== $label\n"]}]
    set end [string first "\n== " $log $start]
    return [string replace $log $start $end-1 [string trimright $text \n]]
}

proc read_error {log {period 2.0}} {
    if {![catch {brdyn::read_block_log $log $period} message]} {
        return "read without an error"
    }
    return $message
}

test block-sta-read {the case log gives its figures} -body {
    set result [brdyn::read_block_log [case_log] 2.0]
    lmap name {setup_slack_ns hold_slack_ns pulse_width_slack_ns race_slack_ns race_start race_end
            race_endpoints latch_hold_slack_ns latch_hold_end latch_hold_endpoints latch_setup_slack_ns
            latch_setup_end latch_setup_endpoints} {
        dict get $result $name
    }
} -result {0.000000 0.090429 0.794531 0.090429 rail_p1 take_p1/B 3 0.134925 latch_y2/D 2 0.081698 latch_y5 2}

test block-sta-missing-section {a log without one of its sections fails} -body {
    set log [case_log]
    set start [string first "== latch hold path\n" $log]
    set end [string first "== latch setup\n" $log]
    read_error [string replace $log $start $end-1 ""]
} -result {OpenSTA printed no report latch hold path}

test block-sta-cut {a log that stops before its last section fails} -body {
    set log [case_log]
    read_error [string range $log 0 [string first "== end" $log]-1]
} -result {OpenSTA printed no report end}

test block-sta-garbled-row {a race row that cannot be read fails} -body {
    read_error [string map {{same_all/A (br_dand2_f1)} {same_all/A br_dand2_f1}} [case_log]]
} -result {race: cannot read 'same_all/A br_dand2_f1                1.497597    1.593079    0.095482 (MET)'}

test block-sta-no-race {a race report without a path fails} -body {
    read_error [with_section [case_log] race "No paths found."]
} -result {race: OpenSTA found no path}

test block-sta-checks {a finding of check_setup fails} -body {
    read_error [with_section [case_log] checks "Warning: There are 2 unconstrained endpoints."]
} -result {checks: OpenSTA reports 'Warning: There are 2 unconstrained endpoints.'}

test block-sta-no-borrow {a path to an output latch without its borrow fails} -body {
    set log [case_log]
    set last [string last "actual time borrow" $log]
    read_error [string replace $log $last $last+[string length "actual time borrow"] "actual borrow "]
} -result {latch setup: cannot read the borrow of the path to latch_eq}

test block-sta-no-setup {a setup report without a path fails} -body {
    read_error [with_section [case_log] setup "No paths found."]
} -result {setup: OpenSTA found no path}

test block-sta-empty-pulse {a pulse width table without a row fails} -body {
    set log [case_log]
    set text [brdyn::sta_section $log {pulse width}]
    read_error [with_section $log {pulse width} [join [lrange [split $text \n] 0 2] \n]]
} -result {pulse width: the table has no row}

test block-sta-state {a positive slack reported as violated fails} -body {
    read_error [string map {{0.095482 (MET)} {0.095482 (VIOLATED)}} [case_log]]
} -result {race: slack 0.095482 on same_all/A reported as VIOLATED}

test block-sta-period {a log of another period fails} -body {
    read_error [case_log] 2.5
} -result {OpenSTA timed a clock of period '2.000000', not 2.5 ns}

test block-sta-path-disagrees {a race path that is not the table's least fails} -body {
    read_error [string map {{0.090429 (MET)} {0.100429 (MET)}} [case_log]]
} -result {race: the path ends at take_p1 with slack 0.090429, the table's least is same_all/A at 0.095482}

test block-sta-annotation-count {an annotation report whose count and list disagree fails} -body {
    read_error [with_section [case_log] annotation \
        "Found 2 unannotated drivers.\n planted_inverter/Y\nFound 0 partially unannotated drivers."]
} -result {annotation: 2 unannotated drivers counted, 1 listed}

test block-sta-annotation-garbled {an annotation line that cannot be read fails} -body {
    read_error [with_section [case_log] annotation \
        "Found 0 unannotated drivers.\nsome nets were skipped\nFound 0 partially unannotated drivers."]
} -result {annotation: cannot read 'some nets were skipped'}

# Each clean failure names what it found first.
test block-sta-clean {a warning, an unannotated driver and a partly annotated one each fail a run} -body {
    set log [case_log]
    set found {}
    foreach changed [list \
            "Warning: nokit.lib line 1, library nokit not found.\n$log" \
            [with_section $log annotation "Found 1 unannotated drivers.\n planted_inverter/Y\nFound 0 partially unannotated drivers."] \
            [with_section $log annotation "Found 0 unannotated drivers.\nFound 1 partially unannotated drivers.\n same_pair0/Y\n  planted_inverter/A"]] {
        catch {brdyn::block_clean [brdyn::read_block_log $changed 2.0] sta.log} message
        lappend found $message
    }
    set found
} -result {{OpenSTA complained: Warning: nokit.lib line 1, library nokit not found. (log sta.log)} {the SPEF leaves 1 unannotated drivers, first planted_inverter/Y (log sta.log)} {the SPEF leaves 1 partial drivers, first same_pair0/Y (log sta.log)}}

# LEAST AND MET

test block-sta-least-order {the least of unequal values is found in both orders} -body {
    list [brdyn::least_entry {a 0.2 b 0.1}] [brdyn::least_entry {b 0.1 a 0.2}] [brdyn::least_entry {a -0.1 b 0.1}]
} -result {{b 0.1} {b 0.1} {a -0.1}}

# The least row is put last in each table, and the path sections follow it.
test block-sta-rows-reversed {the least race, latch hold and pulse width rows are found when listed last} -body {
    set log [case_log]
    foreach label {race {latch hold} {pulse width}} {
        set lines [split [brdyn::sta_section $log $label] \n]
        set rows [lsearch -all -inline -regexp $lines {\((MET|VIOLATED)\)$}]
        set heading [lsearch -all -inline -not -regexp $lines {\((MET|VIOLATED)\)$}]
        set log [with_section $log $label [join [concat $heading [lreverse $rows]] \n]]
    }
    set result [brdyn::read_block_log $log 2.0]
    lmap name {race_slack_ns race_end latch_hold_slack_ns latch_hold_end pulse_width_slack_ns} {
        dict get $result $name
    }
} -result {0.090429 take_p1/B 0.134925 latch_y2/D 0.794531}

# The two paths to the output latches are swapped, and then the far one is given the less slack.
test block-sta-latch-setup-order {the least setup slack of the output latches is found in both orders} -body {
    set text [brdyn::sta_section [case_log] {latch setup}]
    set second [string first "Startpoint: rail_ah3" $text]
    set swapped "[string range $text $second end]\n[string range $text 0 $second-1]"
    set results {}
    foreach text [list $swapped [string map {{0.385109} {0.800109}} $text]] {
        lappend results [brdyn::least_entry [brdyn::block_latch_setup $text]]
    }
    set results
} -result {{latch_y5 0.081698} {latch_eq 0.008771}}

test block-sta-pulse-rows {the least of two pulse width rows is taken} -body {
    set log [case_log]
    set text [brdyn::sta_section $log {pulse width}]
    set row {choose0/CLK (low)                       0.151000    0.910000    0.759000 (MET)}
    set result [brdyn::read_block_log [with_section $log {pulse width} "$text\n$row"] 2.0]
    dict get $result pulse_width_slack_ns
} -result 0.759000

test block-sta-met-limits {a slack just below zero in any one check is a miss, and zero is met} -body {
    set met {setup_slack_ns 0.0 hold_slack_ns 0.0 pulse_width_slack_ns 0.0}
    set results [list zero [brdyn::block_met $met]]
    foreach name {setup_slack_ns hold_slack_ns pulse_width_slack_ns} {
        lappend results $name [brdyn::block_met [dict replace $met $name -0.000001]]
    }
    set results
} -result {zero 1 setup_slack_ns 0 hold_slack_ns 0 pulse_width_slack_ns 0}

# BISECTION
# A stand-in for the block that meets every check from a given period up, counting its runs.

proc passes_from {limit period} {
    global runs
    incr runs
    return [expr {$period >= $limit}]
}

test block-sta-bisect {the search ends within one step above the limit, with one run an end and one a step} -body {
    set runs 0
    set found [brdyn::bisect_period {passes_from 2.3456} 1.0 9.0 10]
    list [expr {$found >= 2.3456 && $found < 2.3456 + 8.0 / 1024}] $runs
} -result {1 12}

test block-sta-bisect-ends {limits at and just past each end of the bracket} -body {
    set results {}
    foreach limit {9.0 9.000001 1.0 1.000001} {
        set runs 0
        if {[catch {brdyn::bisect_period [list passes_from $limit] 1.0 9.0 10} found]} {
            lappend results $found
        } else {
            lappend results [format %.6f $found]
        }
    }
    set results
} -result {9.000000 {the block misses a check at the bracket's longest period, 9.0 ns} {the block meets every check at the bracket's shortest period, 1.0 ns} 1.007812}

# MISSING AND WRONG INPUTS

test block-sta-no-spef {a run without its SPEF fails} -body {
    brdyn::block_sta_run [brdyn::path build test block_sta_no_spef] tt 2.0 $routed_netlist \
        [brdyn::path build test block_sta_no_spef_missing.spef] [list $block_sdc]
} -returnCodes error -result {build/test/block_sta_no_spef_missing.spef is missing}

test block-sta-corner-unknown {a corner without Liberty fails} -body {
    brdyn::block_sta_run [brdyn::path build test block_sta_nokit] nokit 2.0 $routed_netlist $routed_spef \
        [list $block_sdc]
} -returnCodes error -result {unknown corner 'nokit' (the limits give tt, ss)}

test block-sta-netlist-cut {a routed netlist cut short fails the run} -body {
    set text [brdyn::read_file $routed_netlist]
    set file [brdyn::path build test block_sta_cut netlist.v]
    brdyn::write_file $file [string range $text 0 [expr {[string length $text] / 2}]]
    brdyn::block_sta_run [brdyn::path build test block_sta_cut run] tt 2.0 $file $routed_spef [list $block_sdc]
} -returnCodes error -match glob -result {sta exited with status * (log build/test/block_sta_cut/run/sta.log)}

test block-sta-spef-cut {a SPEF cut short fails the run} -body {
    set text [brdyn::read_file $routed_spef]
    set file [brdyn::path build test block_sta_spef_cut 6_final.spef]
    brdyn::write_file $file [string range $text 0 [expr {[string length $text] / 2}]]
    brdyn::block_sta_run [brdyn::path build test block_sta_spef_cut run] tt 2.0 $routed_netlist $file [list $block_sdc]
} -returnCodes error -match glob -result {sta exited with status * (log build/test/block_sta_spef_cut/run/sta.log)}

test block-sta-period-unset {the block SDC stops when block_period is not set} -body {
    set folder [brdyn::path build test block_sta_unset]
    file delete -force $folder
    lassign [brdyn::sta_libraries tt] kit project
    brdyn::write_file [file join $folder run.tcl] [join [list \
        [list read_liberty $kit] [list read_liberty $project] [list read_verilog $routed_netlist] \
        {link_design eqsel_r1} [list read_sdc $block_sdc]] \n]\n
    set log [file join $folder sta.log]
    catch {brdyn::run $log [brdyn::tool sta] -no_init -no_splash -exit [file join $folder run.tcl]} message
    list $message [regexp -line {^Error: .*block_period is not set} [brdyn::read_file $log]]
} -result {{sta exited with status 1 (log build/test/block_sta_unset/sta.log)} 1}

cleanupTests
