namespace eval brdyn {
    # lengths in nm
    variable landing_size {210 290}   ;# Metal1 of Via1_YX and Via1_XX
    variable landing_clearance 180    ;# M1.b
    variable input_inset 480          ;# one CoreSite
    variable lef_grid 5
    variable lef_far 1000000000
}

proc brdyn::microns {nm} {
    return [format %.3f [expr {$nm / 1000.0}]]
}

# READING

# A LEF length in whole nm, or "" when it is no plain number or is finer than 1 nm.
proc brdyn::lef_nm {text} {
    if {![regexp {^-?(\d+\.?\d*|\.\d+)$} $text]} {
        return ""
    }
    set nm [expr {round($text * 1000.0)}]
    if {abs($text * 1000.0 - $nm) > 1e-6} {
        return ""
    }
    return $nm
}

proc brdyn::lef_numbers {texts} {
    set numbers {}
    foreach text $texts {
        set nm [lef_nm $text]
        if {$nm eq ""} {
            return ""
        }
        lappend numbers $nm
    }
    return $numbers
}

proc brdyn::lef_rect {line where} {
    if {![regexp {^\s*RECT\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*;\s*$} $line -> x1 y1 x2 y2]} {
        fail "$where: unread RECT line '[string trim $line]'"
    }
    set numbers [lef_numbers [list $x1 $y1 $x2 $y2]]
    if {$numbers eq ""} {
        fail "$where: unread RECT line '[string trim $line]'"
    }
    lassign $numbers x1 y1 x2 y2
    return [list [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]]
}

# Each macro as a dict: its edges, its pins (direction, use and Metal1 rects) and its Metal1 OBS.
# Geometry that only a VIA or POLYGON would give is refused, so that no Metal1 goes unseen.
proc brdyn::lef_macros {file} {
    if {![file readable $file]} {
        fail "no LEF [relative $file]"
    }
    set macros [dict create]
    set macro ""
    set pin ""
    set block ""
    set layer ""
    set number 0
    foreach line [split [read_file $file] \n] {
        incr number
        set where "[relative $file] line $number"
        set words [regexp -all -inline {[^\s;]+} $line]
        set word [string toupper [lindex $words 0]]
        set name [lindex $words 1]

        # outside a macro
        # A MACRO line of PROPERTYDEFINITIONS ends in a type and a semicolon, so it opens no macro.
        if {$macro eq ""} {
            if {[regexp {^\s*MACRO\s+\S+\s*$} $line]} {
                set macro $name
                set data [dict create origin {0 0} pins [dict create] obstructions {}]
            }
            continue
        }

        # geometry of a PORT or OBS
        if {$block ne ""} {
            switch -- $word {
                LAYER {
                    set layer $name
                }
                RECT {
                    set rect [lef_rect $line $where]
                    if {$layer eq "Metal1" && $block eq "PORT"} {
                        dict set data pins $pin rects [concat [dict get $data pins $pin rects] [list $rect]]
                    } elseif {$layer eq "Metal1"} {
                        dict lappend data obstructions $rect
                    }
                }
                VIA - POLYGON {
                    fail "$where: $word in $macro is not read"
                }
                END {
                    set block ""
                }
            }
            continue
        }

        # pin header
        if {$pin ne ""} {
            switch -- $word {
                DIRECTION - USE {
                    dict set data pins $pin [string tolower $word] [string toupper $name]
                }
                PORT {
                    set block PORT
                    set layer ""
                }
                END {
                    if {$name ne $pin} {
                        fail "$where: END $name inside PIN $pin of $macro"
                    }
                    if {[llength [dict get $data pins $pin rects]] == 0} {
                        fail "[relative $file]: pin $pin of $macro has no RECT on Metal1"
                    }
                    set pin ""
                }
            }
            continue
        }

        # macro header
        switch -- $word {
            SIZE {
                set size [lef_numbers [list [lindex $words 1] [lindex $words 3]]]
                if {[string toupper [lindex $words 2]] ne "BY" || $size eq ""} {
                    fail "$where: unread SIZE line '[string trim $line]'"
                }
                dict set data size $size
            }
            ORIGIN {
                set origin [lef_numbers [lrange $words 1 2]]
                if {[llength $origin] != 2} {
                    fail "$where: unread ORIGIN line '[string trim $line]'"
                }
                dict set data origin $origin
            }
            PIN {
                set pin $name
                dict set data pins $pin [dict create direction "" use SIGNAL rects {}]
            }
            OBS {
                set block OBS
                set layer ""
            }
            END {
                if {$name ne $macro} {
                    fail "$where: END $name inside MACRO $macro"
                }
                if {![dict exists $data size]} {
                    fail "[relative $file]: MACRO $macro has no SIZE"
                }
                dict set macros $macro [macro_edges $data]
                set macro ""
            }
        }
    }

    if {$macro ne ""} {
        fail "[relative $file] ends inside MACRO $macro"
    }
    if {[dict size $macros] == 0} {
        fail "[relative $file] holds no MACRO"
    }
    return $macros
}

