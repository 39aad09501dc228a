#!/usr/bin/env tclsh
set benches [file dirname [file normalize [info script]]]
foreach part {brdyn views commands ngspice} {
    source [file join $benches .. tcl $part.tcl]
}

namespace eval chain4 {
    variable benches $::benches

    # CHAINS
    # Widths are in um. stack names the width of each stack device, the foot being foot_ratio times
    # the widest of them. fixed names a chain whose chosen point sizes the other stages of the deck,
    # under the given parameter prefix. share is "event" where the deck holds a share stage, or else
    # the reason that the cell has none. chosen is the point that the cell's schematic carries.
    variable chains {
        dand2 {
            title chain4
            cell br_dand2_f1
            folder {}
            deck chain4_domino.sp
            static chain4_static.sp
            kit {sg13g2_and2_1}
            stack {wstack wstack}
            fixed {}
            share event
            grid {
                wstack     {1.44 1.92 2.4 2.88}
                foot_ratio {1.0 1.5 2.0 2.5}
                wpre       {0.9 1.12 1.5}
                wpout      {1.12 2.24 3.36 4.0}
                wnout      {0.15 0.26 0.37}
                lkeep      {0.5 1.0}
            }
            chosen {wstack 1.92 foot_ratio 2.0 wpre 1.5 wpout 2.24 wnout 0.15 lkeep 0.5}
        }
        dbuf {
            title {chain4 dbuf}
            cell br_dbuf_f1
            folder dbuf
            deck chain4_dbuf.sp
            static chain4_static.sp
            kit {sg13g2_dllrq_1 sg13g2_and2_1}
            stack {wstack}
            fixed {dand2 and_}
            share {no share event, since A is the only device above the foot}
            grid {
                wstack     {0.74 0.96 1.44 1.92}
                foot_ratio {1.0 1.5 2.0}
                wpre       {0.9 1.12 1.5}
                wpout      {1.12 2.24 3.36}
                wnout      {0.15 0.26 0.37}
                lkeep      {0.5 1.0}
            }
            chosen {wstack 0.96 foot_ratio 2.0 wpre 0.9 wpout 2.24 wnout 0.15 lkeep 0.5}
        }
        dor2 {
            title {chain4 dor2}
            cell br_dor2_f1
            folder dor2
            deck chain4_dor2.sp
            static chain4_static_or2.sp
            kit {sg13g2_or2_1}
            stack {wa wb}
            fixed {}
            share {no share event, since A and B each reach from X to the foot alone}
            grid {
                wa         {0.96 1.44 1.92}
                wb         {0.96 1.44 1.92}
                foot_ratio {1.0 1.5 2.0}
                wpre       {0.9 1.12 1.5}
                wpout      {1.12 2.24 3.36}
                wnout      {0.15 0.26 0.37}
                lkeep      {0.5 1.0}
            }
            chosen {wa 0.96 wb 0.96 foot_ratio 1.0 wpre 0.9 wpout 2.24 wnout 0.15 lkeep 0.5}
        }
    }
    variable current dand2
    variable chosen [dict get $chains dand2 chosen]   ;# the selected chain's

    # widest finger that the template holds
    variable nmos_finger 0.96
    variable pmos_finger 1.12

    # SELECTION RULES
    # 0.72 leaves extraction room under the locked 0.8; 0.2 V leaves room over the locked share margin
    variable ratio_max 0.72
    variable share_min 0.2

    # TRANSIENT
    variable stop 4.9e-9
    variable step 5e-12
    variable second_step 1e-12
    variable share_from 4.0e-9

    # FIGURES OF A CORNER
    # format and legend
    variable figures {
        eval_ps      {%.1f {eval ps}}
        ratio        {%.3f ratio}
        precharge_ps {%.1f {precharge ps}}
        margin_v     {%.3f {margin V}}
        vm_v         {%.3f {VM V}}
    }
}

# CHAINS

proc chain4::select {name} {
    variable chains
    variable current
    variable chosen
    if {![dict exists $chains $name]} {
        brdyn::fail "unknown chain '$name' (the chains are [join [dict keys $chains] {, }])"
    }
    set current $name
    set chosen [dict get $chains $name chosen]
}

proc chain4::setting {key {chain ""}} {
    variable chains
    variable current
    return [dict get $chains [expr {$chain eq "" ? $current : $chain}] $key]
}

