namespace eval brdyn {
    variable platform_name ihp-sg13g2
    variable route_script tcl/route_openroad.tcl

    # Two threads, as on the smallest CI machine, so that a run is routed alike and takes alike long
    # everywhere. detailed_route has no seed unless -or_seed is given, and it is left off.
    variable route_threads 2
    variable route_seconds 600

    # GRID, in nm
    # Metal2 tracks (0.42 um) meet the 0.48 um sites at seven phases in 3.36 um, and rows of 3.78 um
    # meet the Metal1 tracks (0.48 um) at eight offsets, 0.06 um apart.
    variable site 480
    variable row_height 3780
    variable metal1_pitch 480
    variable phase_period 3360
    variable phases 7
    variable offset_step 60
    variable margin 3360

    # kit cells abutting each placement of ours
    variable neighbours {left sg13g2_inv_1 right sg13g2_nand2_1}
}

# PLATFORM

proc brdyn::platform_folder {} {
    variable platform_name
    if {![info exists ::env(FLOW_HOME)] || $::env(FLOW_HOME) eq ""} {
        fail "FLOW_HOME is not set"
    }
    set folder [file join $::env(FLOW_HOME) platforms $platform_name]
    if {![file isdirectory $folder]} {
        fail "no OpenROAD platform $folder"
    }
    return $folder
}

proc brdyn::platform_file {name} {
    set file [file join [platform_folder] $name]
    if {![file readable $file]} {
        fail "platform file $file is missing"
    }
    return $file
}

# A variable of the platform's config.mk, set there as "export NAME ?= value".
proc brdyn::platform_setting {name} {
    set text [read_file [platform_file config.mk]]
    if {![regexp -line "^export\\s+$name\\s*\\??=\\s*(\\S.*?)\\s*$" $text -> value]} {
        fail "the platform's config.mk sets no $name"
    }
    return $value
}

# LEF

# A macro's size in nm and its pins split into signals and supplies, from a LEF read by lef_macros.
proc brdyn::lef_macro {macros file cell} {
    if {![dict exists $macros $cell]} {
        fail "[relative $file] holds no MACRO $cell"
    }
    set signals {}
    set supplies {}
    dict for {pin data} [dict get $macros $cell pins] {
        if {[dict get $data use] in {POWER GROUND}} {
            lappend supplies $pin
        } else {
            lappend signals $pin
        }
    }
    return [dict create size [dict get $macros $cell size] signals $signals supplies $supplies]
}

# our cells and the kit neighbours
proc brdyn::route_macros {} {
    variable neighbours
    set macros [dict create]
    foreach cell [library_cells] {
        set file [path lef $cell.lef]
        dict set macros $cell [lef_macro [lef_macros $file] $file $cell]
    }
    set file [platform_file lef/sg13g2_stdcell.lef]
    set kit [lef_macros $file]
    foreach cell [dict values $neighbours] {
        dict set macros $cell [lef_macro $kit $file $cell]
    }
    return $macros
}

# PLACEMENTS

proc brdyn::offset_label {offset} {
    return [format %dp%02d [expr {$offset / 1000}] [expr {$offset % 1000 / 10}]]
}

proc brdyn::placement_name {cell orient phase offset} {
    return ${cell}__${orient}__phase${phase}__offset[offset_label $offset]
}

# Cell, orientation, Metal2 phase and row offset (nm) from a placement's instance name, or "".
proc brdyn::placement_of {instance} {
    if {![regexp {^([A-Za-z0-9_]+?)__(N|FS|FN|S)__phase([0-6])__offset(\d)p(\d\d)$} $instance \
            -> cell orient phase whole hundredths]} {
        return ""
    }
    return [list $cell $orient $phase [expr {$whole * 1000 + [scan $hundredths %d] * 10}]]
}

