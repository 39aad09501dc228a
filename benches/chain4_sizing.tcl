#!/usr/bin/env tclsh
set benches [file dirname [file normalize [info script]]]
foreach part {brdyn views commands ngspice} {
    source [file join $benches .. tcl $part.tcl]
}

namespace eval chain4 {
    variable benches $::benches

    # SWEEP GRID, um
    variable grid {
        wstack     {1.44 1.92 2.4 2.88}
        foot_ratio {1.0 1.5 2.0 2.5}
        wpre       {0.9 1.12 1.5}
        wpout      {1.12 2.24 3.36 4.0}
        wnout      {0.15 0.26 0.37}
        lkeep      {0.5 1.0}
    }

    # widest finger that the template holds
    variable nmos_finger 0.96
    variable pmos_finger 1.12

    # the chosen point, which the schematic of br_dand2_f1 carries
    variable chosen {wstack 1.92 foot_ratio 2.0 wpre 1.5 wpout 2.24 wnout 0.15 lkeep 0.5}

    # SELECTION RULES
    # 0.72 leaves extraction room under the locked 0.8; 0.2 V leaves room over the locked share margin
    variable ratio_max 0.72
    variable share_min 0.2

    # TRANSIENT
    variable stop 4.9e-9
    variable step 5e-12
    variable second_step 1e-12
    variable share_from 4.0e-9

    variable size_keys {wpre npre lkeep wstack nstack wfoot nfoot wpout npout wnout nnout}
}

# POINTS

proc chain4::fingers {width most} {
    return [expr {max(1, int(ceil($width / $most - 1e-9)))}]
}

# A sweep point: the grid's values and the sizes and finger counts that the deck takes.
proc chain4::point {values} {
    variable nmos_finger
    variable pmos_finger
    set point $values
    set wstack [dict get $values wstack]
    set wfoot [format %.2f [expr {$wstack * [dict get $values foot_ratio]}]]
    dict set point wfoot $wfoot
    dict set point nstack [fingers $wstack $nmos_finger]
    dict set point nfoot [fingers $wfoot $nmos_finger]
    dict set point npre [fingers [dict get $values wpre] $pmos_finger]
    dict set point npout [fingers [dict get $values wpout] $pmos_finger]
    dict set point nnout [fingers [dict get $values wnout] $nmos_finger]

    # the wider device row sets the cell's width, so it stands for area
    set nrow [expr {2 * [dict get $point nstack] + [dict get $point nfoot] + [dict get $point nnout]}]
    set prow [expr {[dict get $point npre] + [dict get $point npout] + 1}]
    dict set point gates [expr {max($nrow, $prow)}]
    return $point
}

proc chain4::grid_points {} {
    variable grid
    set points [list {}]
    dict for {key values} $grid {
        set grown {}
        foreach point $points {
            foreach value $values {
                lappend grown [dict merge $point [list $key $value]]
            }
        }
        set points $grown
    }
    return [lmap values $points {point $values}]
}

proc chain4::label {point} {
    return [join [lmap key {wstack wfoot wpre wpout wnout lkeep} {dict get $point $key}] /]
}

# RUN FOLDERS

proc chain4::kit_netlist {} {
    brdyn::extract sg13g2_and2_1 [brdyn::path build chain4 extract.log]
}

proc chain4::prepare {folder corner deck control} {
    variable benches
    file delete -force $folder
    brdyn::spice_folder $folder $corner
    brdyn::write_file [file join $folder kit.inc] \
        ".include [brdyn::path build extracted sg13g2_and2_1.spice]\n"
    set text [brdyn::read_file [file join $benches $deck]]
    brdyn::write_file [file join $folder $deck] "$text\n$control\n.end\n"
    return [file join $folder $deck]
}

# STATIC CHAIN

proc chain4::static_control {vdd step} {
    variable stop
    set half [expr {$vdd / 2.0}]
    return [join [list .control "set num_threads=1" "echo \"== point static\"" \
        "tran 1p $stop 0 $step" \
        "meas tran rise_s trig v(in) val=$half rise=1 targ v(s4) val=$half rise=1" \
        "meas tran fall_s trig v(in) val=$half fall=1 targ v(s4) val=$half fall=1" .endc] \n]
}