proc chain4::has_share {} {
    return [expr {[setting share] eq "event"}]
}

proc chain4::finger_key {width_key} {
    return n[string range $width_key 1 end]
}

proc chain4::width_keys {} {
    return [list {*}[lsort -unique [setting stack]] wfoot wpre wpout wnout lkeep]
}

proc chain4::finger_keys {} {
    return [list {*}[lmap key [lsort -unique [setting stack]] {finger_key $key}] nfoot npre npout nnout]
}

# The parameters that the deck takes from a point, in the order that alterparam sets them.
proc chain4::size_keys {{chain ""}} {
    set keys {wpre npre lkeep}
    foreach key [lsort -unique [setting stack $chain]] {
        lappend keys $key [finger_key $key]
    }
    return [concat $keys {wfoot nfoot wpout npout wnout nnout}]
}

proc chain4::figure_names {} {
    return [expr {[has_share] ? {eval_ps ratio precharge_ps margin_v vm_v} : {eval_ps ratio precharge_ps}}]
}

proc chain4::legend {} {
    variable figures
    return [join [lmap name [figure_names] {lindex [dict get $figures $name] 1}] {, }]
}

# POINTS

proc chain4::fingers {width most} {
    return [expr {max(1, int(ceil($width / $most - 1e-9)))}]
}

# A sweep point: the grid's values and the sizes and finger counts that the deck takes.
proc chain4::point {values {chain ""}} {
    variable nmos_finger
    variable pmos_finger
    set point $values
    set stack [setting stack $chain]
    set widest [tcl::mathfunc::max {*}[lmap key $stack {dict get $values $key}]]
    set wfoot [format %.2f [expr {$widest * [dict get $values foot_ratio]}]]
    dict set point wfoot $wfoot
    foreach key [lsort -unique $stack] {
        dict set point [finger_key $key] [fingers [dict get $values $key] $nmos_finger]
    }
    dict set point nfoot [fingers $wfoot $nmos_finger]
    dict set point npre [fingers [dict get $values wpre] $pmos_finger]
    dict set point npout [fingers [dict get $values wpout] $pmos_finger]
    dict set point nnout [fingers [dict get $values wnout] $nmos_finger]

    # the wider device row sets the cell's width, so it stands for area
    set nrow [expr {[dict get $point nfoot] + [dict get $point nnout]}]
    foreach key $stack {
        incr nrow [dict get $point [finger_key $key]]
    }
    set prow [expr {[dict get $point npre] + [dict get $point npout] + 1}]
    dict set point gates [expr {max($nrow, $prow)}]
    return $point
}

