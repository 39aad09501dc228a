namespace eval brdyn {
    variable output
    variable status
    variable running 0
}

# ALL

proc brdyn::workers {} {
    if {[catch {exec nproc} cores] || ![string is integer -strict $cores]} {
        return 1
    }
    return $cores
}

proc brdyn::job_output {cell channel} {
    variable output
    variable status
    variable running
    if {[gets $channel line] >= 0} {
        append output($cell) $line \n
        return
    }
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set status($cell) 0
    if {[catch {close $channel} message options]} {
        set code [dict get $options -errorcode]
        set status($cell) [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : 1}]
    }
    incr running -1
}

# Views of every listed cell, one process and one run folder a cell.
proc brdyn::command_all {} {
    variable output
    variable status
    variable running
    set cells [library_cells]
    template
    set start [clock milliseconds]
    array unset output
    array unset status
    set queue $cells
    set limit [workers]
    set tclsh [info nameofexecutable]

    # an error in a job's handler would leave vwait waiting for ever
    interp bgerror {} [list apply {{message options} {
        puts stderr "brdyn all: $message"
        exit 1
    }}]
    while {[llength $queue] > 0 || $running > 0} {
        while {$running < $limit && [llength $queue] > 0} {
            set queue [lassign $queue cell]
            set channel [open |[list $tclsh [path brdyn.tcl] views $cell 2>@1] r]
            fconfigure $channel -blocking 0 -buffering line
            set output($cell) ""
            fileevent $channel readable [list brdyn::job_output $cell $channel]
            incr running
        }
        vwait brdyn::running
    }

    set failed {}
    foreach cell $cells {
        puts -nonewline $output($cell)
        if {$status($cell) != 0} {
            lappend failed $cell
        }
    }
    set seconds [format %.1f [expr {([clock milliseconds] - $start) / 1000.0}]]
    if {[llength $failed] > 0} {
        fail "views failed for [join $failed {, }]"
    }
    say "all: views of [llength $cells] cells in $seconds s with $limit workers"
    return 0
}

# CHECK

# The configuration cut down to one cell: [library] lists it alone and other cells' [[cell]] tables go.
proc brdyn::cell_config {cell} {
    variable config
    set tables [list {}]
    foreach line [split [read_file [path $config]] \n] {
        if {[regexp {^\s*\[} $line]} {
            lappend tables {}
        }
        if {[regexp {^cells\s*=} $line]} {
            set line "cells = \[\"$cell\"\]"
        }
        lset tables end [concat [lindex $tables end] [list $line]]
    }
    set kept {}
    foreach table $tables {
        if {[regexp {^\s*\[\[cell\]\]} [lindex $table 0]]
                && [regexp -line {^\s*name\s*=\s*"([^"]*)"} [join $table \n] -> name] && $name ne $cell} {
            continue
        }
        lappend kept {*}$table
    }
    return [join $kept \n]
}

proc brdyn::command_check {cell} {
    known_cell $cell
    set folder [fresh_folder check $cell]
    set file [file join $folder brdyn.toml]
    write_file $file [cell_config $cell]
    with_folder [path] {
        set status [catch {
            exec [tool signoff] run [relative $file] --only drc,lvs --out [relative $folder/signoff] \
                < /dev/null >@ stdout 2>@ stderr
        }]
    }
    if {$status} {
        fail "signoff did not pass drc and lvs for $cell"
    }
    return 0
}

# PUBLISH

proc brdyn::command_publish {} {
    set copied 0
    foreach {from pattern to} {lef *.lef lef lib *.lib lib verilog *.v verilog} {
        foreach file [glob -nocomplain -directory [path build $from] $pattern] {
            file mkdir [path $to]
            file copy -force $file [path $to [file tail $file]]
            say "publish: build/$from/[file tail $file] -> $to/[file tail $file]"
            incr copied
        }
    }
    if {$copied == 0} {
        fail "nothing built to publish under build/lef, build/lib or build/verilog"
    }
    return 0
}

# TEST

# Each test file runs in its own tclsh; a file that crashes or prints no totals counts as a failure.
proc brdyn::command_test {} {
    set files [lsort [glob -nocomplain -directory [path tests] *.test]]
    if {[llength $files] == 0} {
        fail "no test files under tests/"
    }
    set passed 0
    set failed 0
    set skipped 0
    set broken {}
    foreach file $files {
        set name [file tail $file]
        set log [path build test [file rootname $name].log]
        file mkdir [file dirname $log]
        catch {exec [info nameofexecutable] $file < /dev/null > $log 2>@1}
        set text [read_file $log]
        puts -nonewline $text
        if {![regexp -line {^\S+:\s+Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} \
                $text -> total pass skip miss]} {
            lappend broken $name
            continue
        }
        incr passed $pass
        incr failed $miss
        incr skipped $skip
    }
    foreach name $broken {
        puts "test file $name printed no totals"
        incr failed
    }
    puts "$passed passed, $failed failed, $skipped skipped"
    return [expr {$failed > 0}]
}
