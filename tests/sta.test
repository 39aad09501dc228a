source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $repository tcl liberty.tcl]

set cases [file join $repository tests cases]
set sdc [file join $repository sdc brdyn.sdc]

set project_liberty [file join $repository build lib]

set corners {
    tt {brdyn_tt_1p20V_25C.lib sg13g2_stdcell_typ_1p20V_25C.lib}
    ss {brdyn_ss_1p08V_125C.lib sg13g2_stdcell_slow_1p08V_125C.lib}
}

# CLOCK AND BOUNDARY
# Port D of a register, and any other port a case names with -rise, is launched 0.2 ns after CLK rises.
# Every other input feeds a domino cell and is launched 0.2 ns after CLK falls, in precharge.
set period 2.0                  ;# ns, high for the first half
set clock_slew 0.05             ;# ns, ideal clock
set input_delay 0.2             ;# ns
set input_slew 0.05             ;# ns
set output_load 0.005           ;# pF

set setup_template {
read_liberty @kit
read_liberty @project
read_verilog @netlist
link_design @top
create_clock -name @name -period @period -waveform @waveform [get_ports CLK]
set_clock_transition @transition [get_clocks @name]
foreach port [all_inputs -no_clocks] {
    if {[get_name $port] in {@rise}} {
        set_input_delay @delay -clock @name $port
    } else {
        set_input_delay @delay -clock @name -clock_fall $port
    }
}
set_input_transition @slew [all_inputs -no_clocks]
set_load @load [all_outputs]
}

# RUNS

proc corner_libraries {corner} {
    global corners project_liberty
    lassign [dict get $corners $corner] project kit
    set project [file join $project_liberty $project]
    if {![file readable $project]} {
        brdyn::fail "Liberty $project is missing"
    }
    set kit [brdyn::pdk_file "\$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/$kit"]
    return [list $kit $project]
}

# Runs OpenSTA on one netlist of tests/cases and returns its log. Each report is printed after a line
# "== LABEL" so that a missing report shows as a missing section.
proc run_sta {name corner netlist reports args} {
    global repository cases sdc setup_template period clock_slew input_delay input_slew output_load
    set options [dict create -sdc 1 -clock CLK -variable "" -waveform [list 0 [expr {$period / 2}]] -rise D]
    set options [dict merge $options $args]
    lassign [corner_libraries $corner] kit project
    set clock [dict get $options -clock]

    set setup [string map [list \
        @kit [list $kit] @project [list $project] @netlist [list [file join $cases $netlist.v]] \
        @top $netlist @name $clock @period $period @waveform [list [dict get $options -waveform]] \
        @transition $clock_slew @delay $input_delay @slew $input_slew @load $output_load \
        @rise [list [dict get $options -rise]]] $setup_template]
    set lines [list [string trim $setup]]
    if {[dict get $options -variable] ne ""} {
        lappend lines [list set brdyn_clock [dict get $options -variable]]
    }
    if {[dict get $options -sdc]} {
        lappend lines [list read_sdc $sdc]
    }
    foreach {label command} $reports {
        lappend lines [list puts "== $label"] $command
    }

    set folder [file join $repository build test sta_${name}_$corner]
    file delete -force $folder
    file mkdir $folder
    set script [file join $folder run.tcl]
    brdyn::write_file $script [join $lines \n]\n
    set log [file join $folder sta.log]
    brdyn::run $log [brdyn::tool sta] -no_init -no_splash -exit $script
    return [brdyn::read_file $log]
}

# PARSING

proc section {log label} {
    set start [string first "== $label\n" $log]
    if {$start < 0} {
        brdyn::fail "OpenSTA printed no report $label"
    }
    set start [expr {$start + [string length "== $label\n"]}]
    set end [string first "\n== " $log $start]
    if {$end < 0} {
        set end [string length $log]
    }
    return [string range $log $start $end-1]
}

