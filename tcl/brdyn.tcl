package provide brdyn 0.1

namespace eval brdyn {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable config signoff/brdyn.toml
    variable commands {views check char block all publish test}
    variable magicrc {$PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc}

    # a hung tool fails the step; Magic and KLayout take seconds on a cell
    variable tool_seconds 600
}

proc brdyn::fail {message} {
    return -code error -errorcode {BRDYN FAIL} $message
}

proc brdyn::path {args} {
    variable root
    return [file join $root {*}$args]
}

proc brdyn::relative {file} {
    variable root
    set prefix $root/
    if {[string first $prefix $file] == 0} {
        return [string range $file [string length $prefix] end]
    }
    return $file
}

proc brdyn::say {message} {
    puts stdout $message
    flush stdout
}

# TOOLS

proc brdyn::tool {name} {
    set found [auto_execok $name]
    if {$found eq ""} {
        fail "$name not found on PATH"
    }
    return [lindex $found 0]
}

proc brdyn::pdk_file {pattern} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        fail "PDK_ROOT is not set"
    }
    set file [string map [list {$PDK_ROOT} $::env(PDK_ROOT)] $pattern]
    if {![file readable $file]} {
        fail "kit file $file is missing"
    }
    return $file
}

# Runs a tool with its output in a log; a non-zero exit, a kill or a time-out is an error.
proc brdyn::run {log args} {
    variable tool_seconds
    run_within $tool_seconds $log {*}$args
}

proc brdyn::run_within {seconds log args} {
    set command [list [tool timeout] $seconds {*}$args]
    set status [catch {exec {*}$command < /dev/null > $log 2>@1} result options]
    if {$status == 0} {
        return
    }

    # a run under GNU time (time -f FORMAT -o FILE program ...) is named by its program
    set program [lindex $args 0]
    if {[file tail $program] eq "time" && [lindex $args 1] eq "-f" && [lindex $args 3] eq "-o"} {
        set program [lindex $args 5]
    }
    set code [lindex [dict get $options -errorcode] 0]
    if {$code eq "CHILDSTATUS"} {
        set exit [lindex [dict get $options -errorcode] 2]
        if {$exit == 124} {
            fail "[file tail $program] timed out after $seconds s (log [relative $log])"
        }
        fail "[file tail $program] exited with status $exit (log [relative $log])"
    }
    fail "[file tail $program] failed: $result (log [relative $log])"
}

proc brdyn::read_file {file} {
    set channel [open $file r]
    set text [read $channel]
    close $channel
    return $text
}

proc brdyn::write_file {file text} {
    file mkdir [file dirname $file]
    set channel [open $file w]
    puts -nonewline $channel $text
    close $channel
}

proc brdyn::fresh_folder {args} {
    set folder [path build {*}$args]
    file delete -force $folder
    file mkdir $folder
    return $folder
}

# A finite number as ngspice and Liberty print it; nan and inf are not.
proc brdyn::is_number {value} {
    return [regexp {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$} $value]
}

# LIBRARY

proc brdyn::library_cells {} {
    variable config
    set file [path $config]
    if {![file readable $file]} {
        fail "no configuration $config"
    }
    set text [read_file $file]
    if {![regexp {\[library\][^\[]*?\ncells\s*=\s*\[([^\]]*)\]} $text -> list]} {
        fail "$config has no cells list under \[library\]"
    }
    set cells [regexp -all -inline {"[^"]*"} $list]
    return [lmap cell $cells {string trim $cell \"}]
}

proc brdyn::known_cell {cell} {
    if {$cell ni [library_cells]} {
        fail "unknown cell '$cell' (the library lists [join [library_cells] {, }])"
    }
}

proc brdyn::schematic_devices {cell} {
    set file [path cells $cell $cell.spice]
    if {![file readable $file]} {
        fail "no schematic cells/$cell/$cell.spice"
    }
    set count 0
    foreach line [split [read_file $file] \n] {
        if {![regexp -nocase {^[xm]\S*\s.*\s(sg13_lv_[np]mos)\s} "$line " -> model]} {
            continue
        }
        set fingers 1
        set multiple 1
        regexp -nocase {\sng=(\d+)} $line -> fingers
        regexp -nocase {\sm=(\d+)} $line -> multiple
        incr count [expr {$fingers * $multiple}]
    }
    if {$count == 0} {
        fail "schematic cells/$cell/$cell.spice has no sg13_lv device"
    }
    return $count
}

# Nets of the schematic's devices that are not ports of the cell.
proc brdyn::inner_nets {cell} {
    set file [path cells $cell $cell.spice]
    if {![file readable $file]} {
        fail "no schematic cells/$cell/$cell.spice"
    }
    set ports {}
    set nets {}
    foreach line [split [read_file $file] \n] {
        if {[regexp -nocase "^\\.subckt\\s+$cell\\s+(.*)$" $line -> ports]} {
            continue
        }
        if {[regexp -nocase {^[xm]\S*\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+sg13_lv_[np]mos\s} $line -> d g s b]} {
            lappend nets $d $g $s $b
        }
    }
    if {$ports eq ""} {
        fail "schematic cells/$cell/$cell.spice has no .subckt $cell"
    }
    set inner {}
    foreach net [lsort -unique $nets] {
        if {[lsearch -exact -nocase $ports $net] < 0} {
            lappend inner $net
        }
    }
    return $inner
}

# COMMANDS

proc brdyn::usage {} {
    variable commands
    return "usage: tclsh brdyn.tcl COMMAND \[CELL\] with COMMAND one of [join $commands {, }]"
}

proc brdyn::main {argv} {
    variable commands
    if {[llength $argv] == 0} {
        puts stderr [usage]
        return 2
    }
    set arguments [lassign $argv command]
    if {$command ni $commands} {
        puts stderr "brdyn: unknown command '$command'"
        puts stderr [usage]
        return 2
    }
    set wants [dict get {views 1 check 1 char 1 block 0 all 0 publish 0 test 0} $command]
    set given [llength $arguments]
    if {$command eq "char" && $given > 1} {
        set given 1
    }
    if {$given != $wants} {
        puts stderr "brdyn: $command takes [expr {$wants ? {one cell} : {no argument}}]"
        return 2
    }
    return [exit_status "brdyn $command" [list brdyn::command_$command {*}$arguments]]
}

# Runs a command proc and gives its exit status; a failure is printed after its label, and anything
# but a failure of ours with its stack.
proc brdyn::exit_status {label command} {
    if {[catch {uplevel #0 $command} message options]} {
        if {[dict get $options -errorcode] ne {BRDYN FAIL}} {
            puts stderr [dict get $options -errorinfo]
        }
        puts stderr "$label: $message"
        return 1
    }
    return $message
}