proc chain4::grid_points {} {
    set points [list {}]
    dict for {key values} [setting grid] {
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
    return [join [lmap key [width_keys] {dict get $point $key}] /]
}

# alterparam lines of a point, after those of the stages that another chain's chosen point sizes.
proc chain4::alterparams {point} {
    set lines {}
    set fixed [setting fixed]
    if {[llength $fixed] > 0} {
        lassign $fixed other prefix
        set sizes [point [setting chosen $other] $other]
        foreach key [size_keys $other] {
            lappend lines "alterparam $prefix$key=[dict get $sizes $key]"
        }
    }
    foreach key [size_keys] {
        lappend lines "alterparam $key=[dict get $point $key]"
    }
    return $lines
}

# RUN FOLDERS

proc chain4::folder {args} {
    return [brdyn::fresh_folder chain4 {*}[setting folder] {*}$args]
}

# Kit cells come from the kit's layout through signoff; a failure stops at its own cell's log.
proc chain4::kit_netlist {} {
    foreach cell [setting kit] {
        brdyn::extract $cell [brdyn::path build chain4 extract.log]
    }
}

proc chain4::prepare {folder corner deck control} {
    variable benches
    file delete -force $folder
    brdyn::spice_folder $folder $corner
    set includes [lmap cell [setting kit] {string cat ".include " [brdyn::path build extracted $cell.spice]}]
    brdyn::write_file [file join $folder kit.inc] "[join $includes \n]\n"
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
    set deck [prepare $folder $corner [setting static] [static_control [dict get $numbers vdd] $step]]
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

proc chain4::measure_names {} {
    set names {eval_s x1_s y1_s x2_s y2_s x3_s y3_s x4_s y4_s}
    return [expr {[has_share] ? [concat $names share_v vm_v] : $names}]
}

proc chain4::domino_control {points vdd step} {
    variable stop
    variable share_from
    set lines [list .control "set num_threads=1"]
    set index 0
    foreach point $points {
        lappend lines "echo \"== point $index\"" {*}[alterparams $point]
        lappend lines reset "tran 1p $stop 0 $step" {*}[chain_measures $vdd]
        if {[has_share]} {
            lappend lines "meas tran share_v min v(xs.x) from=$share_from to=$stop"
            lappend lines "dc vvm 0 $vdd 1m" "meas dc vm_v when v(vmo)=v(vmi)"
        }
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
        set deck [prepare $run $corner [setting deck] [domino_control $part [dict get $numbers vdd] $step]]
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
        lappend results {*}[domino_results [brdyn::read_file $log] $count [brdyn::relative $run] [measure_names]]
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
    if {[has_share] && [dict get $result margin_v] < $share_min} {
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
    set title [setting title]
    set rows [lmap point $points {dict merge $point [dict create corners $corners shortfall ""]}]
    foreach corner $corners {
        set static [static $corner [file join $folder $corner.static]]
        brdyn::say [format "%s %s: static chain rise %.1f ps, fall %.1f ps" $title $corner \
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
        brdyn::say "$title $corner: [llength $open] points simulated"
    }
    return $rows
}

proc chain4::corner_columns {row corner} {
    variable figures
    set names [figure_names]
    set empty [lrepeat [llength $names] ""]
    if {![dict exists $row $corner]} {
        return $empty
    }
    set result [dict get $row $corner]
    if {[dict exists $result note]} {
        return [lreplace $empty 0 0 [dict get $result note]]
    }
    return [lmap name $names {format [lindex [dict get $figures $name] 0] [dict get $result $name]}]
}

proc chain4::write_csv {rows file} {
    set corners [dict get [lindex $rows 0] corners]
    set keys [concat [width_keys] [finger_keys] gates]
    set header $keys
    foreach corner $corners {
        lappend header {*}[lmap name [figure_names] {string cat $corner _ $name}]
    }
    lappend header shortfall
    set lines [list [join $header ,]]
    foreach row $rows {
        set fields [lmap key $keys {dict get $row $key}]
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
    variable share_from
    set vdd [dict get [brdyn::corner $corner] vdd]
    set half [expr {$vdd / 2.0}]

    # static chain
    set run [file join $folder $corner.static_waves]
    brdyn::ngspice $run [prepare $run $corner [setting static] [waves_control waves.txt {v(in) v(s4)}]]
    set static [read_waves [file join $run waves.txt]]
    set rise [wave_delay $static v(in) rise $half 1 v(s4) rise $half]
    set fall [wave_delay $static v(in) fall $half 1 v(s4) fall $half]

    # domino chain, with the share event and switching point where the deck has them
    set run [file join $folder $corner.domino_waves]
    set vectors [expr {[has_share] ? {v(clk) v(xs.x)} : {v(clk)}}]
    foreach stage {1 2 3 4} {
        lappend vectors v(x$stage.x) v(y$stage)
    }
    set after [expr {[has_share] ? [list "dc vvm 0 $vdd 1m" "wrdata switching.txt v(vmi) v(vmo)"] : {}}]
    set control [waves_control waves.txt $vectors [concat [alterparams $point] reset] $after]
    brdyn::ngspice $run [prepare $run $corner [setting deck] $control]
    set domino [read_waves [file join $run waves.txt]]
    set eval [wave_delay $domino v(clk) rise $half 2 v(y4) rise $half]
    set precharge 0.0
    foreach stage {1 2 3 4} {
        set precharge [expr {max($precharge,
            [wave_delay $domino v(clk) fall $half 1 v(x$stage.x) rise [expr {0.9 * $vdd}]],
            [wave_delay $domino v(clk) fall $half 1 v(y$stage) fall [expr {0.1 * $vdd}]])}]
    }
    set result [dict create rise_ps $rise fall_ps $fall slower_ps [slower $rise $fall] eval_ps $eval \
        ratio [expr {$eval / [slower $rise $fall]}] precharge_ps $precharge]
    if {![has_share]} {
        return $result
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
    return [dict merge $result [dict create vm_v $vm margin_v [expr {$lowest - $vm}]]]
}

# Two figures agree when they differ by no more than the given share of the second, or the given
# absolute amount.
proc chain4::agree {value reference share {floor 0}} {
    set difference [expr {abs($value - $reference)}]
    return [expr {$difference <= $share * abs($reference) || $difference <= $floor}]
}

# COMMANDS

proc chain4::usage {} {
    variable chains
    return "usage: tclsh benches/chain4_sizing.tcl sweep \[-chain C\] \[-workers N\] | point \[-chain C\] \[CORNER ...\] | compare \[-chain C\] \[CORNER ...\] | extracted \[CORNER ...\], where C is [join [dict keys $chains] {, }] (dand2 if not given)"
}

# Takes the leading options that a command allows; -chain selects the chain. Returns the options given
# and the arguments left.
proc chain4::options {arguments allowed} {
    set given [dict create]
    while {[llength $arguments] >= 2 && [lindex $arguments 0] in $allowed} {
        set arguments [lassign $arguments option value]
        if {$option eq "-workers" && ![string is integer -strict $value]} {
            brdyn::fail [usage]
        }
        dict set given $option $value
    }
    if {[dict exists $given -chain]} {
        select [dict get $given -chain]
    }
    return [list $given $arguments]
}

proc chain4::corner_names {arguments} {
    return [expr {[llength $arguments] ? $arguments : [dict keys [brdyn::corners]]}]
}

proc chain4::command_sweep {args} {
    lassign [options $args {-chain -workers}] given rest
    if {[llength $rest] != 0} {
        brdyn::fail [usage]
    }
    set workers [expr {[dict exists $given -workers] ? [dict get $given -workers] : [brdyn::workers]}]
    set folder [folder sweep]
    kit_netlist
    if {![has_share]} {
        brdyn::say "[setting cell]: [setting share]"
    }
    set start [clock seconds]
    set points [grid_points]
    set rows [sweep $points [dict keys [brdyn::corners]] $workers $folder]
    write_csv $rows [file join $folder sweep.csv]
    set best [choose $rows]
    set met [llength [lsearch -all -exact [lmap row $rows {dict get $row shortfall}] ""]]
    brdyn::say "[setting title] sweep: [llength $points] points, $met meet every rule, [expr {[clock seconds] - $start}] s"
    brdyn::say "chosen: [label $best] um ([join [width_keys] /]), [dict get $best gates] gates"
    foreach corner [dict get $best corners] {
        brdyn::say "  $corner: [join [corner_columns $best $corner] { }] ([legend])"
    }
    brdyn::say "table: [brdyn::relative [file join $folder sweep.csv]]"
    return 0
}

# The chosen point's row at the given corners; a point that misses a rule is an error.
proc chain4::chosen_row {corners folder} {
    variable chosen
    kit_netlist
    if {![has_share]} {
        brdyn::say "[setting cell]: [setting share]"
    }
    set row [lindex [sweep [list [point $chosen]] $corners 1 $folder] 0]
    foreach corner $corners {
        brdyn::say "$corner: [join [corner_columns $row $corner] { }] ([legend])"
    }
    if {[dict get $row shortfall] ne ""} {
        brdyn::fail "the chosen point misses a rule: [dict get $row shortfall]"
    }
    return $row
}

proc chain4::command_point {args} {
    lassign [options $args -chain] given rest
    chosen_row [corner_names $rest] [folder point]
    return 0
}

# The chosen point by both simulations. Ratio and precharge must agree within 2%, the switching
# point within 5 mV and the share margin within 10 mV.
proc chain4::command_compare {args} {
    variable chosen
    lassign [options $args -chain] given rest
    set corners [corner_names $rest]
    set folder [folder compare]
    set row [chosen_row $corners $folder]
    set point [point $chosen]
    set checks {ratio 0.02 0 %.4f precharge_ps 0.02 0 %.1f}
    if {[has_share]} {
        lappend checks vm_v 0 0.005 %.4f margin_v 0 0.010 %.4f
    }
    set disagree {}
    foreach corner $corners {
        set first [dict get $row $corner]
        set second [waves $corner $point $folder]
        foreach {key share floor format} $checks {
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
    set corners [corner_names $args]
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