# ORIGIN shifts the geometry, so the cell spans -origin to size - origin.
proc brdyn::macro_edges {data} {
    lassign [dict get $data origin] x y
    lassign [dict get $data size] width height
    dict set data left [expr {-$x}]
    dict set data right [expr {$width - $x}]
    dict set data bottom [expr {-$y}]
    dict set data top [expr {$height - $y}]
    return $data
}

# SPANS

# Spans are sorted, disjoint, closed ranges {low high} of integers.
proc brdyn::spans_and {first second} {
    set both {}
    foreach span $first {
        lassign $span low high
        foreach other $second {
            lassign $other other_low other_high
            set from [expr {max($low, $other_low)}]
            set to [expr {min($high, $other_high)}]
            if {$from <= $to} {
                lappend both [list $from $to]
            }
        }
    }
    return $both
}

# Touching ranges join, as abutting rects of one pin do.
proc brdyn::spans_merged {ranges} {
    set merged {}
    foreach range [lsort -integer -index 0 $ranges] {
        lassign $range low high
        if {[llength $merged] > 0 && $low <= [lindex $merged end 1]} {
            lset merged end 1 [expr {max($high, [lindex $merged end 1])}]
        } else {
            lappend merged $range
        }
    }
    return $merged
}

proc brdyn::grid_up {nm} {
    variable lef_grid
    return [expr {-(-$nm / $lef_grid) * $lef_grid}]
}

proc brdyn::root_up {square} {
    set root [expr {int(ceil(sqrt(double($square))))}]
    while {$root * $root < $square} {
        incr root
    }
    while {$root > 0 && ($root - 1) * ($root - 1) >= $square} {
        incr root -1
    }
    return $root
}

# LANDING

# Left edges x for which the band low..high from x to x + width lies inside the rects. The band is cut
# at every rect edge between low and high, and each piece must be covered on its own.
proc brdyn::covered_spans {rects low high width} {
    variable lef_far
    set edges [list $low $high]
    foreach rect $rects {
        foreach edge [list [lindex $rect 1] [lindex $rect 3]] {
            if {$edge > $low && $edge < $high} {
                lappend edges $edge
            }
        }
    }
    set edges [lsort -integer -unique $edges]

    set spans [list [list -$lef_far $lef_far]]
    foreach piece_low [lrange $edges 0 end-1] piece_high [lrange $edges 1 end] {
        set cover {}
        foreach rect $rects {
            lassign $rect x1 y1 x2 y2
            if {$y1 <= $piece_low && $y2 >= $piece_high} {
                lappend cover [list $x1 $x2]
            }
        }
        set places {}
        foreach range [spans_merged $cover] {
            lassign $range x1 x2
            if {$x2 - $x1 >= $width} {
                lappend places [list $x1 [expr {$x2 - $width}]]
            }
        }
        set spans [spans_and $spans $places]
    }
    return $spans
}

# Removes the left edges that bring a landing at row y nearer than the clearance to the rect. Lengths
# are whole nm, so the gap in x must reach the integer root of what the gap in y leaves.
proc brdyn::clear_spans {spans rect y width height clearance} {
    variable lef_far
    lassign $rect x1 y1 x2 y2
    set gap [expr {max(0, $y1 - ($y + $height), $y - $y2)}]
    if {$gap >= $clearance} {
        return $spans
    }
    set reach [root_up [expr {$clearance * $clearance - $gap * $gap}]]
    set allowed [list [list -$lef_far [expr {$x1 - $width - $reach}]] [list [expr {$x2 + $reach}] $lef_far]]
    return [spans_and $spans $allowed]
}