# Slack of the one path in a report_checks section, which must start at instance from and end at to.
proc path_slack {log label from to} {
    set text [section $log $label]
    if {[string match "*No paths found*" $text]} {
        brdyn::fail "$label: OpenSTA found no path"
    }
    set starts [regexp -all -inline -line {^Startpoint: (\S+) } $text]
    set ends [regexp -all -inline -line {^Endpoint: (\S+) } $text]
    set slacks [regexp -all -inline -line {^\s*(-?\d+\.\d+)\s+slack \((MET|VIOLATED)\)\s*$} $text]
    if {[llength $starts] != 2 || [llength $ends] != 2 || [llength $slacks] != 3} {
        brdyn::fail "$label: cannot read one path with its slack from the report"
    }
    if {[lindex $starts 1] ne $from || [lindex $ends 1] ne $to} {
        brdyn::fail "$label: path from [lindex $starts 1] to [lindex $ends 1], not from $from to $to"
    }
    lassign $slacks match slack state
    if {($slack < 0) != ($state eq "VIOLATED")} {
        brdyn::fail "$label: slack $slack reported as $state"
    }
    return $slack
}

proc verdict {slack} {
    return [expr {$slack < 0 ? "violated" : "met"}]
}

# Rows of a report_check_types -min_pulse_width -violators section, as a dict "PIN PHASE" -> slack. A line
# that is neither a row nor part of the table heading is an error.
proc pulse_rows {log label} {
    set rows [dict create]
    foreach line [split [section $log $label] \n] {
        set line [string trim $line]
        if {$line eq "" || [regexp {^-+$} $line] || [regexp {^Required\s+Actual$} $line]
                || [regexp {^Pin\s+Width\s+Width\s+Slack$} $line]} {
            continue
        }
        set number {(-?\d+\.\d+)}
        if {![regexp "^(\\S+) \\((high|low)\\)\\s+$number\\s+$number\\s+$number \\((MET|VIOLATED)\\)\$" \
                $line match pin phase required actual slack state]} {
            brdyn::fail "$label: cannot read '$line'"
        }
        if {($slack < 0) != ($state eq "VIOLATED")} {
            brdyn::fail "$label: slack $slack on $pin reported as $state"
        }
        dict set rows "$pin $phase" $slack
    }
    return $rows
}

# The smallest figure of the CLK min_pulse_width table of br_dand2_f1 for one phase.
proc least_width {corner phase} {
    set text [brdyn::read_file [lindex [corner_libraries $corner] 1]]
    set table [dict get {high rise_constraint low fall_constraint} $phase]
    set entry [brdyn::liberty_table $text br_dand2_f1 CLK CLK min_pulse_width $table]
    return [tcl::mathfunc::min {*}[concat {*}[dict get $entry values]]]
}

# CASES

set hold_fall {report_checks -path_delay min -from [get_cells %s] -fall_to [get_pins %s] -digits 3}
set setup_fall {report_checks -path_delay max -from [get_cells %s] -fall_to [get_pins %s] -digits 3}
set setup_rise {report_checks -path_delay max -from [get_cells %s] -rise_to [get_pins %s] -digits 3}
set pulse_widths {report_check_types -min_pulse_width -violators -digits 3}

proc flop_hold {name corner args} {
    global hold_fall
    set log [run_sta $name $corner sta_flop [list hold [format $hold_fall flop domino/A]] {*}$args]
    return [verdict [path_slack $log hold flop domino]]
}