proc chain4::slower {rise fall} {
    return [expr {max($rise, $fall)}]
}

# Rise, fall and the slower of the two, in ps; every measure must be there.
proc chain4::static_result {text where} {
    set blocks [brdyn::measure_blocks $text]
    if {![dict exists $blocks static]} {
        brdyn::fail "no static chain result in $where"
    }
    set block [dict get $blocks static]
    set result [dict create]
    foreach {key name} {rise_ps rise_s fall_ps fall_s} {
        set value [brdyn::measured $block $name $where]
        if {$value eq "failed"} {
            brdyn::fail "the static chain gave no $name in $where"
        }
        dict set result $key [expr {$value * 1e12}]
    }
    dict set result slower_ps [slower [dict get $result rise_ps] [dict get $result fall_ps]]
    return $result
}

proc chain4::static {corner folder} {
    variable step
    set numbers [brdyn::corner $corner]
    set deck [prepare $folder $corner chain4_static.sp [static_control [dict get $numbers vdd] $step]]
    return [static_result [brdyn::ngspice $folder $deck] [brdyn::relative $folder]]
}

# DOMINO CHAIN

# Evaluate of the second cycle, and the precharge of every stage after the first evaluate.
proc chain4::chain_measures {vdd} {
    set half [expr {$vdd / 2.0}]
    set high [expr {0.9 * $vdd}]
    set low [expr {0.1 * $vdd}]
    set lines [list "meas tran eval_s trig v(clk) val=$half rise=2 targ v(y4) val=$half rise=2"]
    foreach stage {1 2 3 4} {
        lappend lines "meas tran x${stage}_s trig v(clk) val=$half fall=1 targ v(x$stage.x) val=$high rise=1"
        lappend lines "meas tran y${stage}_s trig v(clk) val=$half fall=1 targ v(y$stage) val=$low fall=1"
    }
    return $lines
}

proc chain4::domino_control {points vdd step} {
    variable stop
    variable size_keys
    variable share_from
    set lines [list .control "set num_threads=1"]
    set index 0
    foreach point $points {
        lappend lines "echo \"== point $index\""
        foreach key $size_keys {
            lappend lines "alterparam $key=[dict get $point $key]"
        }
        lappend lines reset "tran 1p $stop 0 $step" {*}[chain_measures $vdd]
        lappend lines "meas tran share_v min v(xs.x) from=$share_from to=$stop"
        lappend lines "dc vvm 0 $vdd 1m" "meas dc vm_v when v(vmo)=v(vmi)"
        incr index
    }
    lappend lines .endc
    return [join $lines \n]
}

# One corner's figures of a point. A chain that does not evaluate or precharge is noted, not an error;
# a measure missing from the log or unreadable is.
proc chain4::domino_result {block where {names {eval_s x1_s y1_s x2_s y2_s x3_s y3_s x4_s y4_s share_v vm_v}}} {
    set failed {}
    set values [dict create]
    foreach name $names {
        set value [brdyn::measured $block $name $where]
        if {$value eq "failed"} {
            lappend failed $name
        }
        dict set values $name $value
    }
    if {[llength $failed] > 0} {
        return [dict create note "no [join $failed {, }]"]
    }
    set precharge [tcl::mathfunc::max {*}[lmap name {x1_s y1_s x2_s y2_s x3_s y3_s x4_s y4_s} {
        dict get $values $name
    }]]
    set result [dict create eval_ps [expr {[dict get $values eval_s] * 1e12}] precharge_ps [expr {$precharge * 1e12}]]
    if {"share_v" in $names} {
        dict set result share_v [dict get $values share_v]
        dict set result vm_v [dict get $values vm_v]
        dict set result margin_v [expr {[dict get $values share_v] - [dict get $values vm_v]}]
    }
    return $result
}

proc chain4::domino_results {text count where args} {
    set blocks [brdyn::measure_blocks $text]
    set results {}
    for {set index 0} {$index < $count} {incr index} {
        if {![dict exists $blocks $index]} {
            brdyn::fail "no result for point $index in $where"
        }
        lappend results [domino_result [dict get $blocks $index] "point $index of $where" {*}$args]
    }
    return $results
}