# Lower left corner of a landing on the grid, or "". Every grid row that the pin spans is tried. In each
# row the left edges that keep the landing inside the rects and clear of the others are worked out as
# exact ranges in whole nm, and only then is the grid applied, so no grid place is skipped.
proc brdyn::landing_place {rects others width height clearance {window {}}} {
    variable lef_grid
    set bottom [tcl::mathfunc::min {*}[lmap rect $rects {lindex $rect 1}]]
    set top [tcl::mathfunc::max {*}[lmap rect $rects {lindex $rect 3}]]
    for {set y [grid_up $bottom]} {$y + $height <= $top} {incr y $lef_grid} {
        set spans [covered_spans $rects $y [expr {$y + $height}] $width]
        foreach other $others {
            set spans [clear_spans $spans $other $y $width $height $clearance]
        }
        if {$window ne ""} {
            set spans [spans_and $spans [list $window]]
        }
        foreach span $spans {
            set x [grid_up [lindex $span 0]]
            if {$x <= [lindex $span 1]} {
                return [list $x $y]
            }
        }
    }
    return ""
}

# Tries both orientations. A window bounds the landing centre in x.
proc brdyn::pin_landing {rects others clearance {window {}}} {
    variable landing_size
    lassign $landing_size short long
    foreach {width height} [list $short $long $long $short] {
        set corners {}
        if {$window ne ""} {
            set half [expr {$width / 2}]
            set corners [list [expr {[lindex $window 0] - $half}] [expr {[lindex $window 1] - $half}]]
        }
        set place [landing_place $rects $others $width $height $clearance $corners]
        if {$place ne ""} {
            return [list {*}$place $width $height]
        }
    }
    return ""
}

# CHECK

proc brdyn::foreign_metal1 {macro pin} {
    set rects [dict get $macro obstructions]
    dict for {other data} [dict get $macro pins] {
        if {$other ne $pin} {
            lappend rects {*}[dict get $data rects]
        }
    }
    return $rects
}

proc brdyn::pin_failure {name macro pin} {
    variable landing_size
    variable landing_clearance
    variable input_inset
    set data [dict get $macro pins $pin]
    set rects [dict get $data rects]
    set others [foreign_metal1 $macro $pin]
    set landing "[microns [lindex $landing_size 0]] x [microns [lindex $landing_size 1]] um Via1 landing"

    if {[pin_landing $rects $others $landing_clearance] eq ""} {
        if {[pin_landing $rects {} 0] eq ""} {
            return "$name pin $pin: its Metal1 holds no $landing"
        }
        return "$name pin $pin: every $landing is nearer than [microns $landing_clearance] um to other Metal1"
    }
    if {[dict get $data direction] ne "INPUT"} {
        return ""
    }
    set window [list [expr {[dict get $macro left] + $input_inset}] [expr {[dict get $macro right] - $input_inset}]]
    if {[pin_landing $rects $others $landing_clearance $window] eq ""} {
        return "$name pin $pin: no clear $landing has its centre [microns $input_inset] um or more from the cell edges"
    }
    return ""
}

# Failures of the named macros, or of every macro in the file. Power and ground pins are skipped.
proc brdyn::landing_failures {file {names {}}} {
    set macros [lef_macros $file]
    if {[llength $names] == 0} {
        set names [dict keys $macros]
    }
    set failures {}
    foreach name $names {
        if {![dict exists $macros $name]} {
            fail "[relative $file] has no MACRO $name"
        }
        set macro [dict get $macros $name]
        foreach pin [dict keys [dict get $macro pins]] {
            if {[dict get $macro pins $pin use] in {POWER GROUND}} {
                continue
            }
            set failure [pin_failure $name $macro $pin]
            if {$failure ne ""} {
                lappend failures $failure
            }
        }
    }
    return $failures
}
