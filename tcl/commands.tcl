namespace eval brdyn {
    variable output
    variable status
    variable running 0
}

# PARALLEL JOBS

proc brdyn::workers {} {
    if {[catch {exec nproc} cores] || ![string is integer -strict $cores]} {
        return 1
    }
    return $cores
}

proc brdyn::job_output {name channel} {
    variable output
    variable status
    variable running
    if {[gets $channel line] >= 0} {
        append output($name) $line \n
        return
    }
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set status($name) 0
    if {[catch {close $channel} message options]} {
        set code [dict get $options -errorcode]
        set status($name) [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : 1}]
    }
    incr running -1
}

# Runs the jobs (a dict name -> command line), at most limit at once; returns name -> {status output}.
proc brdyn::parallel {jobs limit} {
    variable output
    variable status
    variable running
    array unset output
    array unset status
    set queue [dict keys $jobs]

    # an error in a job's handler would leave vwait waiting for ever
    interp bgerror {} [list apply {{message options} {
        puts stderr "brdyn: $message"
        exit 1
    }}]
    while {[llength $queue] > 0 || $running > 0} {
        while {$running < $limit && [llength $queue] > 0} {
            set queue [lassign $queue name]
            set channel [open |[concat [dict get $jobs $name] [list 2>@1]] r]
            fconfigure $channel -blocking 0 -buffering line
            set output($name) ""
            fileevent $channel readable [list brdyn::job_output $name $channel]
            incr running
        }
        vwait brdyn::running
    }

    set results [dict create]
    foreach name [dict keys $jobs] {
        dict set results $name [list $status($name) $output($name)]
    }
    return $results
}

# ALL

# Runs one command line per job and fails naming every job that failed.
proc brdyn::run_jobs {what jobs} {
    set failed {}
    dict for {name result} [parallel $jobs [workers]] {
        lassign $result status output
        puts -nonewline $output
        if {$status != 0} {
            lappend failed $name
        }
    }
    if {[llength $failed] > 0} {
        fail "$what failed for [join $failed {, }]"
    }
}

# Views of every listed cell, then char of every cell at every corner, one process and one run
# folder a job; the Liberty and Verilog are assembled once all jobs are done, and the block is built
# from them.
proc brdyn::command_all {} {
    set cells [library_cells]
    file delete -force [path build char summary]
    template
    set start [clock milliseconds]
    set tclsh [info nameofexecutable]

    set jobs [dict create]
    foreach cell $cells {
        dict set jobs $cell [list $tclsh [path brdyn.tcl] views $cell]
    }
    run_jobs views $jobs

    set corners [dict keys [corners]]
    set jobs [dict create]
    foreach cell $cells {
        foreach corner $corners {
            dict set jobs "$cell $corner" [list $tclsh [path brdyn.tcl] char $cell -corners $corner -assemble 0]
        }
    }
    run_jobs char $jobs
    foreach corner $corners {
        assemble_library $corner
    }
    write_verilog
    char_summary $cells $corners
    block_flow

    set seconds [format %.1f [expr {([clock milliseconds] - $start) / 1000.0}]]
    say "all: views and char of [llength $cells] cells at [join $corners {, }] and the block in $seconds s\
        with [workers] workers"
    return 0
}

# Transients and ngspice seconds of each corner, summed over the cells, for CI's stage table.
proc brdyn::char_summary {cells corners} {
    set lines {}
    foreach corner $corners {
        set transients 0
        set seconds 0.0
        foreach cell $cells {
            set file [file join [char_folder $cell $corner] count]
            if {![file readable $file]
                    || ![regexp {^transients (\d+) seconds ([\d.]+)$} [string trim [read_file $file]] -> count time]} {
                fail "no count of char $cell $corner in [relative $file]"
            }
            incr transients $count
            set seconds [expr {$seconds + $time}]
        }
        lappend lines [format "%s %d %.1f" $corner $transients $seconds]
    }
    write_file [path build char summary] [join $lines \n]\n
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

# Each test file runs in its own tclsh, as many at once as there are cores; a file that crashes or
# prints no totals counts as a failure. A failing test named in tests/known_misses is counted apart and
# does not fail the run; a test named there that did not fail does.
proc brdyn::command_test {} {
    set files [lsort [glob -nocomplain -directory [path tests] *.test]]
    if {[llength $files] == 0} {
        fail "no test files under tests/"
    }
    set misses [known_misses]
    set passed 0
    set failed 0
    set skipped 0
    set broken {}
    set failing {}
    set jobs [dict create]
    foreach file $files {
        dict set jobs [file tail $file] [list [info nameofexecutable] $file]
    }
    set results [parallel $jobs [workers]]
    foreach file $files {
        set name [file tail $file]
        set text [lindex [dict get $results $name] 1]
        write_file [path build test [file rootname $name].log] $text
        puts -nonewline $text
        if {![regexp -line {^\S+:\s+Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} \
                $text -> total pass skip miss]} {
            lappend broken $name
            continue
        }
        incr passed $pass
        incr failed $miss
        incr skipped $skip
        foreach {line test} [regexp -all -inline -line {^==== (\S+) FAILED$} $text] {
            lappend failing $test
        }
    }
    foreach name $broken {
        puts "test file $name printed no totals"
        incr failed
    }
    set known 0
    dict for {test reason} $misses {
        if {$test in $failing} {
            puts "known miss $test: $reason"
            incr known
            incr failed -1
        } else {
            puts "known miss $test did not fail; take it off tests/known_misses"
            incr failed
        }
    }
    puts "$passed passed, $failed failed, $skipped skipped, $known known misses"
    return [expr {$failed > 0}]
}

# tests/known_misses: a test name and the reason it fails, one a line; # starts a comment.
proc brdyn::known_misses {} {
    set file [path tests known_misses]
    set misses [dict create]
    if {![file exists $file]} {
        return $misses
    }
    foreach line [split [read_file $file] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {![regexp {^(\S+)\s+(\S.*)$} $line -> test reason]} {
            fail "tests/known_misses: '$line' has no reason"
        }
        dict set misses $test $reason
    }
    return $misses
}