# Runs the points at one corner, split over workers, one ngspice session and run folder each.
proc chain4::domino {corner points workers folder} {
    variable step
    set numbers [brdyn::corner $corner]
    set share [expr {int(ceil([llength $points] / double($workers)))}]
    set jobs [dict create]
    set parts [dict create]
    for {set worker 0} {$worker * $share < [llength $points]} {incr worker} {
        set part [lrange $points [expr {$worker * $share}] [expr {($worker + 1) * $share - 1}]]
        set run [file join $folder $corner.$worker]
        set deck [prepare $run $corner chain4_domino.sp [domino_control $part [dict get $numbers vdd] $step]]
        dict set parts $worker [list $run $deck [llength $part]]
        dict set jobs $worker [list [info nameofexecutable] [file join $::benches chain4_sizing.tcl] \
            session $run [file tail $deck]]
    }
    set results {}
    dict for {worker outcome} [brdyn::parallel $jobs $workers] {
        lassign [dict get $parts $worker] run deck count
        lassign $outcome status output
        if {$status != 0} {
            brdyn::fail "ngspice session [brdyn::relative $run] failed: [string trim $output]"
        }
        set log [file join $run [file rootname [file tail $deck]].log]
        lappend results {*}[domino_results [brdyn::read_file $log] $count [brdyn::relative $run]]
    }
    return $results
}

# SELECTION

proc chain4::ratio {result static} {
    return [expr {[dict get $result eval_ps] / [dict get $static slower_ps]}]
}

# Why a point fails the rules at one corner, or "" where it meets them.
proc chain4::shortfall {result static} {
    variable ratio_max
    variable share_min
    if {[dict exists $result note]} {
        return [dict get $result note]
    }
    set reasons {}
    set ratio [ratio $result $static]
    if {$ratio > $ratio_max} {
        lappend reasons [format "ratio %.3f" $ratio]
    }
    if {[dict get $result precharge_ps] > [dict get $result eval_ps]} {
        lappend reasons "precharge slower than evaluate"
    }
    if {[dict get $result margin_v] < $share_min} {
        lappend reasons [format "share margin %.3f V" [dict get $result margin_v]]
    }
    return [join $reasons ", "]
}

# The worse of the corners' ratios.
proc chain4::worst_ratio {row} {
    return [tcl::mathfunc::max {*}[lmap corner [dict get $row corners] {dict get $row $corner ratio}]]
}

# The point of fewest gates in the wider row that meets every rule at every corner; the lower worst
# ratio decides between equals.
proc chain4::choose {rows} {
    set best ""
    foreach row $rows {
        if {[dict get $row shortfall] ne ""} {
            continue
        }
        if {$best eq ""} {
            set best $row
            continue
        }
        set gates [dict get $row gates]
        set best_gates [dict get $best gates]
        if {$gates < $best_gates || ($gates == $best_gates && [worst_ratio $row] < [worst_ratio $best])} {
            set best $row
        }
    }
    if {$best eq ""} {
        brdyn::fail "no point of the sweep meets every rule"
    }
    return $best
}

# SWEEP

# Points that fail a corner are not simulated at the next one.
proc chain4::sweep {points corners workers folder} {
    set rows [lmap point $points {dict merge $point [dict create corners $corners shortfall ""]}]
    foreach corner $corners {
        set static [static $corner [file join $folder $corner.static]]
        brdyn::say [format "chain4 %s: static chain rise %.1f ps, fall %.1f ps" $corner \
            [dict get $static rise_ps] [dict get $static fall_ps]]
        set open [lsearch -all -exact [lmap row $rows {dict get $row shortfall}] ""]
        set results [domino $corner [lmap index $open {lindex $rows $index}] $workers $folder]
        foreach index $open result $results {
            set row [lindex $rows $index]
            dict set row $corner [dict merge $result [dict create static_ps [dict get $static slower_ps]]]
            if {![dict exists $result note]} {
                dict set row $corner ratio [ratio $result $static]
            }
            set reason [shortfall $result $static]
            if {$reason ne ""} {
                dict set row shortfall "$corner: $reason"
            }
            lset rows $index $row
        }
        brdyn::say "chain4 $corner: [llength $open] points simulated"
    }
    return $rows
}