# Rows in two stacks of eight, each row {name y orient}. Within a stack the rows alternate N and FS
# and share a rail with each neighbour. A row's offset steps by 0.42 um mod 0.48 from one row to the
# next, so a stack gives the N rows the even multiples of 0.06 um and the FS rows the odd ones. The
# second stack starts one row height above the top of the first, which swaps the two sets, so the
# sixteen rows hold every orientation with every offset. The empty row between the stacks keeps the
# VSS rails 3.34 um apart.
proc brdyn::route_rows {} {
    variable row_height
    variable metal1_pitch
    variable offset_step
    variable margin
    set rows {}
    set seen {}
    foreach stack {0 1} {
        set base [expr {$margin + $stack * 9 * $row_height}]
        for {set row 0} {$row < 8} {incr row} {
            set y [expr {$base + $row * $row_height}]
            set orient [expr {$row % 2 ? "FS" : "N"}]
            lappend rows [list ROW_[llength $rows] $y $orient]
            lappend seen "$orient [expr {$y % $metal1_pitch}]"
        }
    }
    if {[llength [lsort -unique $seen]] != 2 * $metal1_pitch / $offset_step} {
        fail "the route rows repeat an orientation and offset: [lsort $seen]"
    }
    return $rows
}

# One row's groups, each {cell flipped phase left_x cell_x right_x} with x from the row's start, and
# the row's length, all in nm. A cell is placed unflipped and flipped at each Metal2 phase. Each next
# group takes the phase that needs the fewest empty sites before it; the widths seldom divide by
# seven sites, so groups mostly abut.
proc brdyn::route_groups {macros} {
    variable site
    variable phases
    variable neighbours
    set sites [dict create]
    dict for {cell macro} $macros {
        set width [lindex [dict get $macro size] 0]
        if {$width % $site != 0} {
            fail "$cell is [expr {$width / 1000.0}] um wide, not a whole number of sites"
        }
        dict set sites $cell [expr {$width / $site}]
    }
    set left [dict get $sites [dict get $neighbours left]]
    set right [dict get $sites [dict get $neighbours right]]

    set groups {}
    set cursor 0
    foreach cell [library_cells] {
        set wanted {}
        foreach flipped {0 1} {
            for {set phase 0} {$phase < $phases} {incr phase} {
                lappend wanted [list $flipped $phase]
            }
        }
        while {[llength $wanted] > 0} {
            set best 0
            set least $phases
            for {set index 0} {$index < [llength $wanted]} {incr index} {
                set gap [expr {([lindex $wanted $index 1] - $cursor - $left) % $phases}]
                if {$gap < $least} {
                    set least $gap
                    set best $index
                }
            }
            lassign [lindex $wanted $best] flipped phase
            set wanted [lreplace $wanted $best $best]
            set start [expr {$cursor + $least}]
            set middle [expr {$start + $left}]
            set cursor [expr {$middle + [dict get $sites $cell]}]
            lappend groups [list $cell $flipped $phase \
                [expr {$start * $site}] [expr {$middle * $site}] [expr {$cursor * $site}]]
            set cursor [expr {$cursor + $right}]
        }
    }
    return [list $groups [expr {$cursor * $site}]]
}

# Every instance as {name master orient x y row} with the orientation in DEF terms. The rows start
# one phase period from the die's edge, so a site's phase is its index mod 7. The phase of a flipped
# cell is that of its lower left corner, where DEF places it.
proc brdyn::route_placements {macros} {
    variable margin
    variable phase_period
    variable site
    variable metal1_pitch
    variable neighbours
    lassign [route_groups $macros] groups length
    set placements {}
    foreach row [route_rows] {
        lassign $row name y orient
        set offset [expr {$y % $metal1_pitch}]
        set turned [dict get {N FN FS S} $orient]
        foreach group $groups {
            lassign $group cell flipped phase left_x cell_x right_x
            set own [expr {$flipped ? $turned : $orient}]
            set instance [placement_name $cell $own $phase $offset]
            set x [expr {$margin + $cell_x}]
            if {$x % $phase_period / $site != $phase} {
                fail "$instance lands at x = $x nm, not at its phase"
            }
            lappend placements [list $instance $cell $own $x $y $name]
            lappend placements [list left__$instance [dict get $neighbours left] $orient \
                [expr {$margin + $left_x}] $y $name]
            lappend placements [list right__$instance [dict get $neighbours right] $orient \
                [expr {$margin + $right_x}] $y $name]
        }
    }
    return [list $placements $length]
}

# NETLIST

