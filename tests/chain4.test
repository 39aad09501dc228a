source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $repository benches chain4_sizing.tcl]

set static_log [brdyn::read_file [file join $repository tests cases chain4_static_ngspice.txt]]

# Swaps the two values of the static log's measures, so that the slower edge changes sides.
proc swapped_static {text} {
    regexp -line {^rise_s\s+=\s+(\S+)} $text -> rise
    regexp -line {^fall_s\s+=\s+(\S+)} $text -> fall
    return [string map [list $rise $fall $fall $rise] $text]
}

proc replace_line {text pattern line} {
    set lines [split $text \n]
    set found [lsearch -regexp $lines $pattern]
    if {$found < 0} {
        error "no line matches $pattern"
    }
    return [join [lreplace $lines $found $found {*}$line] \n]
}

# A domino result at one corner, with figures in ps and V.
proc result {eval precharge margin} {
    return [dict create eval_ps $eval precharge_ps $precharge share_v [expr {0.7 + $margin}] vm_v 0.7 \
        margin_v $margin]
}

# A swept row with the given gates and tt and ss ratios against a 300 ps static chain.
proc row {gates tt ss} {
    set row [dict create gates $gates corners {tt ss} shortfall ""]
    dict set row tt ratio $tt
    dict set row ss ratio $ss
    return $row
}

set static [dict create rise_ps 300.0 fall_ps 250.0 slower_ps 300.0]

# STATIC CHAIN

test chain4-static-rise-slower {the slower static delay is the rise when the rise is longer} -body {
    set result [chain4::static_result $static_log case]
    list [format %.1f [dict get $result rise_ps]] [format %.1f [dict get $result fall_ps]] \
        [format %.1f [dict get $result slower_ps]]
} -result {267.6 221.6 267.6}

test chain4-static-fall-slower {the slower static delay is the fall when the fall is longer} -body {
    set result [chain4::static_result [swapped_static $static_log] case]
    list [format %.1f [dict get $result rise_ps]] [format %.1f [dict get $result fall_ps]] \
        [format %.1f [dict get $result slower_ps]]
} -result {221.6 267.6 267.6}

test chain4-static-missing {a static log without its fall measure is refused} -body {
    chain4::static_result [replace_line $static_log {^fall_s\s} {}] case
} -returnCodes error -result {no measurement fall_s in case}

test chain4-static-failed {a static measure that ngspice could not take is refused} -body {
    chain4::static_result [replace_line $static_log {^rise_s\s} \
        [list { meas tran rise_s trig v(in) val=0.6 rise=1 targ v(s4) val=0.6 rise=1 failed!}]] case
} -returnCodes error -result {the static chain gave no rise_s in case}

test chain4-static-garbled {a garbled static measure is refused} -body {
    chain4::static_result [replace_line $static_log {^rise_s\s} [list {rise_s = 2.67x-10 targ= 1e-9}]] case
} -returnCodes error -result {unreadable measurement rise_s = 2.67x-10 in case}

test chain4-static-no-block {a log with no static block is refused} -body {
    chain4::static_result [replace_line $static_log {^== point static} {}] case
} -returnCodes error -result {no static chain result in case}

# DOMINO RESULTS

set domino_block [dict create eval_s 1.8e-10 x1_s 1.0e-10 y1_s 1.2e-10 x2_s 1.0e-10 y2_s 1.9e-10 \
    x3_s 1.0e-10 y3_s 1.1e-10 x4_s 1.0e-10 y4_s 1.5e-10 share_v 1.1 vm_v 0.7]

test chain4-domino-precharge {the precharge figure is the slowest X rise or Y fall of the chain} -body {
    set result [chain4::domino_result $domino_block case]
    list [format %.1f [dict get $result eval_ps]] [format %.1f [dict get $result precharge_ps]] \
        [format %.2f [dict get $result margin_v]]
} -result {180.0 190.0 0.40}

test chain4-domino-precharge-other {the slowest stage is found wherever it stands} -body {
    set block [dict merge $domino_block {y2_s 1.0e-10 x4_s 2.3e-10}]
    format %.1f [dict get [chain4::domino_result $block case] precharge_ps]
} -result 230.0

test chain4-domino-no-evaluate {a chain that does not evaluate is noted, not measured} -body {
    chain4::domino_result [dict replace $domino_block eval_s failed] case
} -result {note {no eval_s}}

test chain4-domino-missing {a point whose log lacks a measure is refused} -body {
    chain4::domino_result [dict remove $domino_block vm_v] case
} -returnCodes error -result {no measurement vm_v in case}

test chain4-domino-missing-point {a session that stops early is refused} -body {
    chain4::domino_results "== point 0\n[join [lmap {name value} $domino_block {string cat "$name = $value"}] \n]\n" \
        2 case
} -returnCodes error -result {no result for point 1 in case}