proc chain4::corner_columns {row corner} {
    if {![dict exists $row $corner]} {
        return [list "" "" "" "" ""]
    }
    set result [dict get $row $corner]
    if {[dict exists $result note]} {
        return [list [dict get $result note] "" "" "" ""]
    }
    return [list [format %.1f [dict get $result eval_ps]] [format %.3f [dict get $result ratio]] \
        [format %.1f [dict get $result precharge_ps]] [format %.3f [dict get $result margin_v]] \
        [format %.3f [dict get $result vm_v]]]
}

proc chain4::write_csv {rows file} {
    set corners [dict get [lindex $rows 0] corners]
    set header {wstack wfoot wpre wpout wnout lkeep nstack nfoot npre npout nnout gates}
    foreach corner $corners {
        lappend header {*}[lmap name {eval_ps ratio precharge_ps margin_v vm_v} {string cat $corner _ $name}]
    }
    lappend header shortfall
    set lines [list [join $header ,]]
    foreach row $rows {
        set fields [lmap key {wstack wfoot wpre wpout wnout lkeep nstack nfoot npre npout nnout gates} {
            dict get $row $key
        }]
        foreach corner $corners {
            lappend fields {*}[corner_columns $row $corner]
        }
        lappend fields "\"[dict get $row shortfall]\""
        lappend lines [join $fields ,]
    }
    brdyn::write_file $file "[join $lines \n]\n"
}

# SECOND SIMULATION

# The same decks at a fixed 1 ps step, with the waveforms written out and their crossings found here
# rather than by .meas, so that a wrong edge, cycle, level or unit on either side shows as a disagreement.
proc chain4::waves_control {file vectors {before {}} {after {}}} {
    variable stop
    variable second_step
    return [join [list .control "set num_threads=1" "set wr_singlescale" "set wr_vecnames" {*}$before \
        "tran 1p $stop 0 $second_step" "wrdata $file [join $vectors]" {*}$after .endc] \n]
}

# The columns of a wrdata file by name; the first is the scale, under the name "scale".
proc chain4::read_waves {file} {
    if {![file readable $file]} {
        brdyn::fail "no waveform file [brdyn::relative $file]"
    }
    set lines [split [string trim [brdyn::read_file $file]] \n]
    if {[llength $lines] < 3} {
        brdyn::fail "no waveform in [brdyn::relative $file]"
    }
    set names [lreplace [lindex $lines 0] 0 0 scale]
    set columns [dict create]
    foreach name $names {
        dict set columns $name {}
    }
    foreach line [lrange $lines 1 end] {
        if {[llength $line] != [llength $names]} {
            brdyn::fail "unreadable line '$line' in [brdyn::relative $file]"
        }
        foreach name $names value $line {
            if {![brdyn::is_number $value]} {
                brdyn::fail "unreadable value '$value' in [brdyn::relative $file]"
            }
            dict lappend columns $name $value
        }
    }
    return $columns
}

proc chain4::column {waves name} {
    if {![dict exists $waves $name]} {
        brdyn::fail "no waveform $name"
    }
    return [dict get $waves $name]
}

# Scale value at which the waveform crosses level in the given sense (rise or fall) for the nth time
# after start.
proc chain4::crossing {times values level sense nth {start -1e99}} {
    set count 0
    for {set index 1} {$index < [llength $times]} {incr index} {
        set t1 [lindex $times $index]
        if {$t1 <= $start} {
            continue
        }
        set v0 [lindex $values $index-1]
        set v1 [lindex $values $index]
        if {$sense eq "rise" ? ($v0 < $level && $v1 >= $level) : ($v0 > $level && $v1 <= $level)} {
            if {[incr count] == $nth} {
                set t0 [lindex $times $index-1]
                return [expr {$t0 + ($level - $v0) * ($t1 - $t0) / ($v1 - $v0)}]
            }
        }
    }
    brdyn::fail "no $sense crossing of [format %.3f $level] V"
}

# Delay in ps from the nth crossing of one waveform to the next crossing of another.
proc chain4::wave_delay {waves from from_sense from_level nth to to_sense to_level} {
    set times [column $waves scale]
    set start [crossing $times [column $waves $from] $from_level $from_sense $nth]
    set end [crossing $times [column $waves $to] $to_level $to_sense 1 $start]
    return [expr {($end - $start) * 1e12}]
}

