package require tcltest
namespace import ::tcltest::*

set repository [file dirname [file dirname [file normalize [info script]]]]
source [file join $repository tcl brdyn.tcl]
source [file join $repository tcl views.tcl]
source [file join $repository tcl commands.tcl]

# CASES

# A test input of ours under tests/cases.
proc case {name} {
    global repository
    return [file join $repository tests cases $name]
}

# SCRATCH COPIES

# A copy of the product files under build/test, so that a test can damage it.
proc scratch {name} {
    global repository
    set copy [file join $repository build test $name]
    file delete -force $copy
    file mkdir $copy
    foreach part {brdyn.tcl tcl klayout signoff cells lef tests} {
        file copy [file join $repository $part] $copy
    }
    return $copy
}

# Runs brdyn in a folder; returns the exit status and everything printed.
proc brdyn_in {folder args} {
    set here [pwd]
    cd $folder
    set status [catch {exec [info nameofexecutable] brdyn.tcl {*}$args < /dev/null 2>@1} output options]
    cd $here
    if {$status} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : -1}]
    }
    return [list $status $output]
}

# Changes one whole line of the copy's layout of a cell, or removes it where to is empty; a line that
# is not there exactly once is an error, so a redrawn cell cannot leave the case testing nothing.
proc edit_layout {copy from to {cell br_hsinv_1}} {
    set file [file join $copy cells $cell $cell.mag]
    set lines [split [brdyn::read_file $file] \n]
    set found [lsearch -all -exact $lines $from]
    if {[llength $found] != 1} {
        error "$cell.mag holds '$from' [llength $found] times"
    }
    set lines [lreplace $lines $found $found {*}[expr {$to eq "" ? {} : [list $to]}]]
    brdyn::write_file $file [join $lines \n]
}

# Applies one of the planted fault patches to the copy.
proc plant {copy patch} {
    global repository
    set here [pwd]
    cd $copy
    try {
        exec patch -p1 --quiet < [file join $repository tests faults $patch]
    } finally {
        cd $here
    }
}

# A folder of links to every tool on PATH but the ones named.
proc path_without {folder tools} {
    file mkdir $folder
    foreach tool {klayout magic signoff timeout nproc netgen} {
        if {$tool in $tools} {
            continue
        }
        set found [auto_execok $tool]
        if {$found ne ""} {
            file link -symbolic [file join $folder $tool] [lindex $found 0]
        }
    }
    return $folder
}
