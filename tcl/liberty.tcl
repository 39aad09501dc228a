namespace eval brdyn {
    variable liberty_delay_tables {cell_rise cell_fall}

    # space, line continuations, C comments and stray semicolons between statements
    variable liberty_blank {\A(?:\s|\\\n|;|/\*[^*]*\*+(?:[^/*][^*]*\*+)*/)*}
}

# GROUPS

proc brdyn::liberty_text {file} {
    if {![file readable $file]} {
        fail "no Liberty [relative $file]"
    }
    return [read_file $file]
}

# Index of the brace that closes the one at open, or -1; braces in strings and comments do not count.
proc brdyn::liberty_close {text open} {
    set depth 0
    set at $open
    while {[regexp -indices -start $at {[{}"]|/\*} $text found]} {
        set start [lindex $found 0]
        switch -- [string index $text $start] {
            "\{" {
                incr depth
                set at [expr {$start + 1}]
            }
            "\}" {
                incr depth -1
                if {$depth == 0} {
                    return $start
                }
                set at [expr {$start + 1}]
            }
            "\"" {
                set end [string first "\"" $text [expr {$start + 1}]]
                if {$end < 0} {
                    return -1
                }
                set at [expr {$end + 1}]
            }
            default {
                set end [string first */ $text [expr {$start + 2}]]
                if {$end < 0} {
                    return -1
                }
                set at [expr {$end + 2}]
            }
        }
    }
    return -1
}

# Top-level statements of a group body, each {type name arguments body} with type attribute, complex or
# group. An attribute's arguments are its value without quotes.
proc brdyn::liberty_statements {text} {
    variable liberty_blank
    set statements {}
    set length [string length $text]
    set at 0
    while {1} {
        regexp -indices -start $at $liberty_blank $text skipped
        set at [expr {[lindex $skipped 1] + 1}]
        if {$at >= $length} {
            return $statements
        }

        if {[regexp -indices -start $at {\A([A-Za-z_][\w.]*)\s*:\s*("[^"]*"|[^;"\n]*)} $text \
                found name value]} {
            set value [string trim [string range $text {*}$value]]
            lappend statements [list attribute [string range $text {*}$name] [string trim $value \"] {}]
            set at [expr {[lindex $found 1] + 1}]
            continue
        }

        if {![regexp -indices -start $at {\A([A-Za-z_][\w.]*)\s*\(((?:[^()"]|"[^"]*")*)\)\s*(\{?)} $text \
                found name arguments brace]} {
            set near [string trim [string range $text $at [expr {$at + 40}]]]
            fail "cannot read Liberty near '[lindex [split $near \n] 0]'"
        }
        set name [string range $text {*}$name]
        set arguments [string range $text {*}$arguments]
        if {[lindex $brace 1] < [lindex $brace 0]} {
            lappend statements [list complex $name $arguments {}]
            set at [expr {[lindex $found 1] + 1}]
            continue
        }
        set open [lindex $brace 0]
        set close [liberty_close $text $open]
        if {$close < 0} {
            fail "Liberty group $name ($arguments) has no closing brace"
        }
        lappend statements [list group $name $arguments [string range $text $open+1 $close-1]]
        set at [expr {$close + 1}]
    }
}

# Groups of one type at the top level of a body, as a list of {arguments body}.
proc brdyn::liberty_groups {body type} {
    set groups {}
    foreach statement [liberty_statements $body] {
        lassign $statement kind name arguments inner
        if {$kind eq "group" && $name eq $type} {
            lappend groups [list $arguments $inner]
        }
    }
    return $groups
}

# Simple attributes at the top level of a body, as a dict name -> value.
proc brdyn::liberty_attributes {body} {
    set attributes [dict create]
    foreach statement [liberty_statements $body] {
        lassign $statement kind name value
        if {$kind eq "attribute"} {
            dict set attributes $name $value
        }
    }
    return $attributes
}

proc brdyn::liberty_names {arguments} {
    return [lmap name [split $arguments ,] {string trim $name " \t\n\""}]
}

# CELLS AND PINS

proc brdyn::liberty_cells {text} {
    set cells {}
    foreach {match name} [regexp -all -inline {\mcell\s*\(\s*"?([\w.]+)"?\s*\)\s*\{} $text] {
        lappend cells $name
    }
    return $cells
}

# The body of a cell's group; only the cell's own braces are matched, which keeps the kit's 1.7 MB files fast.
proc brdyn::liberty_cell {text cell} {
    set name [regsub -all {\W} $cell {\\&}]
    set pattern [format {\mcell\s*\(\s*"?%s"?\s*\)\s*\{} $name]
    set found [regexp -all -indices -inline $pattern $text]
    if {[llength $found] == 0} {
        fail "Liberty has no cell $cell"
    }
    if {[llength $found] > 1} {
        fail "Liberty holds cell $cell [llength $found] times"
    }
    set open [lindex $found 0 1]
    set close [liberty_close $text $open]
    if {$close < 0} {
        fail "Liberty cell $cell has no closing brace"
    }
    return [string range $text $open+1 $close-1]
}

proc brdyn::liberty_pin {text cell pin} {
    set bodies {}
    foreach group [liberty_groups [liberty_cell $text $cell] pin] {
        lassign $group arguments body
        if {$pin in [liberty_names $arguments]} {
            lappend bodies $body
        }
    }
    if {[llength $bodies] == 0} {
        fail "Liberty cell $cell has no pin $pin"
    }
    if {[llength $bodies] > 1} {
        fail "Liberty cell $cell has pin $pin [llength $bodies] times"
    }
    return [lindex $bodies 0]
}

# A simple attribute of a pin, or of the cell itself where pin is empty.
proc brdyn::liberty_value {text cell pin attribute} {
    if {$pin eq ""} {
        set body [liberty_cell $text $cell]
        set owner "cell $cell"
    } else {
        set body [liberty_pin $text $cell $pin]
        set owner "cell $cell pin $pin"
    }
    set attributes [liberty_attributes $body]
    if {![dict exists $attributes $attribute]} {
        fail "Liberty $owner has no $attribute"
    }
    return [dict get $attributes $attribute]
}

# ARCS

proc brdyn::liberty_arc_name {cell pin related timing_type} {
    if {$timing_type eq ""} {
        set timing_type combinational
    }
    return "$cell $related->$pin $timing_type"
}

# The timing group of a pin for one related pin and timing_type; an empty timing_type means combinational,
# which is also what a group without one is.
proc brdyn::liberty_timing {text cell pin related timing_type} {
    if {$timing_type eq ""} {
        set timing_type combinational
    }
    set bodies {}
    foreach group [liberty_groups [liberty_pin $text $cell $pin] timing] {
        set body [lindex $group 1]
        set attributes [liberty_attributes $body]
        set type combinational
        if {[dict exists $attributes timing_type]} {
            set type [dict get $attributes timing_type]
        }
        if {$type eq $timing_type && [dict exists $attributes related_pin]
                && $related in [dict get $attributes related_pin]} {
            lappend bodies $body
        }
    }
    set arc [liberty_arc_name $cell $pin $related $timing_type]
    if {[llength $bodies] == 0} {
        fail "Liberty has no arc $arc"
    }
    if {[llength $bodies] > 1} {
        fail "Liberty holds arc $arc [llength $bodies] times"
    }
    return [lindex $bodies 0]
}

# Every timing group with a cell_rise or cell_fall table, as dicts with pin, related, timing_type and tables.
# Constraint groups (setup, hold) have neither, so they are not listed.
proc brdyn::liberty_arcs {text cell} {
    variable liberty_delay_tables
    set arcs {}
    foreach pin_group [liberty_groups [liberty_cell $text $cell] pin] {
        lassign $pin_group pins pin_body
        foreach timing [liberty_groups $pin_body timing] {
            set body [lindex $timing 1]
            set attributes [liberty_attributes $body]
            set tables {}
            foreach statement [liberty_statements $body] {
                lassign $statement kind name
                if {$kind eq "group" && $name in $liberty_delay_tables} {
                    lappend tables $name
                }
            }
            if {[llength $tables] == 0} {
                continue
            }
            set timing_type combinational
            if {[dict exists $attributes timing_type]} {
                set timing_type [dict get $attributes timing_type]
            }
            if {![dict exists $attributes related_pin]} {
                fail "Liberty cell $cell pin $pins has a timing group without related_pin"
            }
            foreach pin [liberty_names $pins] {
                foreach related [dict get $attributes related_pin] {
                    lappend arcs [dict create pin $pin related $related timing_type $timing_type tables $tables]
                }
            }
        }
    }
    return $arcs
}

# TABLES

# Rows of numbers from the quoted strings of a complex attribute; anything but numbers, commas, space and
# line continuations is an error naming what.
proc brdyn::liberty_rows {arguments what} {
    set outside [regsub -all {"[^"]*"} $arguments {}]
    if {[regexp {[^\s,\\]} $outside]} {
        fail "$what is garbled: ([string trim $arguments])"
    }
    set rows {}
    foreach {match row} [regexp -all -inline {"([^"]*)"} $arguments] {
        set numbers {}
        foreach field [split $row ,] {
            set field [string trim $field]
            if {![is_number $field]} {
                fail "$what holds '$field', which is not a number"
            }
            lappend numbers $field
        }
        lappend rows $numbers
    }
    if {[llength $rows] == 0} {
        fail "$what holds no numbers"
    }
    return $rows
}

# One table of an arc as a dict of index_1, index_2 and values, the rows of values following index_1.
# A table without index_2 is one-dimensional: its index_2 is empty and each row holds one value.
proc brdyn::liberty_table {text cell pin related timing_type table} {
    set timing [liberty_timing $text $cell $pin $related $timing_type]
    set what "[liberty_arc_name $cell $pin $related $timing_type] $table"
    set groups [liberty_groups $timing $table]
    if {[llength $groups] == 0} {
        fail "Liberty has no $what"
    }
    if {[llength $groups] > 1} {
        fail "Liberty holds $what [llength $groups] times"
    }

    set parts [dict create]
    foreach statement [liberty_statements [lindex $groups 0 1]] {
        lassign $statement kind name arguments
        if {$kind eq "complex" && $name in {index_1 index_2 values}} {
            dict set parts $name $arguments
        }
    }
    foreach name {index_1 values} {
        if {![dict exists $parts $name]} {
            fail "Liberty $what has no $name"
        }
    }
    set result [dict create index_2 {}]
    foreach name {index_1 index_2} {
        if {![dict exists $parts $name]} {
            continue
        }
        set rows [liberty_rows [dict get $parts $name] "Liberty $what $name"]
        if {[llength $rows] != 1} {
            fail "Liberty $what $name is not one quoted list"
        }
        dict set result $name [lindex $rows 0]
    }
    set values [liberty_rows [dict get $parts values] "Liberty $what values"]
    if {![dict exists $parts index_2]} {
        if {[llength $values] != 1 || [llength [lindex $values 0]] != [llength [dict get $result index_1]]} {
            fail "Liberty $what has no index_2 and its values are not one list as long as index_1"
        }
        dict set result values [lmap value [lindex $values 0] {list $value}]
        return $result
    }

    set slews [llength [dict get $result index_1]]
    set loads [llength [dict get $result index_2]]
    if {[llength $values] != $slews} {
        fail "Liberty $what has [llength $values] rows of values for $slews index_1 points"
    }
    set number 0
    foreach row $values {
        if {[llength $row] != $loads} {
            fail "Liberty $what row $number holds [llength $row] values for $loads index_2 points"
        }
        incr number
    }
    dict set result values $values
    return $result
}

# A table's entry at 0-based indexes, as {slew load value}.
proc brdyn::liberty_point {table slew load what} {
    set slews [dict get $table index_1]
    set loads [dict get $table index_2]
    if {$slew < 0 || $slew >= [llength $slews] || $load < 0 || $load >= [llength $loads]} {
        fail "$what has no point ($slew, $load) in its [llength $slews] x [llength $loads] table"
    }
    return [list [lindex $slews $slew] [lindex $loads $load] [lindex [dict get $table values] $slew $load]]
}

# Bilinear value of a table between its index points, as an STA tool reads it; a point outside the
# indexes is refused rather than extrapolated.
proc brdyn::liberty_interpolate {table slew load what} {
    set slews [dict get $table index_1]
    set loads [dict get $table index_2]
    set values [dict get $table values]
    lassign [liberty_bracket $slews $slew "$what slew"] i0 i1 u
    lassign [liberty_bracket $loads $load "$what load"] j0 j1 v
    set low [expr {(1 - $v) * [lindex $values $i0 $j0] + $v * [lindex $values $i0 $j1]}]
    set high [expr {(1 - $v) * [lindex $values $i1 $j0] + $v * [lindex $values $i1 $j1]}]
    return [expr {(1 - $u) * $low + $u * $high}]
}

# The two index points around a value, and the value's fraction of the way between them.
proc brdyn::liberty_bracket {index value what} {
    if {$value < [lindex $index 0] || $value > [lindex $index end]} {
        fail "$what $value lies outside [lindex $index 0] to [lindex $index end]"
    }
    for {set i 0} {$i < [llength $index] - 2} {incr i} {
        if {$value <= [lindex $index $i+1]} {
            break
        }
    }
    set low [lindex $index $i]
    set high [lindex $index $i+1]
    return [list $i [expr {$i + 1}] [expr {($value - $low) / double($high - $low)}]]
}