# RULES

test chain4-rule-ratio-met {a ratio of exactly 0.72 meets the rule} -body {
    chain4::shortfall [result 216.0 100.0 0.3] $static
} -result {}

test chain4-rule-ratio-past {a ratio just past 0.72 misses the rule} -body {
    chain4::shortfall [result 216.1 100.0 0.3] $static
} -result {ratio 0.720}

test chain4-rule-precharge {a precharge just longer than the evaluate misses the rule} -body {
    chain4::shortfall [result 200.0 200.1 0.3] $static
} -result {precharge slower than evaluate}

test chain4-rule-share {a share margin just under 0.2 V misses the rule} -body {
    list [chain4::shortfall [result 200.0 100.0 0.2] $static] [chain4::shortfall [result 200.0 100.0 0.199] $static]
} -result {{} {share margin 0.199 V}}

test chain4-rule-note {a point that did not evaluate misses the rule} -body {
    chain4::shortfall {note {no eval_s}} $static
} -result {no eval_s}

test chain4-rule-no-share {a cell without a share event is judged on ratio and precharge alone} -setup {
    chain4::select dor2
} -body {
    list [chain4::shortfall [dict create eval_ps 216.0 precharge_ps 100.0] $static] \
        [chain4::shortfall [dict create eval_ps 216.1 precharge_ps 216.2] $static]
} -cleanup {
    chain4::select dand2
} -result {{} {ratio 0.720, precharge slower than evaluate}}

test chain4-dor2-table {the dor2 table has a column for A and for B and none for the share margin} -setup {
    chain4::select dor2
    set file [file join $repository build test chain4_dor2.csv]
} -body {
    set row [dict merge [chain4::point {wa 1.44 wb 0.96 foot_ratio 1.0 wpre 0.9 wpout 2.24 wnout 0.15 lkeep 0.5}] \
        {corners {tt ss} shortfall "ss: ratio 0.730" tt {eval_ps 150.0 ratio 0.6 precharge_ps 140.0} ss {note {no eval_s}}}]
    chain4::write_csv [list $row] $file
    split [string trim [brdyn::read_file $file]] \n
} -cleanup {
    chain4::select dand2
} -result {wa,wb,wfoot,wpre,wpout,wnout,lkeep,na,nb,nfoot,npre,npout,nnout,gates,tt_eval_ps,tt_ratio,tt_precharge_ps,ss_eval_ps,ss_ratio,ss_precharge_ps,shortfall {1.44,0.96,1.44,0.9,2.24,0.15,0.5,2,1,2,1,2,1,6,150.0,0.600,140.0,no eval_s,,,"ss: ratio 0.730"}}

# SELECTION

test chain4-worst-ratio {the worse corner is found in either place} -body {
    list [chain4::worst_ratio [row 10 0.70 0.65]] [chain4::worst_ratio [row 10 0.65 0.70]]
} -result {0.70 0.70}

test chain4-choose-fewer-gates {the point of fewer gates is chosen in either order} -body {
    set small [row 9 0.71 0.70]
    set large [row 12 0.60 0.60]
    list [dict get [chain4::choose [list $small $large]] gates] [dict get [chain4::choose [list $large $small]] gates]
} -result {9 9}

test chain4-choose-lower-ratio {between equal gates the lower worst ratio is chosen in either order} -body {
    set first [row 10 0.69 0.71]
    set second [row 10 0.70 0.68]
    list [chain4::worst_ratio [chain4::choose [list $first $second]]] \
        [chain4::worst_ratio [chain4::choose [list $second $first]]]
} -result {0.70 0.70}

test chain4-choose-skips-misses {a point that misses a rule is never chosen} -body {
    set small [dict replace [row 8 0.60 0.60] shortfall "ss: ratio 0.730"]
    dict get [chain4::choose [list $small [row 12 0.70 0.70]]] gates
} -result 12

test chain4-choose-none {a sweep in which nothing meets the rules is an error} -body {
    chain4::choose [list [dict replace [row 8 0.6 0.6] shortfall "tt: ratio 0.800"]]
} -returnCodes error -result {no point of the sweep meets every rule}

# POINTS

test chain4-fingers {devices fold into fingers no wider than the template holds} -body {
    set point [chain4::point {wstack 2.4 foot_ratio 2.0 wpre 0.6 wpout 3.36 wnout 0.15 lkeep 0.5}]
    lmap key {nstack wfoot nfoot npre npout nnout gates} {dict get $point $key}
} -result {3 4.80 5 1 3 1 12}