foreach corner [dict keys $corners] {
    test sta-clean-$corner "OpenSTA reads both libraries and brdyn.sdc without a warning at $corner" -body {
        set warnings {}
        foreach netlist {sta_flop sta_latch_low sta_latch_high sta_race} {
            set log [run_sta clean_[regsub ^sta_ $netlist ""] $corner $netlist {end {puts finished}}]
            if {[string trim [section $log end]] ne "finished"} {
                brdyn::fail "OpenSTA did not finish $netlist"
            }
            lappend warnings {*}[lsearch -all -inline -regexp [split $log \n] {^(Warning|Error)}]
        }
        set warnings
    } -result {}

    test sta-flop-$corner "a fall from a rising-edge flip-flop to domino A fails hold at $corner" -body {
        flop_hold flop $corner
    } -result violated

    test sta-flop-bare-$corner "without brdyn.sdc the same fall passes at $corner" -body {
        flop_hold flop_bare $corner -sdc 0
    } -result met

    test sta-latch-low-$corner "a latch transparent while CLK is low drives domino A legally at $corner" -body {
        set log [run_sta latch_low $corner sta_latch_low [list \
            hold [format $hold_fall latch domino/A] \
            {setup fall} [format $setup_fall latch domino/A] \
            {setup rise} [format $setup_rise latch domino/A]]]
        lmap label {hold {setup fall} {setup rise}} {
            list $label [verdict [path_slack $log $label latch domino]]
        }
    } -result {{hold met} {{setup fall} met} {{setup rise} met}}

    test sta-latch-high-$corner "a fall from a latch open while CLK is high fails hold at $corner" -body {
        set log [run_sta latch_high $corner sta_latch_high [list hold [format $hold_fall latch domino/A]]]
        verdict [path_slack $log hold latch domino]
    } -result violated

    test sta-race-$corner "the precharge race from one domino stage to the next is met at $corner" -body {
        set log [run_sta race $corner sta_race [list \
            hold [format $hold_fall first second/A] \
            {setup fall} [format $setup_fall first second/A] \
            {setup rise} [format $setup_rise first second/A]]]
        lmap label {hold {setup fall} {setup rise}} {
            list $label [verdict [path_slack $log $label first second]]
        }
    } -result {{hold met} {{setup fall} met} {{setup rise} met}}

    # Each phase in turn is set to half the least figure of its table.
    foreach phase {high low} {
        test sta-pulse-$phase-$corner "a short $phase phase shows on every domino CLK pin at $corner" -body {
            set width [expr {[least_width $corner $phase] / 2}]
            set waveform [list 0 [expr {$phase eq "high" ? $width : $period - $width}]]
            set results {}
            foreach {netlist pins} {sta_flop domino/CLK sta_race {first/CLK second/CLK}} {
                set name pulse_${phase}_[regsub ^sta_ $netlist ""]
                set log [run_sta $name $corner $netlist [list widths $pulse_widths] -waveform $waveform]
                set rows [pulse_rows $log widths]
                foreach pin $pins {
                    if {[dict exists $rows "$pin $phase"]} {
                        lappend results "$pin [verdict [dict get $rows "$pin $phase"]]"
                    } else {
                        lappend results "$pin not reported"
                    }
                }
            }
            set results
        } -result {{domino/CLK violated} {first/CLK violated} {second/CLK violated}}
    }
}

# PORTS
# A port launched on CLK's rise is no register, so brdyn.sdc does not reach it (a known miss).

foreach corner [dict keys $corners] {
    test sta-port-$corner "a fall from an input port launched on CLK's rise to domino B fails hold at $corner" -body {
        set log [run_sta port $corner sta_flop [list hold \
            {report_checks -path_delay min -from [get_ports B] -fall_to [get_pins domino/B] -digits 3}] -rise {D B}]
        verdict [path_slack $log hold B domino]
    } -result violated
}

# CLOCK NAME

test sta-clock-named {brdyn_clock names a clock other than CLK} -body {
    flop_hold clock_named tt -clock core -variable core
} -result violated

test sta-clock-missing {brdyn.sdc stops when no clock has the name it looks for} -body {
    catch {run_sta clock_missing tt sta_flop {} -clock core} message
    list [string match "sta exited with status *" $message] \
        [regexp -line {^Error: brdyn.sdc, \d+ clock CLK not found} \
            [brdyn::read_file [file join $repository build test sta_clock_missing_tt sta.log]]]
} -result {1 1}

cleanupTests