# Each signal pin, ours and the neighbours', is wired to the same pin of its twin in the row across
# the shared VDD rail: same cell, phase and flip, mirrored in y. The net is a short vertical run that
# leaves the row over the rail, both its ends are pins that must be reached, and a cell with any
# number of pins fits, where wiring to kit cells or ports would run out of partners or cross the block.
proc brdyn::route_netlist {placements macros top} {
    set rows [dict create]
    foreach placement $placements {
        lassign $placement instance master orient x y row
        dict lappend rows $row $placement
    }
    set wires {}
    set cells {}
    foreach row [lsort -dictionary [dict keys $rows]] {
        set index [string range $row 4 end]
        set pair [expr {$index % 2 ? $index - 1 : $index}]
        set lower [dict get $rows ROW_$pair]
        set position 0
        foreach placement [dict get $rows $row] {
            lassign $placement instance master
            set base [lindex $lower $position 0]
            incr position
            set connections {}
            foreach pin [dict get $macros $master signals] {
                if {$index == $pair} {
                    lappend wires ${base}__$pin
                }
                lappend connections ".$pin\(${base}__$pin\)"
            }
            lappend cells "  $master $instance ([join $connections {, }]);"
        }
    }
    set lines [list "module $top ();"]
    foreach wire $wires {
        lappend lines "  wire $wire;"
    }
    lappend lines {*}$cells endmodule
    return [join $lines \n]\n
}

# FLOORPLAN

# die, rows and placements for OpenROAD, in nm
proc brdyn::route_floorplan {placements length} {
    variable margin
    variable row_height
    variable site
    set rows [route_rows]
    set top [expr {[lindex $rows end 1] + $row_height + $margin}]
    set lines [list [list set die_area [list 0 0 [expr {$length + 2 * $margin}] $top]]]
    set odb {N R0 FS MX FN MY S R180}
    set entries {}
    foreach row $rows {
        lassign $row name y orient
        lappend entries [list [list $name $margin $y [dict get $odb $orient] [expr {$length / $site}]]]
    }
    lappend lines "set rows {\n    [join $entries "\n    "]\n}"
    set entries {}
    foreach placement $placements {
        lassign $placement instance master orient x y
        lappend entries [list [list $instance [dict get $odb $orient] $x $y]]
    }
    lappend lines "set placements {\n    [join $entries "\n    "]\n}"
    return [join $lines \n]\n
}

# RUN

# settings.tcl of a run folder
proc brdyn::route_settings {top} {
    variable route_threads
    set lines [list \
        [list set platform [platform_folder]] \
        [list set tech_lef [platform_file lef/sg13g2_tech.lef]] \
        [list set kit_lef [platform_file lef/sg13g2_stdcell.lef]] \
        [list set lefs [our_lefs]] \
        [list set ours [library_cells]] \
        [list set netlist netlist.v] \
        [list set access_script [path tcl openroad_access.tcl]] \
        [list set top $top] \
        [list set threads $route_threads] \
        [list set ::env(MIN_ROUTING_LAYER) [platform_setting MIN_ROUTING_LAYER]] \
        [list set ::env(MAX_ROUTING_LAYER) [platform_setting MAX_ROUTING_LAYER]]]
    return [join $lines \n]\n
}

proc brdyn::our_lefs {} {
    set lefs {}
    foreach cell [library_cells] {
        set file [path lef $cell.lef]
        if {![file readable $file]} {
            fail "no LEF lef/$cell.lef"
        }
        lappend lefs $file
    }
    return $lefs
}

# Runs OpenROAD in a run folder and adds its seconds to build/route/summary under a name; returns the
# status and message of the run.
proc brdyn::openroad_run {folder name seconds} {
    variable route_script
    set start [clock milliseconds]
    set status [catch {
        with_folder $folder {
            run_within $seconds [file join $folder openroad.log] [tool openroad] -exit -no_init \
                [path $route_script]
        }
    } message]
    route_summary $name [expr {([clock milliseconds] - $start) / 1000.0}]
    return [list $status $message]
}

proc brdyn::route_summary {name seconds} {
    set file [path build route summary]
    set lines {}
    if {[file readable $file]} {
        foreach line [split [string trim [read_file $file]] \n] {
            if {$line ne "" && [lindex $line 0] ne $name} {
                lappend lines $line
            }
        }
    }
    lappend lines [format "%s %.1f" $name $seconds]
    write_file $file [join $lines \n]\n
}