proc chain4::waves {corner point folder} {
    variable size_keys
    variable share_from
    set vdd [dict get [brdyn::corner $corner] vdd]
    set half [expr {$vdd / 2.0}]

    # static chain
    set run [file join $folder $corner.static_waves]
    brdyn::ngspice $run [prepare $run $corner chain4_static.sp [waves_control waves.txt {v(in) v(s4)}]]
    set static [read_waves [file join $run waves.txt]]
    set rise [wave_delay $static v(in) rise $half 1 v(s4) rise $half]
    set fall [wave_delay $static v(in) fall $half 1 v(s4) fall $half]

    # domino chain, share event and switching point
    set run [file join $folder $corner.domino_waves]
    set sizes [lmap key $size_keys {string cat "alterparam $key=" [dict get $point $key]}]
    set vectors [list v(clk) v(xs.x)]
    foreach stage {1 2 3 4} {
        lappend vectors v(x$stage.x) v(y$stage)
    }
    set control [waves_control waves.txt $vectors [concat $sizes reset] \
        [list "dc vvm 0 $vdd 1m" "wrdata switching.txt v(vmi) v(vmo)"]]
    brdyn::ngspice $run [prepare $run $corner chain4_domino.sp $control]
    set domino [read_waves [file join $run waves.txt]]
    set eval [wave_delay $domino v(clk) rise $half 2 v(y4) rise $half]
    set precharge 0.0
    foreach stage {1 2 3 4} {
        set precharge [expr {max($precharge,
            [wave_delay $domino v(clk) fall $half 1 v(x$stage.x) rise [expr {0.9 * $vdd}]],
            [wave_delay $domino v(clk) fall $half 1 v(y$stage) fall [expr {0.1 * $vdd}]])}]
    }
    set lowest $vdd
    foreach time [column $domino scale] value [column $domino v(xs.x)] {
        if {$time >= $share_from} {
            set lowest [expr {min($lowest, $value)}]
        }
    }
    set switching [read_waves [file join $run switching.txt]]
    set excess [lmap in [column $switching v(vmi)] out [column $switching v(vmo)] {expr {$out - $in}}]
    set vm [crossing [column $switching v(vmi)] $excess 0.0 fall 1]

    return [dict create rise_ps $rise fall_ps $fall slower_ps [slower $rise $fall] eval_ps $eval \
        ratio [expr {$eval / [slower $rise $fall]}] precharge_ps $precharge vm_v $vm \
        margin_v [expr {$lowest - $vm}]]
}

# Two figures agree when they differ by no more than the given share of the second, or the given
# absolute amount.
proc chain4::agree {value reference share {floor 0}} {
    set difference [expr {abs($value - $reference)}]
    return [expr {$difference <= $share * abs($reference) || $difference <= $floor}]
}

# COMMANDS

proc chain4::usage {} {
    return "usage: tclsh benches/chain4_sizing.tcl sweep \[-workers N\] | point \[CORNER ...\] | compare \[CORNER ...\] | extracted \[CORNER ...\]"
}

proc chain4::command_sweep {args} {
    set workers [brdyn::workers]
    if {[llength $args] == 2 && [lindex $args 0] eq "-workers" && [string is integer -strict [lindex $args 1]]} {
        set workers [lindex $args 1]
    } elseif {[llength $args] != 0} {
        brdyn::fail [usage]
    }
    set folder [brdyn::fresh_folder chain4 sweep]
    kit_netlist
    set start [clock seconds]
    set points [grid_points]
    set rows [sweep $points [dict keys [brdyn::corners]] $workers $folder]
    write_csv $rows [file join $folder sweep.csv]
    set best [choose $rows]
    set met [llength [lsearch -all -exact [lmap row $rows {dict get $row shortfall}] ""]]
    brdyn::say "chain4 sweep: [llength $points] points, $met meet every rule, [expr {[clock seconds] - $start}] s"
    brdyn::say "chosen: [label $best] um (wstack/wfoot/wpre/wpout/wnout/lkeep), [dict get $best gates] gates"
    foreach corner [dict get $best corners] {
        brdyn::say "  $corner: [join [corner_columns $best $corner] { }] (eval ps, ratio, precharge ps, margin V, VM V)"
    }
    brdyn::say "table: [brdyn::relative [file join $folder sweep.csv]]"
    return 0
}

