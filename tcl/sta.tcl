# LIBRARIES

# The kit's Liberty and ours at a corner, the kit's read from the PDK and never from the platform.
proc brdyn::sta_libraries {corner} {
    set kit [kit_library $corner]
    set project [library_file $corner]
    if {![file readable $project]} {
        fail "Liberty $project is missing"
    }
    return [list $kit $project]
}

# LOGS
# A run prints each report after a line "== LABEL", so that a report that is missing shows as a
# missing section.

proc brdyn::sta_section {log label} {
    set start [string first "== $label\n" $log]
    if {$start < 0} {
        fail "OpenSTA printed no report $label"
    }
    set start [expr {$start + [string length "== $label\n"]}]

    # from the label's own line end, so that an empty section ends at once
    set end [string first "\n== " $log $start-1]
    if {$end < 0} {
        return [string range $log $start end]
    }
    return [string range $log $start $end-1]
}

# Warning and Error lines of a log.
proc brdyn::sta_complaints {log} {
    return [lsearch -all -inline -regexp [split $log \n] {^(Warning|Error)}]
}

# Startpoint, endpoint and slack of the one path in a report_checks section; the points are
# instances or ports, as OpenSTA names them there.
proc brdyn::sta_path {log label} {
    set text [sta_section $log $label]
    if {[string match "*No paths found*" $text]} {
        fail "$label: OpenSTA found no path"
    }
    set starts [regexp -all -inline -line {^Startpoint: (\S+) } $text]
    set ends [regexp -all -inline -line {^Endpoint: (\S+) } $text]
    set slacks [regexp -all -inline -line {^\s*(-?\d+\.\d+)\s+slack \((MET|VIOLATED)\)\s*$} $text]
    if {[llength $starts] != 2 || [llength $ends] != 2 || [llength $slacks] != 3} {
        fail "$label: cannot read one path with its slack from the report"
    }
    lassign $slacks match slack state
    if {($slack < 0) != ($state eq "VIOLATED")} {
        fail "$label: slack $slack reported as $state"
    }
    return [list [lindex $starts 1] [lindex $ends 1] $slack]
}

# Rows of a report_check_types -min_pulse_width section, as a dict "PIN PHASE" -> slack. A line that
# is neither a row nor part of the table heading is an error.
proc brdyn::sta_pulse_rows {log label} {
    set rows [dict create]
    foreach line [split [sta_section $log $label] \n] {
        set line [string trim $line]
        if {$line eq "" || [regexp {^-+$} $line] || [regexp {^Required\s+Actual$} $line]
                || [regexp {^Pin\s+Width\s+Width\s+Slack$} $line]} {
            continue
        }
        set number {(-?\d+\.\d+)}
        if {![regexp "^(\\S+) \\((high|low)\\)\\s+$number\\s+$number\\s+$number \\((MET|VIOLATED)\\)\$" \
                $line match pin phase required actual slack state]} {
            fail "$label: cannot read '$line'"
        }
        if {($slack < 0) != ($state eq "VIOLATED")} {
            fail "$label: slack $slack on $pin reported as $state"
        }
        dict set rows "$pin $phase" $slack
    }
    return $rows
}

# Rows of a report_checks -format end section, as a dict pin -> slack. A line that is neither a row
# nor part of the table heading is an error, and so is a table without a row.
proc brdyn::sta_endpoint_rows {log label} {
    set text [sta_section $log $label]
    if {[string match "*No paths found*" $text]} {
        fail "$label: OpenSTA found no path"
    }
    set rows [dict create]
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [regexp {^-+$} $line] || [regexp {^(max|min)_delay/(setup|hold) group \S+$} $line]
                || [regexp {^Required\s+Actual$} $line] || [regexp {^Endpoint\s+Delay\s+Delay\s+Slack$} $line]} {
            continue
        }
        set number {(-?\d+\.\d+)}
        if {![regexp "^(\\S+) \\(\[^()\]+\\)\\s+$number\\s+$number\\s+$number \\((MET|VIOLATED)\\)\$" \
                $line match pin required actual slack state]} {
            fail "$label: cannot read '$line'"
        }
        if {($slack < 0) != ($state eq "VIOLATED")} {
            fail "$label: slack $slack on $pin reported as $state"
        }
        if {[dict exists $rows $pin]} {
            fail "$label: $pin is listed twice"
        }
        dict set rows $pin $slack
    }
    if {[dict size $rows] == 0} {
        fail "$label: the table has no row"
    }
    return $rows
}

# The key of a dict whose value is least, with that value.
proc brdyn::least_entry {rows} {
    set least {}
    dict for {key value} $rows {
        if {$least eq "" || $value < [lindex $least 1]} {
            set least [list $key $value]
        }
    }
    if {$least eq ""} {
        fail "no value to take the least of"
    }
    return $least
}