# The routing test of rows: every listed cell at every phase, offset and orientation between kit
# cells, placed, pin-accessed and routed in one run under build/route/rows.
proc brdyn::route_rows_run {} {
    variable route_seconds
    tool openroad
    set macros [route_macros]
    set folder [fresh_folder route rows]
    lassign [route_placements $macros] placements length
    write_file [file join $folder netlist.v] [route_netlist $placements $macros brdyn_route]
    write_file [file join $folder floorplan.tcl] [route_floorplan $placements $length]
    write_file [file join $folder settings.tcl] [route_settings brdyn_route]
    lassign [openroad_run $folder rows $route_seconds] status message
    route_verdict $folder 1 $status $message
}

# The checker speaks first, since it names the pin; a failed run, a time-out say, is added to what it
# found, and fails the run on its own when the checker found nothing.
proc brdyn::route_verdict {folder coverage status message} {
    if {[catch {check_route $folder $coverage} found]} {
        fail [expr {$status ? "$found; $message" : $found}]
    }
    if {$status} {
        fail $message
    }
}

# CHECKS

# Placements named in an access report as instance -> {cell orient x y}.
proc brdyn::report_placements {access} {
    set placements [dict create]
    dict for {key entry} $access {
        dict set placements [lindex $key 0] [lrange $entry 0 3]
    }
    return $placements
}

# Cell, orientation, Metal2 phase and row offset of an instance, from the access report where it is
# there, else from its name, or "". A corner off the site grid has phase -1.
proc brdyn::instance_place {instance placements} {
    variable phase_period
    variable site
    variable metal1_pitch
    if {[dict exists $placements $instance]} {
        lassign [dict get $placements $instance] cell orient x y
        set shift [expr {$x % $phase_period}]
        set phase [expr {$shift % $site == 0 ? $shift / $site : -1}]
        return [list $cell $orient $phase [expr {$y % $metal1_pitch}]]
    }
    return [placement_of $instance]
}

proc brdyn::pin_words {instance pin placements} {
    set place [instance_place $instance $placements]
    if {$place eq ""} {
        return "pin $pin of instance $instance"
    }
    lassign $place cell orient phase offset
    set phase [expr {$phase < 0 ? "off the site grid" : "Metal2 phase $phase"}]
    return [format "%s pin %s in %s, %s, row offset %.2f um (instance %s)" \
        $cell $pin $orient $phase [expr {$offset / 1000.0}] $instance]
}

proc brdyn::counted {count noun} {
    return [expr {$count == 1 ? "1 $noun" : "$count ${noun}s"}]
}

# Faults {cell pin orient phase offset} summed up by cell and pin: the Metal2 phases of each
# orientation, then the row offsets. A phase of -1 stands for a corner off the site grid.
proc brdyn::fault_summary {faults} {
    variable metal1_pitch
    variable offset_step
    set groups [dict create]
    foreach fault $faults {
        lassign $fault cell pin orient phase offset
        dict lappend groups $cell/$pin [list $orient $phase $offset]
    }
    set parts {}
    dict for {key places} $groups {
        set orients {}
        foreach orient {N FS FN S} {
            set phases {}
            foreach place $places {
                if {[lindex $place 0] eq $orient} {
                    lappend phases [lindex $place 1]
                }
            }
            if {[llength $phases] > 0} {
                lappend orients "$orient at phases [join [lsort -unique -integer $phases] { }]"
            }
        }
        set offsets [lsort -unique -integer [lmap place $places {lindex $place 2}]]
        if {[llength $offsets] == $metal1_pitch / $offset_step} {
            set rows "every row offset"
        } else {
            set rows "row offsets [join [lmap offset $offsets {format %.2f [expr {$offset / 1000.0}]}] { }]"
        }
        lappend parts "$key in [counted [llength $places] placement]: [join $orients {, }]; $rows"
    }
    return [join $parts " / "]
}

proc brdyn::fail_pins {what found placements log} {
    set faults {}
    foreach item $found {
        lassign $item instance pin
        set place [instance_place $instance $placements]
        if {$place ne ""} {
            lassign $place cell orient phase offset
            lappend faults [list $cell $pin $orient $phase $offset]
        }
    }
    set message "$what for [counted [llength $found] pin] of ours, first [pin_words {*}[lindex $found 0] $placements]"
    if {[llength $faults] > 0} {
        append message "; by cell and pin: [fault_summary $faults]"
    }
    fail "$message ([relative $log])"
}