# The chosen point's row at the given corners; a point that misses a rule is an error.
proc chain4::chosen_row {corners folder} {
    variable chosen
    kit_netlist
    set row [lindex [sweep [list [point $chosen]] $corners 1 $folder] 0]
    foreach corner $corners {
        brdyn::say "$corner: [join [corner_columns $row $corner] { }] (eval ps, ratio, precharge ps, margin V, VM V)"
    }
    if {[dict get $row shortfall] ne ""} {
        brdyn::fail "the chosen point misses a rule: [dict get $row shortfall]"
    }
    return $row
}

proc chain4::command_point {args} {
    set corners [expr {[llength $args] ? $args : [dict keys [brdyn::corners]]}]
    chosen_row $corners [brdyn::fresh_folder chain4 point]
    return 0
}

# The chosen point by both simulations. Ratio and precharge must agree within 2%, the switching
# point within 5 mV and the share margin within 10 mV.
proc chain4::command_compare {args} {
    variable chosen
    set corners [expr {[llength $args] ? $args : [dict keys [brdyn::corners]]}]
    set folder [brdyn::fresh_folder chain4 compare]
    set row [chosen_row $corners $folder]
    set point [point $chosen]
    set disagree {}
    foreach corner $corners {
        set first [dict get $row $corner]
        set second [waves $corner $point $folder]
        foreach {key share floor format} {ratio 0.02 0 %.4f precharge_ps 0.02 0 %.1f vm_v 0 0.005 %.4f
                margin_v 0 0.010 %.4f} {
            set one [dict get $first $key]
            set other [dict get $second $key]
            brdyn::say "$corner: $key [format $format $one] by .meas, [format $format $other] from the waveforms"
            if {![agree $one $other $share $floor]} {
                lappend disagree "$key at $corner"
            }
        }
    }
    if {[llength $disagree] > 0} {
        brdyn::fail "the two simulations disagree on [join $disagree {, }]"
    }
    return 0
}

# The chain of extracted br_dand2_f1, as views left it, against the static chain.
proc chain4::command_extracted {args} {
    variable step
    set corners [expr {[llength $args] ? $args : [dict keys [brdyn::corners]]}]
    set netlist [brdyn::path build extracted br_dand2_f1.spice]
    if {![file readable $netlist]} {
        brdyn::fail "no build/extracted/br_dand2_f1.spice; run tclsh brdyn.tcl views br_dand2_f1 first"
    }
    set folder [brdyn::fresh_folder chain4 extracted]
    kit_netlist
    foreach corner $corners {
        set static [static $corner [file join $folder $corner.static]]
        set run [file join $folder $corner.extracted]
        set vdd [dict get [brdyn::corner $corner] vdd]
        set control [join [list .control "set num_threads=1" "echo \"== point 0\"" \
            "tran 1p $chain4::stop 0 $step" {*}[chain_measures $vdd] .endc] \n]
        set deck [prepare $run $corner chain4_extracted.sp $control]
        brdyn::write_file [file join $run cell.inc] ".include $netlist\n"
        set text [brdyn::ngspice $run $deck]
        set names {eval_s x1_s y1_s x2_s y2_s x3_s y3_s x4_s y4_s}
        set result [lindex [domino_results $text 1 [brdyn::relative $run] $names] 0]
        if {[dict exists $result note]} {
            brdyn::fail "the extracted chain gave $corner: [dict get $result note]"
        }
        brdyn::say [format "%s: evaluate %.1f ps, precharge %.1f ps, static %.1f ps, ratio %.3f" $corner \
            [dict get $result eval_ps] [dict get $result precharge_ps] [dict get $static slower_ps] \
            [ratio $result $static]]
    }
    return 0
}

# One worker of a sweep: ngspice on a deck already written in its run folder.
proc chain4::command_session {folder deck} {
    brdyn::ngspice $folder [file join $folder $deck]
    return 0
}

proc chain4::main {argv} {
    set arguments [lassign $argv command]
    if {$command ni {sweep point compare extracted session}} {
        puts stderr [usage]
        return 2
    }
    return [brdyn::exit_status "chain4 $command" [list chain4::command_$command {*}$arguments]]
}

if {[info script] eq $::argv0} {
    exit [chain4::main $argv]
}
