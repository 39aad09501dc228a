source [file join [file dirname [file normalize [info script]]] common.tcl]
foreach part {ngspice char liberty sta} {
    source [file join $repository tcl $part.tcl]
}

set cases [file join $repository tests cases]
set sdc [file join $repository sdc brdyn.sdc]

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
@setup
set brdyn_rise_ports {}
set brdyn_fall_ports {}
foreach port [all_inputs -no_clocks] {
    if {[get_name $port] in {@rise}} {
        set_input_delay @delay -clock @name $port
        lappend brdyn_rise_ports [get_name $port]
    } else {
        set_input_delay @delay -clock @name -clock_fall $port
        lappend brdyn_fall_ports [get_name $port]
    }
}
set_input_transition @slew [all_inputs -no_clocks]
set_load @load [all_outputs]
}

# RUNS

# Runs OpenSTA on one netlist of tests/cases and returns its log. Each report is printed after a line
# "== LABEL" so that a missing report shows as a missing section. -setup adds SDC lines after CLK is
# made, and -settings sets brdyn.sdc's variables after the ports are listed by their launch edge.
proc run_sta {name corner netlist reports args} {
    global repository cases sdc setup_template period clock_slew input_delay input_slew output_load
    set options [dict create -sdc 1 -clock CLK -settings {} -setup {} \
        -waveform [list 0 [expr {$period / 2}]] -rise D]
    set options [dict merge $options $args]
    lassign [brdyn::sta_libraries $corner] kit project
    set clock [dict get $options -clock]

    set setup [string map [list \
        @kit [list $kit] @project [list $project] @netlist [list [file join $cases $netlist.v]] \
        @top $netlist @name $clock @period $period @waveform [list [dict get $options -waveform]] \
        @transition $clock_slew @delay $input_delay @slew $input_slew @load $output_load \
        @setup [join [dict get $options -setup] \n] @rise [dict get $options -rise]] $setup_template]
    set lines [list [string trim $setup]]
    dict for {variable value} [dict get $options -settings] {
        lappend lines [list set $variable $value]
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

# A run that must stop: the first Error line of its log, with the file's line number taken out.
proc sta_error {name corner netlist args} {
    global repository
    if {![catch {run_sta $name $corner $netlist {} {*}$args} message]} {
        brdyn::fail "$name: OpenSTA finished where it should have stopped"
    }
    if {![string match "sta exited with status *" $message]} {
        error $message
    }
    set log [brdyn::read_file [file join $repository build test sta_${name}_$corner sta.log]]
    if {![regexp -line {^Error: brdyn.sdc, \d+ (.*)$} $log match text]} {
        brdyn::fail "$name: OpenSTA stopped without an error from brdyn.sdc"
    }
    return $text
}

# PARSING

# Slack of the one path in a report_checks section, which must start at instance from and end at to.
proc path_slack {log label from to} {
    lassign [brdyn::sta_path $log $label] start end slack
    if {$start ne $from || $end ne $to} {
        brdyn::fail "$label: path from $start to $end, not from $from to $to"
    }
    return $slack
}

proc verdict {slack} {
    return [expr {$slack < 0 ? "violated" : "met"}]
}

# The smallest figure of the CLK min_pulse_width table of br_dand2_f1 for one phase.
proc least_width {corner phase} {
    set text [brdyn::read_file [lindex [brdyn::sta_libraries $corner] 1]]
    set table [dict get {high rise_constraint low fall_constraint} $phase]
    set entry [brdyn::liberty_table $text br_dand2_f1 CLK CLK min_pulse_width $table]
    return [tcl::mathfunc::min {*}[concat {*}[dict get $entry values]]]
}

# CASES

set hold_fall {report_checks -path_delay min -from [get_cells %s] -fall_to [get_pins %s] -digits 3}
set setup_fall {report_checks -path_delay max -from [get_cells %s] -fall_to [get_pins %s] -digits 3}
set setup_rise {report_checks -path_delay max -from [get_cells %s] -rise_to [get_pins %s] -digits 3}
set port_hold {report_checks -path_delay min -from [get_ports %s] -fall_to [get_pins %s] -digits 3}
set pulse_widths {report_check_types -min_pulse_width -violators -digits 3}

# CLK divided by two on the kit flop divider, whose rise is CLK's rise.
set half_clock {create_generated_clock -name HALF -source [get_ports CLK] -divide_by 2 [get_pins divider/Q]}

# A second clock that rises at CLK's fall.
set late_clock {create_clock -name SCLK -period 2.0 -waveform {1 2} [get_ports SCLK]}

# Each legal case as netlist and run_sta options.
set legal_cases [list \
    flop {sta_flop {}} \
    latch_low {sta_latch_low {}} \
    latch_high {sta_latch_high {}} \
    race {sta_race {}} \
    generated [list sta_generated [list -setup [list $half_clock] -settings {brdyn_rise_clocks HALF}]] \
    other [list sta_other [list -setup [list $late_clock] -settings {brdyn_other_clocks SCLK}]] \
    port {sta_flop {-rise {D B}}} \
    inverter {sta_inverter {}} \
    inverter_pair {sta_inverter_pair {}}]

# Hold, and both setups, of the path from one instance to a domino data pin, as {label verdict} pairs.
proc three_checks {name corner netlist from to args} {
    global hold_fall setup_fall setup_rise
    set log [run_sta $name $corner $netlist [list \
        hold [format $hold_fall $from $to] \
        {setup fall} [format $setup_fall $from $to] \
        {setup rise} [format $setup_rise $from $to]] {*}$args]
    lmap label {hold {setup fall} {setup rise}} {
        list $label [verdict [path_slack $log $label $from [lindex [split $to /] 0]]]
    }
}

proc hold_slack {name corner netlist from to args} {
    global hold_fall
    set log [run_sta $name $corner $netlist [list hold [format $hold_fall $from $to]] {*}$args]
    return [path_slack $log hold $from [lindex [split $to /] 0]]
}

proc hold_verdict {args} {
    return [verdict [hold_slack {*}$args]]
}

foreach corner [dict keys [brdyn::corners]] {
    test sta-clean-$corner "OpenSTA reads both libraries and brdyn.sdc without a warning in every legal case at $corner" -body {
        set found {}
        dict for {name case} $legal_cases {
            lassign $case netlist options
            set log [run_sta clean_$name $corner $netlist {end {puts finished}} {*}$options]
            if {[string trim [brdyn::sta_section $log end]] ne "finished"} {
                brdyn::fail "OpenSTA did not finish $name"
            }
            lappend found {*}[brdyn::sta_complaints $log]
        }
        set found
    } -result {}

    # REPORTED

    test sta-flop-$corner "a fall from a rising-edge flip-flop to domino A fails hold at $corner" -body {
        hold_verdict flop $corner sta_flop flop domino/A
    } -result violated

    test sta-latch-high-$corner "a fall from a latch open while CLK is high fails hold at $corner" -body {
        hold_verdict latch_high $corner sta_latch_high latch domino/A
    } -result violated

    # The flop on HALF launches at a rise of CLK, as the flop on CLK does, so both miss by about as much.
    test sta-generated-$corner "a fall from a flip-flop on a generated clock in brdyn_rise_clocks fails hold at $corner" -body {
        set generated [hold_slack generated $corner sta_generated flop domino/A \
            -setup [list $half_clock] -settings {brdyn_rise_clocks HALF}]
        set flop [hold_slack generated_flop $corner sta_flop flop domino/A]
        list [verdict $generated] [expr {abs($generated - $flop) < 0.05 ? "as CLK's flop" : "$generated against $flop ns"}]
    } -result {violated {as CLK's flop}}

    test sta-port-$corner "a fall from a port in brdyn_rise_ports to domino B fails hold at $corner" -body {
        set log [run_sta port $corner sta_flop [list hold [format $port_hold B domino/B]] -rise {D B}]
        verdict [path_slack $log hold B domino]
    } -result violated

    test sta-inverter-$corner "one kit inverter between two domino stages fails hold at $corner" -body {
        hold_verdict inverter $corner sta_inverter first second/A
    } -result violated

    # STOPPED OR WARNED

    test sta-generated-unlisted-$corner "brdyn.sdc stops on a generated clock in neither list at $corner" -body {
        sta_error generated_unlisted $corner sta_generated -setup [list $half_clock]
    } -result {clocks HALF are in neither brdyn_rise_clocks nor brdyn_other_clocks}

    test sta-virtual-unlisted-$corner "brdyn.sdc stops on a virtual clock in neither list at $corner" -body {
        sta_error virtual_unlisted $corner sta_flop -setup {
            {create_clock -name VCLK -period 2.0 -waveform {0 1}}
        }
    } -result {clocks VCLK are in neither brdyn_rise_clocks nor brdyn_other_clocks}

    # D reaches only the flop and is never named; A, B and C of sta_inverter reach the domino cells
    # directly or through a kit inverter.
    test sta-port-unlisted-$corner "brdyn.sdc warns of each port in neither port list that reaches a domino data pin at $corner" -body {
        set empty {brdyn_rise_ports {} brdyn_fall_ports {}}
        set found {}
        foreach {name netlist} {port_unlisted sta_flop inverter_unlisted sta_inverter} {
            set log [run_sta $name $corner $netlist {end {puts finished}} -rise {D B} -settings $empty]
            lappend found [regsub -all {\s+} [brdyn::sta_complaints $log] " "]
        }
        set found
    } -match glob -result {{{Warning: brdyn.sdc, input ports B reach a domino data pin *}} {{Warning: brdyn.sdc, input ports A, B, C reach *}}}

    # MET

    test sta-race-$corner "the precharge race from one domino stage to the next is met at $corner" -body {
        three_checks race $corner sta_race first second/A
    } -result {{hold met} {{setup fall} met} {{setup rise} met}}

    test sta-latch-low-$corner "a latch transparent while CLK is low drives domino A legally at $corner" -body {
        three_checks latch_low $corner sta_latch_low latch domino/A
    } -result {{hold met} {{setup fall} met} {{setup rise} met}}

    test sta-port-fall-$corner "a port in brdyn_fall_ports launched on CLK's fall meets hold at $corner" -body {
        set log [run_sta port_fall $corner sta_flop [list hold [format $port_hold B domino/B]]]
        verdict [path_slack $log hold B domino]
    } -result met

    test sta-other-$corner "a flip-flop on a clock in brdyn_other_clocks that rises at CLK's fall meets hold at $corner" -body {
        hold_verdict other $corner sta_other flop domino/A -setup [list $late_clock] -settings {brdyn_other_clocks SCLK}
    } -result met

    test sta-inverter-pair-$corner "a kit inverter then br_hsinv_1 between two domino stages is met at $corner" -body {
        three_checks inverter_pair $corner sta_inverter_pair first second/A
    } -result {{hold met} {{setup fall} met} {{setup rise} met}}

    test sta-flop-bare-$corner "without brdyn.sdc the flip-flop's fall passes at $corner" -body {
        hold_verdict flop_bare $corner sta_flop flop domino/A -sdc 0
    } -result met

    # PULSE WIDTHS
    # Each phase in turn is set to half the least figure of its table, with a listed port, a listed
    # generated clock and the kit latch open while CLK is low in the design. The latch's own low-phase
    # row must stay too.
    foreach phase {high low} {
        test sta-pulse-$phase-$corner "a short $phase phase shows on every domino CLK pin at $corner" -body {
            set width [expr {[least_width $corner $phase] / 2}]
            set waveform [list 0 [expr {$phase eq "high" ? $width : $period - $width}]]
            set results {}
            foreach {name netlist options pins} [list \
                    port sta_flop {-rise {D B}} domino/CLK \
                    race sta_race {} {first/CLK second/CLK} \
                    generated sta_generated [list -setup [list $half_clock] -settings {brdyn_rise_clocks HALF}] domino/CLK \
                    latch_low sta_latch_low {} [dict get {high domino/CLK low {domino/CLK latch/GATE_N}} $phase]] {
                set log [run_sta pulse_${phase}_$name $corner $netlist [list widths $pulse_widths] \
                    -waveform $waveform {*}$options]
                set rows [brdyn::sta_pulse_rows $log widths]
                foreach pin $pins {
                    if {[dict exists $rows "$pin $phase"]} {
                        lappend results "$pin [verdict [dict get $rows "$pin $phase"]]"
                    } else {
                        lappend results "$pin not reported"
                    }
                }
            }
            set results
        } -result [lrange {{domino/CLK violated} {first/CLK violated} {second/CLK violated} {domino/CLK violated}
            {domino/CLK violated} {latch/GATE_N violated}} 0 [expr {$phase eq "high" ? 4 : 5}]]
    }

    # CLOCK NAME

    test sta-clock-named-$corner "brdyn_clock names a clock other than CLK at $corner" -body {
        hold_verdict clock_named $corner sta_flop flop domino/A -clock core -settings {brdyn_clock core}
    } -result violated
}

# SETTINGS

test sta-clock-missing {brdyn.sdc stops when no clock has the name it looks for} -body {
    sta_error clock_missing tt sta_flop -clock core
} -result {clock CLK not found, set brdyn_clock to the name of the domino clock}

test sta-setting-unknown-clock {brdyn.sdc stops on a listed clock that is not defined} -body {
    sta_error unknown_clock tt sta_flop -settings {brdyn_rise_clocks nokit_clock}
} -result {brdyn_rise_clocks names clock nokit_clock, which is not defined}

test sta-setting-unknown-port {brdyn.sdc stops on a listed port the design lacks} -body {
    sta_error unknown_port tt sta_flop -settings {brdyn_fall_ports {B E}}
} -result {brdyn_fall_ports names port E, which the design does not have}

test sta-setting-both {brdyn.sdc stops on a port in both port lists} -body {
    sta_error port_both tt sta_flop -rise {D B} -settings {brdyn_fall_ports B}
} -result {B is in both brdyn_rise_ports and brdyn_fall_ports}

test sta-setting-other-domino {brdyn.sdc stops when the domino clock is listed as another clock} -body {
    sta_error other_domino tt sta_flop -settings {brdyn_other_clocks CLK}
} -result {the domino clock CLK is in brdyn_other_clocks}

# A port in neither list is walked, and the walk cannot enter a module.
test sta-setting-hierarchical {brdyn.sdc stops where its port walk meets a hierarchical instance} -body {
    sta_error hierarchical tt sta_hier -settings {brdyn_rise_ports D brdyn_fall_ports {}}
} -result {the walk from port B needs a flat netlist, and stage is hierarchical}

cleanupTests