# The OpenROAD log: no DRT-0073, no other error, pin access and detailed routing both complete, and
# no violation left after the last iteration.
proc brdyn::check_route_log {log placements} {
    if {![file readable $log]} {
        fail "no OpenROAD log [relative $log]"
    }
    set text [read_file $log]
    set missing {}
    foreach {line instance pin} [regexp -all -inline -line \
            {^\[ERROR DRT-0073\] No access point for (\S+)/([^/\s.]+)(?: \(\S+\))?\.?$} $text] {
        lappend missing [list $instance $pin]
    }
    if {[llength $missing] > 0} {
        fail_pins "no access point (DRT-0073)" $missing $placements $log
    }
    if {[regexp -line {^(\[ERROR [^\]]+\]|Error:) .*$} $text error]} {
        fail "OpenROAD: $error ([relative $log])"
    }
    if {![regexp -line {^\[INFO DRT-0166\] Complete pin access\.$} $text]} {
        fail "the log ends before pin access is complete ([relative $log])"
    }
    set end [string first {[INFO DRT-0198] Complete detail routing.} $text]
    if {$end < 0} {
        fail "the log ends before detailed routing is complete ([relative $log])"
    }
    set counts [regexp -all -inline -line {^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.$} \
        [string range $text 0 $end]]
    if {[llength $counts] == 0} {
        fail "detailed routing printed no number of violations ([relative $log])"
    }
    set last [lindex $counts end]
    if {$last != 0} {
        fail "detailed routing ends with [counted $last violation] ([relative $log])"
    }
}

# The DRC report of detailed_route, which is empty when no violation is left.
proc brdyn::check_route_drc {report} {
    if {![file exists $report]} {
        fail "no DRC report [relative $report]"
    }
    set text [string trim [read_file $report]]
    if {$text eq ""} {
        return
    }
    set count [regexp -all -line {^\s*violation type:} $text]
    set first [join [lmap line [lrange [split $text \n] 0 2] {string trim $line}] " "]
    fail "the DRC report holds [counted $count violation], first '$first' ([relative $report])"
}

