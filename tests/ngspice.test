source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $repository tcl ngspice.tcl]

# Runs body with brdyn's root at a scratch copy whose locked limits were changed by the given map.
proc with_limits {name change body} {
    set copy [scratch $name]
    set file [file join $copy signoff brdyn.limits.toml]
    set text [brdyn::read_file $file]
    set changed [string map $change $text]
    if {$changed eq $text} {
        error "the change to the limits file found nothing to change"
    }
    brdyn::write_file $file $changed
    set saved $brdyn::root
    set brdyn::root $copy
    try {
        uplevel 1 $body
    } finally {
        set brdyn::root $saved
    }
}

# CORNERS

test corners-locked {the corners come from the locked limits} -body {
    brdyn::corners
} -result {tt {process tt vdd 1.2 temp 25} ss {process ss vdd 1.08 temp 125}}

test corners-unknown {a corner the limits do not name is refused} -body {
    brdyn::corner nokit
} -returnCodes error -result {unknown corner 'nokit' (the limits give tt, ss)}

test corners-no-vdd {a corner table without vdd is refused} -body {
    with_limits corners_no_vdd {"vdd = 1.08\n" ""} {brdyn::corners}
} -returnCodes error -result {a [[corner]] of signoff/brdyn.limits.toml has no vdd}

test corners-none {limits without a corner table are refused} -body {
    with_limits corners_none {{[[corner]]} {[[nocorner]]}} {brdyn::corners}
} -returnCodes error -result {signoff/brdyn.limits.toml has no [[corner]]}

# RUN FOLDERS

test spice-folder {a run folder gets the kit's .spiceinit and the corner's models, temperature and vdd} -body {
    set folder [file join $repository build test spice_folder]
    file delete -force $folder
    brdyn::spice_folder $folder ss
    set text [brdyn::read_file [file join $folder corner.inc]]
    list [file exists [file join $folder .spiceinit]] [regexp -line {^\.lib \S+/cornerMOSlv\.lib mos_ss$} $text] \
        [regexp -line {^\.temp 125$} $text] [regexp -line {^\.param vdd=1\.08$} $text]
} -result {1 1 1 1}

test count-transients {each tran line of a deck is counted into the file BRDYN_COUNT names} -setup {
    set file [file join $repository build test count.txt]
    file delete -force $file
    set saved [expr {[info exists ::env(BRDYN_COUNT)] ? $::env(BRDYN_COUNT) : ""}]
    set ::env(BRDYN_COUNT) $file
} -body {
    brdyn::count_transients "title\n.control\ntran 1p 1n\ndc v1 0 1 1m\n  tran 1p 2n 0 5p\n.endc\n"
    brdyn::count_transients ".control\ntran 1p 1n\n.endc\n"
    brdyn::read_file $file
} -cleanup {
    set ::env(BRDYN_COUNT) $saved
} -result "2\n1\n"

# MEASUREMENTS

set log {Circuit: test
== point 0
delay_s             =  1.887799e-10 targ=  4.198780e-09 trig=  4.010000e-09
Error: measure  slew_s  trig(TARG) : out of interval
 meas tran slew_s trig v(a) val=0.6 fall=1 targ v(y) val=5 fall=1 failed!
== point 1
delay_s             =  2.5e-10 targ=  4.198780e-09 trig=  4.010000e-09
slew_s              =  nan
}

test measures-blocks {measures are split by point, and a measure ngspice failed is marked} -body {
    brdyn::measure_blocks $log
} -result {0 {delay_s 1.887799e-10 slew_s failed} 1 {delay_s 2.5e-10 slew_s nan}}

test measured-number {a number is returned as printed} -body {
    brdyn::measured [dict get [brdyn::measure_blocks $log] 0] delay_s case
} -result 1.887799e-10

test measured-failed {a failed measure is returned as failed} -body {
    brdyn::measured [dict get [brdyn::measure_blocks $log] 0] slew_s case
} -result failed

test measured-garbled {a value that is no number is refused} -body {
    brdyn::measured [dict get [brdyn::measure_blocks $log] 1] slew_s case
} -returnCodes error -result {unreadable measurement slew_s = nan in case}

test measured-missing {a measure absent from the log is refused} -body {
    brdyn::measured [dict get [brdyn::measure_blocks $log] 1] rise_s case
} -returnCodes error -result {no measurement rise_s in case}

test ngspice-missing {a missing ngspice is named} -setup {
    set saved $::env(PATH)
    file delete -force [file join $repository build test no_ngspice]
    set ::env(PATH) [path_without [file join $repository build test no_ngspice] ngspice]
    array unset ::auto_execs
} -body {
    set folder [file join $repository build test no_ngspice_run]
    file mkdir $folder
    brdyn::write_file [file join $folder deck.sp] "title\n.end\n"
    brdyn::ngspice $folder [file join $folder deck.sp]
} -cleanup {
    set ::env(PATH) $saved
    array unset ::auto_execs
} -returnCodes error -result {ngspice not found on PATH}

cleanupTests