test chain4-dbuf-rows {the wider row gives the gates of br_dbuf_f1, the nMOS row or the pMOS row} -body {
    set nmos [chain4::point {wstack 1.92 foot_ratio 2.0 wpre 0.9 wpout 1.12 wnout 0.15 lkeep 0.5} dbuf]
    set pmos [chain4::point {wstack 0.74 foot_ratio 1.0 wpre 1.5 wpout 3.36 wnout 0.15 lkeep 0.5} dbuf]
    list [lmap key {nstack nfoot nnout gates} {dict get $nmos $key}] \
        [lmap key {nstack nfoot npre npout gates} {dict get $pmos $key}]
} -result {{2 4 1 7} {1 1 2 3 6}}

test chain4-dor2-foot {the foot of br_dor2_f1 follows the wider of A and B, in either place} -body {
    set wide_a [chain4::point {wa 1.92 wb 0.96 foot_ratio 1.5 wpre 0.9 wpout 1.12 wnout 0.15 lkeep 0.5} dor2]
    set wide_b [chain4::point {wa 0.96 wb 1.92 foot_ratio 1.5 wpre 0.9 wpout 1.12 wnout 0.15 lkeep 0.5} dor2]
    lmap point [list $wide_a $wide_b] {lmap key {na nb wfoot nfoot gates} {dict get $point $key}}
} -result {{2 1 2.88 3 7} {1 2 2.88 3 7}}

test chain4-dbuf-stages {the dbuf deck's br_dand2_f1 stages take the dand2 chain's chosen point} -setup {
    chain4::select dbuf
} -body {
    set lines [chain4::alterparams [chain4::point $chain4::chosen]]
    list [lsearch -inline $lines {alterparam and_wfoot=*}] [lsearch -inline $lines {alterparam and_nstack=*}] \
        [expr {[lsearch $lines {alterparam and_*}] < [lsearch $lines {alterparam wpre=*}]}]
} -cleanup {
    chain4::select dand2
} -result {{alterparam and_wfoot=3.84} {alterparam and_nstack=2} 1}

# WAVEFORMS

set ramp [dict create scale {0 1 2 3 4 5 6} v(a) {0 0 1 1 0 0 1} v(b) {1 1 1 0 0 1 1}]

test chain4-crossing-rise {a rising crossing is interpolated between samples} -body {
    chain4::crossing [dict get $ramp scale] [dict get $ramp v(a)] 0.25 rise 1
} -result 1.25

test chain4-crossing-sense {the falling and the second rising crossing are told apart} -body {
    list [chain4::crossing [dict get $ramp scale] [dict get $ramp v(a)] 0.5 fall 1] \
        [chain4::crossing [dict get $ramp scale] [dict get $ramp v(a)] 0.5 rise 2]
} -result {3.5 5.5}

test chain4-crossing-none {a waveform that never crosses is an error} -body {
    chain4::crossing [dict get $ramp scale] [dict get $ramp v(b)] 0.5 rise 2
} -returnCodes error -result {no rise crossing of 0.500 V}

test chain4-wave-delay {a delay runs from one edge to the next edge of the other waveform} -body {
    list [chain4::wave_delay $ramp v(a) rise 0.5 1 v(b) fall 0.5] [chain4::wave_delay $ramp v(b) fall 0.5 1 v(a) fall 0.5]
} -result {1000000000000.0 1000000000000.0}

test chain4-wave-delay-swapped {the same edges in the other sense give another delay} -body {
    chain4::wave_delay $ramp v(a) rise 0.5 1 v(b) rise 0.5
} -result 3000000000000.0

test chain4-agree {two figures agree within 2% and not at twice or half} -body {
    list [chain4::agree 0.669 0.680 0.02] [chain4::agree 1.338 0.669 0.02] [chain4::agree 0.3345 0.669 0.02]
} -result {1 0 0}

test chain4-agree-floor {a small absolute difference agrees where the share alone would not} -body {
    list [chain4::agree 0.704 0.700 0 0.005] [chain4::agree 0.706 0.700 0 0.005] [chain4::agree 0.694 0.700 0 0.005]
} -result {1 0 0}

test chain4-waves-no-column {a waveform the file lacks is an error} -body {
    chain4::column $ramp v(c)
} -returnCodes error -result {no waveform v(c)}

test chain4-waves-garbled {a waveform file with a garbled value is refused} -setup {
    set file [file join $repository build test chain4_waves.txt]
    brdyn::write_file $file "time v(a)\n0 0\n1e-12 0.x\n2e-12 1\n"
} -body {
    chain4::read_waves $file
} -returnCodes error -match glob -result {unreadable value '0.x'*}

# COMMAND LINE

proc chain4_run {args} {
    global repository
    set status [catch {
        exec [info nameofexecutable] [file join $repository benches chain4_sizing.tcl] {*}$args < /dev/null 2>@1
    } output options]
    if {$status} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : -1}]
    }
    return [list $status $output]
}