# An access report as {instance pin} -> {cell orient x y count}.
proc brdyn::route_access {report} {
    if {![file readable $report]} {
        fail "no access report [relative $report]"
    }
    set access [dict create]
    set number 0
    foreach line [split [read_file $report] \n] {
        incr number
        if {[string trim $line] eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {![regexp {^(\S+) (\S+) (N|FS|FN|S) (-?\d+) (-?\d+) (\S+) (\d+)$} $line \
                -> instance cell orient x y pin count]} {
            fail "[relative $report] line $number does not read: '$line'"
        }
        dict set access [list $instance $pin] [list $cell $orient $x $y $count]
    }
    if {[dict size $access] == 0} {
        fail "[relative $report] lists no pin"
    }
    return $access
}

# Instances of our cells in a netlist as instance -> {cell connections}, with connections a dict
# pin -> net where an empty net is an open pin.
proc brdyn::route_netlist_instances {netlist cells} {
    if {![file readable $netlist]} {
        fail "no netlist [relative $netlist]"
    }
    set text [regsub -all {//[^\n]*|/\*.*?\*/} [read_file $netlist] ""]
    if {![regexp {^\s*module\s} $text] || ![regexp {\sendmodule\s*$} $text]} {
        fail "[relative $netlist] is not one whole Verilog module"
    }
    set instances [dict create]
    foreach statement [split $text ";"] {
        set statement [string trim $statement]
        if {[lindex [split $statement] 0] ni $cells} {
            continue
        }
        if {![regexp {^(\S+)\s+(\\\S+|\S+)\s*\((.*)\)$} $statement -> cell instance body]} {
            fail "[relative $netlist]: '[string range $statement 0 79]' does not read"
        }
        set connections [dict create]
        foreach {match pin net} [regexp -all -inline {\.(\w+)\s*\(\s*([^()]*?)\s*\)} $body] {
            dict set connections $pin $net
        }
        dict set instances [string trimleft $instance \\] [list $cell $connections]
    }
    if {[dict size $instances] == 0} {
        fail "[relative $netlist] places no cell of ours"
    }
    return $instances
}

# Every signal pin of the LEF of every instance of ours: wired in the netlist, checked by the run and
# given a preferred access point.
proc brdyn::check_route_pins {instances access pins netlist report} {
    set placements [report_placements $access]
    foreach check {open unchecked inaccessible} {
        set found($check) {}
    }
    dict for {instance entry} $instances {
        lassign $entry cell connections
        foreach pin [dict get $pins $cell] {
            if {![dict exists $connections $pin] || [dict get $connections $pin] eq ""} {
                lappend found(open) [list $instance $pin]
            } elseif {![dict exists $access [list $instance $pin]]} {
                lappend found(unchecked) [list $instance $pin]
            } elseif {[lindex [dict get $access [list $instance $pin]] 4] == 0} {
                lappend found(inaccessible) [list $instance $pin]
            }
        }
    }
    if {[llength $found(open)] > 0} {
        fail_pins "the netlist leaves the pin open" $found(open) $placements $netlist
    }
    if {[llength $found(unchecked)] > 0} {
        fail_pins "the run did not check the pin" $found(unchecked) $placements $report
    }
    if {[llength $found(inaccessible)] > 0} {
        fail_pins "no preferred access point" $found(inaccessible) $placements $report
    }
}

# The routing test's netlist must place every cell in all four orientations at every Metal2 phase and
# row offset.
proc brdyn::check_route_coverage {instances cells netlist} {
    variable metal1_pitch
    variable offset_step
    variable phases
    set placed [dict create]
    foreach instance [dict keys $instances] {
        set placement [placement_of $instance]
        if {$placement ne ""} {
            dict set placed $placement 1
        }
    }
    set missing {}
    foreach cell $cells {
        foreach orient {N FS FN S} {
            for {set phase 0} {$phase < $phases} {incr phase} {
                for {set offset 0} {$offset < $metal1_pitch} {incr offset $offset_step} {
                    if {![dict exists $placed [list $cell $orient $phase $offset]]} {
                        lappend missing [placement_name $cell $orient $phase $offset]
                    }
                }
            }
        }
    }
    if {[llength $missing] > 0} {
        fail "[relative $netlist] lacks [counted [llength $missing] placement], first [lindex $missing 0]"
    }
}

# Each placement of the routing test must stand where its name says, or the coverage it claims is not
# the coverage it has.
proc brdyn::check_route_places {access report} {
    set placements [report_placements $access]
    dict for {instance entry} $placements {
        set named [placement_of $instance]
        if {$named eq ""} {
            continue
        }
        set placed [instance_place $instance $placements]
        if {$placed ne $named} {
            set words [lmap place [list $placed $named] {
                lassign $place cell orient phase offset
                format "%s, Metal2 phase %d, row offset %.2f um" $orient $phase [expr {$offset / 1000.0}]
            }]
            fail "$instance stands in [lindex $words 0] but is named for [lindex $words 1] ([relative $report])"
        }
    }
}

proc brdyn::route_pins {cells} {
    set pins [dict create]
    foreach cell $cells {
        set file [path lef $cell.lef]
        dict set pins $cell [dict get [lef_macro [lef_macros $file] $file $cell] signals]
    }
    return $pins
}

# A run folder passes only with a clean log, every pin of ours reached and an empty DRC report;
# coverage asks for every placement of the routing test as well.
proc brdyn::check_route {folder coverage {log openroad.log} {netlist netlist.v}} {
    set cells [library_cells]
    set log [file join $folder $log]
    set report [file join $folder access.rpt]
    set netlist [file join $folder $netlist]

    # the report's placements name the pins of an early DRT-0073
    set placements [dict create]
    if {[file readable $report] && ![catch {route_access $report} access]} {
        set placements [report_placements $access]
    }
    check_route_log $log $placements
    set access [route_access $report]
    set instances [route_netlist_instances $netlist $cells]
    if {$coverage} {
        check_route_coverage $instances $cells $netlist
        check_route_places $access $report
    }
    check_route_pins $instances $access [route_pins $cells] $netlist $report
    check_route_drc [file join $folder drc.rpt]
}