test chain4-unknown-corner {a corner the limits do not name is refused} -body {
    chain4_run point nokit
} -match glob -result {1 {*chain4 point: unknown corner 'nokit' (the limits give tt, ss)*}}

test chain4-bad-workers {a worker count that is no number is refused} -body {
    chain4_run sweep -workers many
} -match glob -result {1 {chain4 sweep: usage: *}}

test chain4-unknown-command {an unknown command gives the usage} -body {
    chain4_run nokit
} -match glob -result {2 {usage: *}}

test chain4-unknown-chain {a chain the driver does not know is refused} -body {
    chain4_run point -chain dnand2
} -match glob -result {1 {*chain4 point: unknown chain 'dnand2' (the chains are dand2, dbuf, dor2)*}}

test chain4-bad-workers-chain {a worker count that is no number is refused after a chain too} -body {
    chain4_run sweep -chain dbuf -workers many
} -match glob -result {1 {chain4 sweep: usage: *}}

# CHOSEN POINT

# The schematic's devices as a dict name -> {w l ng}, in um.
proc schematic_sizes {file} {
    set sizes [dict create]
    foreach line [split [brdyn::read_file $file] \n] {
        if {[regexp {^(XM\w+)\s.*\sw=([0-9.]+)u\s+l=([0-9.]+)u\s+ng=(\d+)} $line -> name w l ng]} {
            dict set sizes $name [list $w $l $ng]
        }
    }
    return $sizes
}

# The devices of a chain's cell schematic that differ from its chosen point, or that the point lacks;
# stack maps each stack device to its width key.
proc chosen_differences {chain stack} {
    global repository
    set point [chain4::point [chain4::setting chosen $chain] $chain]
    set cell [chain4::setting cell $chain]
    set sizes [schematic_sizes [file join $repository cells $cell $cell.spice]]
    set wanted [dict create \
        XMPRE [list [dict get $point wpre] 0.13 [dict get $point npre]] \
        XMKEEP [list 0.15 [dict get $point lkeep] 1] \
        XMFOOT [list [dict get $point wfoot] 0.13 [dict get $point nfoot]] \
        XMPOUT [list [dict get $point wpout] 0.13 [dict get $point npout]] \
        XMNOUT [list [dict get $point wnout] 0.13 [dict get $point nnout]]]
    dict for {name key} $stack {
        dict set wanted $name [list [dict get $point $key] 0.13 [dict get $point [chain4::finger_key $key]]]
    }
    set differences {}
    dict for {name size} $wanted {
        if {![dict exists $sizes $name]} {
            lappend differences "$name missing"
            continue
        }
        foreach want $size have [dict get $sizes $name] {
            if {abs($want - $have) > 1e-6} {
                lappend differences "$name [dict get $sizes $name], not $size"
                break
            }
        }
    }
    foreach name [dict keys $sizes] {
        if {![dict exists $wanted $name]} {
            lappend differences "$name not in the point"
        }
    }
    return $differences
}

test chain4-schematic-sizes {the schematic of br_dand2_f1 carries the chosen point} -body {
    chosen_differences dand2 {XMA wstack XMB wstack}
} -result {}

test chain4-dbuf-schematic-sizes {the schematic of br_dbuf_f1 carries the dbuf chain's chosen point} -body {
    chosen_differences dbuf {XMA wstack}
} -result {}

test chain4-dor2-schematic-sizes {the schematic of br_dor2_f1 carries the dor2 chain's chosen point} -body {
    chosen_differences dor2 {XMA wa XMB wb}
} -result {}

test chain4-chosen-point {the chosen point meets every rule at tt and ss, and a second simulation agrees} -body {
    lassign [chain4_run compare] status output
    list $status [regexp -all -line {^(tt|ss): \w+ \S+ by \.meas, \S+ from the waveforms$} $output] $output
} -match glob -result {0 8 *}

test chain4-dbuf-chosen-point {the dbuf chain's chosen point meets every rule at tt and ss, and a second simulation agrees} -body {
    lassign [chain4_run compare -chain dbuf] status output
    list $status [regexp -all -line {^(tt|ss): \w+ \S+ by \.meas, \S+ from the waveforms$} $output] $output
} -match glob -result {0 4 *}

test chain4-dor2-chosen-point {the dor2 chain's chosen point meets every rule at tt and ss, and a second simulation agrees} -body {
    lassign [chain4_run compare -chain dor2] status output
    list $status [regexp -all -line {^(tt|ss): \w+ \S+ by \.meas, \S+ from the waveforms$} $output] $output
} -match glob -result {0 4 *}

cleanupTests
