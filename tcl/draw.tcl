namespace eval draw {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # KIT RULES, um
    variable grid 0.005
    variable cont 0.16
    variable cont_space 0.18
    variable enclosure 0.07         ;# Activ and GatPoly around Cont
    variable cont_gate 0.11
    variable pc_diff 0.14
    variable poly_width 0.13
    variable poly_space 0.18
    variable poly_diff 0.07
    variable poly_overhang 0.18
    variable diff_space 0.21
    variable m1 0.16
    variable m1_space 0.18
    variable m1_end 0.05            ;# Metal1 past Cont on two opposite sides
    variable m1_area 0.09
    variable rail_space 0.22        ;# M1.e beside the 0.44 um rails
    variable landing {0.21 0.29}    ;# Metal1 of a Via1, V1.c1 past a 0.19 um cut
    variable pin_width 0.26
    variable edge_space 0.09        ;# half of M1.b, from each side of the cell

    # ROW TEMPLATE, um
    variable site 0.48
    variable height 3.78
    variable rail 0.22
    variable tap 0.15
    variable tap_first 0.16
    variable well_tap {3.63 3.93}
    variable vdd_rail 3.56
    variable nwell {1.75 4.17}
    variable nwell_overhang 0.24
    variable side_margin 0.105      ;# half of Act.b
    variable p_margin 0.11          ;# grown pSD no further past the side than the strip
    variable n_floor 0.48           ;# pSD.j from the substrate tap strip
    variable n_ceiling 1.44         ;# NW.d
    variable p_ceiling 3.30         ;# grown pSD stays inside the strip
    variable p_floor 2.06           ;# NW.c

    # CELL
    variable cell
    variable sizes
    variable circuit
    variable ports
    variable parts
    variable net
    variable chains

    variable level
    variable width
    variable gates {}
    variable regions {}
    variable m1_shapes {}
    variable poly_shapes {}
    variable pin
    variable painting 1
    variable high_contacts 0
    variable off_grid 0
    variable n_rows
}

# GEOMETRY

proc draw::snap {value} {
    variable grid
    return [format %.3f [expr {round($value / $grid) * $grid}]]
}

proc draw::paint_box {layer x1 y1 x2 y2} {
    variable painting
    lassign [lmap value [list $x1 $y1 $x2 $y2] {snap $value}] x1 y1 x2 y2
    if {$x2 <= $x1 || $y2 <= $y1} {
        error "empty $layer box $x1 $y1 $x2 $y2"
    }
    if {$painting} {
        box values ${x1}um ${y1}um ${x2}um ${y2}um
        paint $layer
    }
}

proc draw::contact {layer x y} {
    variable cont
    paint_box $layer [expr {$x - $cont / 2}] $y [expr {$x + $cont / 2}] [expr {$y + $cont}]
}

# Metal1 and poly are recorded with their nets, so that pins and rows can be checked against them.
proc draw::metal {net x1 y1 x2 y2} {
    variable m1_shapes
    paint_box metal1 $x1 $y1 $x2 $y2
    lappend m1_shapes [list $net $x1 $y1 $x2 $y2]
}

proc draw::poly {net x1 y1 x2 y2} {
    variable poly_shapes
    paint_box poly $x1 $y1 $x2 $y2
    lappend poly_shapes [list $net $x1 $y1 $x2 $y2]
}

proc draw::clear_of {shapes net box space} {
    lassign $box bx1 by1 bx2 by2
    set space [expr {$space - 1e-6}]
    foreach shape $shapes {
        lassign $shape other ax1 ay1 ax2 ay2
        if {$other ne $net && hypot(max($bx1 - $ax2, $ax1 - $bx2, 0.0), max($by1 - $ay2, $ay1 - $by2, 0.0)) < $space} {
            return 0
        }
    }
    return 1
}

proc draw::touching {box1 box2} {
    lassign $box1 ax1 ay1 ax2 ay2
    lassign $box2 bx1 by1 bx2 by2
    return [expr {$bx1 <= $ax2 + 1e-6 && $ax1 <= $bx2 + 1e-6 && $by1 <= $ay2 + 1e-6 && $ay1 <= $by2 + 1e-6}]
}

# Two shapes of one net that neither touch nor keep the spacing leave a notch, which the deck
# counts as a spacing error however the net is joined elsewhere.
proc draw::crossings {} {
    variable m1_shapes
    variable poly_shapes
    variable m1_space
    variable poly_space
    foreach {shapes space layer} [list $m1_shapes $m1_space Metal1 $poly_shapes $poly_space poly] {
        set space [expr {$space - 1e-6}]
        set rest $shapes
        foreach first $shapes {
            set rest [lrange $rest 1 end]
            lassign $first net ax1 ay1 ax2 ay2
            foreach second $rest {
                lassign $second other bx1 by1 bx2 by2
                if {hypot(max($bx1 - $ax2, $ax1 - $bx2, 0.0), max($by1 - $ay2, $ay1 - $by2, 0.0)) >= $space} {
                    continue
                }
                if {$net ne $other} {
                    error "$layer of $net and $other too close"
                }
                if {$layer eq "Metal1" && ![touching [lrange $first 1 4] [lrange $second 1 4]]} {
                    error "Metal1 notch in $net"
                }
            }
        }
    }
}

# CELL TABLES

# Parts are known by the device names pre, keep, foot, pout and nout; every other nMOS is in the stack.
proc draw::read_tables {name size_table circuit_table port_list} {
    variable cell
    variable sizes
    variable circuit
    variable ports
    variable parts
    variable net
    set cell $name
    set sizes $size_table
    set circuit $circuit_table
    set parts [dict create]
    foreach {device row nets gate} $circuit {
        if {$device in {pre keep foot pout nout}} {
            dict set parts $device $device
        } elseif {$row eq "n"} {
            dict set parts $device stack
        } else {
            error "$cell: pMOS $device is no part of a domino cell"
        }
    }
    foreach part {pre keep foot pout nout} {
        if {![dict exists $parts $part]} {
            error "$cell: the circuit has no $part"
        }
    }

    array unset net
    set net(X) [lsearch -inline -not -exact [circuit_of pre nets] VDD]
    set net(Y) [circuit_of keep gate]
    set net(clock) [circuit_of pre gate]
    set net(foot) [lsearch -inline -not -exact [circuit_of foot nets] VSS]
    set net(inputs) {}
    set inner {}
    foreach {device row nets gate} $circuit {
        if {[dict get $parts $device] eq "stack" && $gate ni $net(inputs)} {
            lappend net(inputs) $gate
        }
        foreach node $nets {
            if {$node ni [list VDD VSS $net(X) $net(Y)] && $node ni $inner} {
                lappend inner $node
            }
        }
    }
    set net(inner) [lsort $inner]

    # the keeper's gate is the output
    set ports {}
    set index 0
    foreach port $port_list {
        incr index
        if {$port eq "VDD"} {
            lappend ports VDD $index bidirectional power
        } elseif {$port eq "VSS"} {
            lappend ports VSS $index bidirectional ground
        } elseif {$port eq $net(Y)} {
            lappend ports $port $index output signal
        } else {
            lappend ports $port $index input signal
        }
    }
}

proc draw::circuit_of {device key} {
    variable circuit
    foreach {name row nets gate} $circuit {
        if {$name eq $device} {
            return [dict get [dict create row $row nets $nets gate $gate] $key]
        }
    }
    error "no $device in the circuit"
}

proc draw::part {device} {
    variable parts
    return [dict get $parts $device]
}

proc draw::devices_of {part} {
    variable parts
    return [dict keys [dict filter $parts value $part]]
}

# SIZES AND CHAINS

proc draw::device {name key} {
    variable sizes
    foreach {device w l ng} $sizes {
        if {$device eq $name} {
            set finger [snap [expr {double($w) / $ng}]]
            return [dict get [dict create w $w l $l ng $ng finger $finger] $key]
        }
    }
    error "no size for $name"
}

proc draw::row_devices {row} {
    variable circuit
    set found {}
    foreach {device side nets gate} $circuit {
        if {$side eq $row} {
            lappend found $device $nets $gate
        }
    }
    return $found
}

# Every way to turn the fingers of a row, fewest diffusion breaks first.
proc draw::chain_choices {row} {
    set groups [row_devices $row]
    set choices [list {}]
    foreach {device nets gate} $groups {
        lassign $nets in out
        if {[device $device ng] % 2} {
            set options [list [list $in $out] [list $out $in]]
        } else {
            set options [list [list $in $in] [list $out $out]]
        }
        set grown {}
        foreach choice $choices {
            foreach option $options {
                lappend grown [concat $choice [list $option]]
            }
        }
        set choices $grown
    }

    set scored {}
    foreach choice $choices {
        set breaks 0
        for {set i 1} {$i < [llength $choice]} {incr i} {
            if {[lindex $choice $i-1 1] ne [lindex $choice $i 0]} {
                incr breaks
            }
        }
        lappend scored [list $breaks $choice]
    }
    return [lmap item [lsort -integer -index 0 $scored] {lindex $item 1}]
}

# Gates, regions and breaks of a row in order, each region with the role that decides its wiring.
proc draw::chain_items {row ends} {
    variable net
    set items {}
    foreach {device nets gate} [row_devices $row] end $ends {
        lassign $end first last
        set other [expr {$first eq [lindex $nets 0] ? [lindex $nets 1] : [lindex $nets 0]}]
        if {[llength $items] > 0 && [lindex $items end 1] ne $first} {
            lappend items [list break]
        }
        if {[llength $items] == 0 || [lindex $items end 0] eq "break"} {
            lappend items [list region $first]
        }
        set node $first
        for {set finger 0} {$finger < [device $device ng]} {incr finger} {
            set node [expr {$node eq $first ? $other : $first}]
            lappend items [list gate $device $gate] [list region $node]
        }
    }
    if {$row eq "p"} {
        return [lmap item $items {
            expr {[lindex $item 0] eq "region" ? [list region [lindex $item 1] \
                [expr {[lindex $item 1] eq "VDD" ? "vdd" : "plain"}]] : $item}
        }]
    }

    # X takes the top track from the row's left end to its last region; the foot node takes the
    # top track beyond that, and its regions under X's run join it from the bottom track
    set last_x -1
    for {set index 0} {$index < [llength $items]} {incr index} {
        if {[lindex $items $index] eq [list region $net(X)]} {
            set last_x $index
        }
    }
    set foot_below 0
    set joined 0
    set roles {}
    foreach item $items {
        if {[lindex $item 0] ne "region"} {
            lappend roles $item
            continue
        }
        set node [lindex $item 1]
        set index [llength $roles]
        if {$node eq "VSS"} {
            set role vss
        } elseif {$node eq $net(X)} {
            set role x
        } elseif {$node eq $net(Y)} {
            set role plain
        } elseif {$node ne $net(foot)} {
            set role bottom
        } elseif {$index < $last_x} {
            set role bottom
            set foot_below 1
        } elseif {$foot_below && !$joined} {
            set role join
            set joined 1
        } else {
            set role top
        }
        lappend roles [list region $node $role]
    }
    return $roles
}

proc draw::chain {row} {
    variable chains
    return [dict get $chains $row]
}

# LEVELS

# Heights of the tracks and bars, from the nMOS diffusion top up and the VDD contacts down.
proc draw::levels {clock_high} {
    variable level
    variable n_floor
    variable n_ceiling
    variable p_ceiling
    variable p_floor
    variable rail
    variable rail_space
    variable m1
    variable m1_space
    variable m1_end
    variable enclosure
    variable cont
    variable poly_width
    variable poly_space
    variable poly_overhang
    variable pc_diff

    set widest 0
    foreach device [concat [devices_of stack] [devices_of foot]] {
        set widest [expr {max($widest, [device $device finger])}]
    }
    if {$n_floor + $widest > $n_ceiling + 1e-6} {
        error "nMOS fingers of $widest um do not fit under y $n_ceiling"
    }
    foreach device [concat [devices_of pre] [devices_of keep] [devices_of pout]] {
        if {$p_ceiling - [device $device finger] < $p_floor - 1e-6} {
            error "pMOS fingers of [device $device finger] um do not fit above y $p_floor"
        }
    }

    # short fingers still leave room for a contact under the top track and for the track itself
    set least [expr {$n_floor + 2 * $enclosure + 2 * $cont + $m1_space}]
    set top [snap [expr {max($n_floor + $widest, $least)}]]
    array unset level
    set level(n_top) $top
    set level(n1_track) [list [expr {$rail + $rail_space}] [expr {$rail + $rail_space + $m1}]]
    set level(n2_track) [list [expr {$top - $enclosure - $cont}] [expr {$top - $enclosure}]]

    # poly bars in the gap and their contacts
    set pad [expr {$cont + 2 * $enclosure}]
    set stack_cont [expr {$top + $pc_diff + 0.02}]
    set level(stack_bar) [list [expr {$stack_cont - $enclosure}] [expr {$stack_cont - $enclosure + $poly_width}]]
    set level(stack_cont) $stack_cont
    set output_bottom [expr {$top + $poly_overhang + $poly_space}]
    set level(output_bar) [list $output_bottom [expr {$output_bottom + $pad}]]
    set level(output_cont) [expr {$output_bottom + $enclosure}]
    set clock_bottom [expr {[lindex $level(stack_bar) 1] + $poly_space}]
    if {$clock_high} {
        set clock_bottom [expr {$stack_cont - $enclosure + $pad + $poly_space}]
    }
    set level(clock_bar) [list $clock_bottom [expr {$clock_bottom + $poly_width}]]
    set level(clock_cont) [expr {$clock_bottom + $enclosure}]

    # VDD contacts sit at the top of the pMOS, the band track under them and the X track under that
    set vdd_cont [expr {$p_ceiling - $enclosure - $cont}]
    set level(vdd_cont) $vdd_cont
    set level(band_track) [list [expr {$vdd_cont - $m1_space - $m1}] [expr {$vdd_cont - $m1_space}]]
    set band_bottom [lindex $level(band_track) 0]
    set level(x_track) [list [expr {$band_bottom - $m1_space - $m1}] [expr {$band_bottom - $m1_space}]]
    set level(pin_top) [expr {$band_bottom - $m1_space}]
    set level(short_pin_top) [expr {[lindex $level(x_track) 0] - $m1_space}]
    set level(high_cont) [expr {$level(pin_top) + $m1_space + $m1_end}]
}

proc draw::channel {device} {
    variable level
    variable n_floor
    variable p_ceiling
    set finger [device $device finger]
    switch -- [part $device] {
        nout {return [list $n_floor [expr {$n_floor + $finger}]]}
        stack - foot {return [list [expr {$level(n_top) - $finger}] $level(n_top)]}
        default {return [list [expr {$p_ceiling - $finger}] $p_ceiling]}
    }
}

# The channel grown to hold a contact, away from the side it is aligned to; in the nMOS row it
# reaches down under the top track where the region's role keeps its contacts there.
proc draw::widened {device role} {
    variable cont
    variable enclosure
    variable n_floor
    lassign [channel $device] y1 y2
    set height [expr {$cont + 2 * $enclosure}]
    if {$y1 == $n_floor} {
        return [list $y1 [expr {max($y2, $y1 + $height)}]]
    }
    set y1 [expr {min($y1, $y2 - $height)}]
    if {[part $device] in {stack foot}} {
        set ceiling [lindex [window n $role] 1]
        set y1 [expr {max($n_floor, min($y1, $ceiling - $cont - $enclosure))}]
    }
    return [list $y1 $y2]
}

proc draw::overlap {range1 range2} {
    return [list [expr {max([lindex $range1 0], [lindex $range2 0])}] \
        [expr {min([lindex $range1 1], [lindex $range2 1])}]]
}

# Contact window of a region's role in a row, before its own diffusion is taken into account.
proc draw::window {row role {high 0}} {
    variable level
    variable m1_space
    variable m1_end
    set low -100.0
    set top 100.0
    if {$row eq "n"} {
        switch -- $role {
            vss - bottom {set top [expr {[lindex $level(n2_track) 0] - $m1_space}]}
            x {set low [expr {[lindex $level(n1_track) 1] + $m1_space + $m1_end}]}
        }
    } elseif {$role eq "vdd"} {
        set low $level(vdd_cont)
    } elseif {$high} {
        set low $level(high_cont)
    }
    return [list $low $top]
}

proc draw::contacts_fit {row role range} {
    variable enclosure
    variable cont
    variable level
    lassign [window $row $role] low high
    set low [expr {max($low, [lindex $range 0] + $enclosure)}]
    set high [expr {min($high, [lindex $range 1] - $enclosure)}]
    if {$row eq "n" && $role eq "top"} {
        return [expr {$low <= [lindex $level(n2_track) 0] + 1e-6 && $high >= [lindex $level(n2_track) 1] - 1e-6}]
    }
    return [expr {$high - $low >= $cont - 1e-6}]
}

# PLACEMENT

# Places the chain from x0 and returns its length; with record set, keeps gates and regions.
proc draw::place {row x0 record} {
    variable gates
    variable regions
    variable enclosure
    variable cont
    variable cont_gate
    variable pc_diff
    variable diff_space
    set items [chain $row]
    set x $x0
    set count [llength $items]
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $items $i] kind name detail
        if {$kind eq "break"} {
            set x [expr {$x + $diff_space}]
            continue
        }
        if {$kind eq "gate"} {
            set length [device $name l]
            if {$record} {
                lappend gates [dict create device $name part [part $name] net $detail row $row \
                    x1 $x x2 [expr {$x + $length}] range [channel $name]]
            }
            set x [expr {$x + $length}]
            continue
        }

        set role $detail
        set before [lindex $items $i-1]
        set after [lindex $items $i+1]
        set left [expr {$i > 0 && [lindex $before 0] eq "gate" ? [lindex $before 1] : ""}]
        set right [expr {$i < $count - 1 && [lindex $after 0] eq "gate" ? [lindex $after 1] : ""}]
        if {$left eq "" || $right eq ""} {
            set neighbour [expr {$left eq "" ? $right : $left}]
            set range [channel $neighbour]
            set gap $cont_gate
            set shape end
            if {![contacts_fit $row $role $range]} {
                # a narrow finger gets a taller pad, kept Gat.d clear of its poly
                set range [widened $neighbour $role]
                set gap $pc_diff
                set shape pad
            }
            set width [expr {$enclosure + $cont + $gap}]
            set cont_x [expr {$left eq "" ? $x + $enclosure + $cont / 2 : $x + $gap + $cont / 2}]
        } else {
            set left_range [channel $left]
            set right_range [channel $right]
            set common [overlap $left_range $right_range]
            set shape between
            if {[contacts_fit $row $role $common]} {
                set width [expr {2 * $cont_gate + $cont}]
                set range $common
                set cont_x [expr {$x + $width / 2}]
            } else {
                # beside a narrow gate the contact moves to the wide side, pc_diff from the other poly
                set width [expr {$cont_gate + $cont + $pc_diff}]
                set left_height [expr {[lindex $left_range 1] - [lindex $left_range 0]}]
                set right_height [expr {[lindex $right_range 1] - [lindex $right_range 0]}]
                if {$left_height >= $right_height} {
                    set range $left_range
                    set cont_x [expr {$x + $cont_gate + $cont / 2}]
                } else {
                    set range $right_range
                    set cont_x [expr {$x + $width - $cont_gate - $cont / 2}]
                }
                if {![contacts_fit $row $role $range]} {
                    # between two short gates the region grows past both, Gat.d from each poly
                    set shape tall
                    set width [expr {2 * $pc_diff + $cont}]
                    set range [list [expr {min([lindex [widened $left $role] 0], [lindex [widened $right $role] 0])}] \
                        [expr {max([lindex $left_range 1], [lindex $right_range 1])}]]
                    set cont_x [expr {$x + $width / 2}]
                }
            }
        }
        if {![contacts_fit $row $role $range]} {
            error "no room for a $name contact in the $row row"
        }
        if {$record} {
            lappend regions [dict create net $name role $role row $row x1 $x x2 [expr {$x + $width}] \
                cont_x $cont_x range $range shape $shape left $left right $right]
        }
        set x [expr {$x + $width}]
    }
    return [expr {$x - $x0}]
}

proc draw::find {list key value} {
    set found {}
    foreach item $list {
        if {[dict get $item $key] eq $value} {
            lappend found $item
        }
    }
    return $found
}

proc draw::gates_of {part} {
    variable gates
    return [find $gates part $part]
}

proc draw::span {row net {roles {}}} {
    variable regions
    set found [find [find $regions row $row] net $net]
    if {[llength $roles] > 0} {
        set found [lmap region $found {
            if {[dict get $region role] ni $roles} continue
            set region
        }]
    }
    set xs [lmap region $found {dict get $region cont_x}]
    return [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
}

# Inner nets with a region of the given roles in the nMOS row.
proc draw::track_nets {roles} {
    variable regions
    set found {}
    foreach region [find $regions row n] {
        if {[dict get $region role] in $roles && [dict get $region net] ni $found} {
            lappend found [dict get $region net]
        }
    }
    return [lsort $found]
}

# DIFFUSION

proc draw::diffusion {} {
    variable gates
    variable regions
    variable poly_diff
    foreach gate $gates {
        set layer [expr {[dict get $gate row] eq "n" ? "ndiff" : "pdiff"}]
        lassign [dict get $gate range] y1 y2
        paint_box $layer [dict get $gate x1] $y1 [dict get $gate x2] $y2
    }
    foreach region $regions {
        set layer [expr {[dict get $region row] eq "n" ? "ndiff" : "pdiff"}]
        set x1 [dict get $region x1]
        set x2 [dict get $region x2]
        set left [dict get $region left]
        set right [dict get $region right]
        switch -- [dict get $region shape] {
            end {
                lassign [dict get $region range] y1 y2
                paint_box $layer $x1 $y1 $x2 $y2
            }
            pad {
                lassign [channel [expr {$left eq "" ? $right : $left}]] y1 y2
                paint_box $layer $x1 $y1 $x2 $y2
                lassign [dict get $region range] y1 y2
                if {$left eq ""} {
                    paint_box $layer $x1 $y1 [expr {$x2 - $poly_diff}] $y2
                } else {
                    paint_box $layer [expr {$x1 + $poly_diff}] $y1 $x2 $y2
                }
            }
            tall {
                set left_range [channel $left]
                set right_range [channel $right]
                lassign [overlap $left_range $right_range] y1 y2
                if {$y2 > $y1} {
                    paint_box $layer $x1 $y1 $x2 $y2
                }
                paint_box $layer $x1 [lindex $left_range 0] [expr {$x2 - $poly_diff}] [lindex $left_range 1]
                paint_box $layer [expr {$x1 + $poly_diff}] [lindex $right_range 0] $x2 [lindex $right_range 1]
                lassign [dict get $region range] y1 y2
                paint_box $layer [expr {$x1 + $poly_diff}] $y1 [expr {$x2 - $poly_diff}] $y2
            }
            between {
                # each side keeps its own gate's height up to Gat.d from the other gate's poly
                set left_range [channel $left]
                set right_range [channel $right]
                lassign [overlap $left_range $right_range] y1 y2
                paint_box $layer $x1 $y1 $x2 $y2
                paint_box $layer $x1 [lindex $left_range 0] [expr {$x2 - $poly_diff}] [lindex $left_range 1]
                paint_box $layer [expr {$x1 + $poly_diff}] [lindex $right_range 0] $x2 [lindex $right_range 1]
            }
        }
    }
}

# Stacks contacts from the anchored end of the window and returns their bottom edges.
proc draw::region_contacts {region anchor {low -100.0} {high 100.0} {high_window 0}} {
    variable enclosure
    variable cont
    variable cont_space
    set row [dict get $region row]
    set net [dict get $region net]
    lassign [window $row [dict get $region role] $high_window] window_low window_high
    lassign [dict get $region range] y1 y2
    set low [expr {max($low, $window_low, $y1 + $enclosure)}]
    set high [expr {min($high, $window_high, $y2 - $enclosure)}]
    set count [expr {int(floor(($high - $low - $cont) / ($cont + $cont_space) + 1e-6)) + 1}]
    if {$count < 1} {
        error "no room for a $net contact at x [dict get $region cont_x]"
    }
    set bottoms {}
    for {set i 0} {$i < $count} {incr i} {
        if {$anchor eq "top"} {
            lappend bottoms [snap [expr {$high - $cont - $i * ($cont + $cont_space)}]]
        } else {
            lappend bottoms [snap [expr {$low + $i * ($cont + $cont_space)}]]
        }
    }
    set layer [expr {$row eq "n" ? "ndiffc" : "pdiffc"}]
    foreach bottom $bottoms {
        contact $layer [dict get $region cont_x] $bottom
    }
    return [lsort -real $bottoms]
}

# RAILS AND TAPS

proc draw::rails {} {
    variable width
    variable rail
    variable tap
    variable tap_first
    variable site
    variable well_tap
    variable vdd_rail
    variable nwell
    variable nwell_overhang
    variable cont
    paint_box nwell -$nwell_overhang [lindex $nwell 0] [expr {$width + $nwell_overhang}] [lindex $nwell 1]
    paint_box psubdiff 0 -$tap $width $tap
    paint_box nsubdiff 0 [lindex $well_tap 0] $width [lindex $well_tap 1]
    metal VSS 0 -$rail $width $rail
    metal VDD 0 $vdd_rail $width [expr {$vdd_rail + 2 * $rail}]
    set well_middle [expr {([lindex $well_tap 0] + [lindex $well_tap 1]) / 2}]
    for {set x $tap_first} {$x + $cont <= $width} {set x [expr {$x + $site}]} {
        contact psubdiffcont [expr {$x + $cont / 2}] [expr {-$cont / 2}]
        contact nsubdiffcont [expr {$x + $cont / 2}] [expr {$well_middle - $cont / 2}]
    }
}

# GATE POLY

proc draw::gate_poly {} {
    variable gates
    variable level
    variable net
    variable poly_width
    variable poly_overhang
    variable tap
    variable poly_diff
    variable enclosure
    set foot_bar [expr {$tap + $poly_diff}]
    foreach gate $gates {
        lassign [dict get $gate range] y1 y2
        set bottom [expr {$y1 - $poly_overhang}]
        set top [expr {$y2 + $poly_overhang}]
        switch -- [dict get $gate part] {
            stack {set top [lindex $level(stack_bar) 1]}
            foot {set bottom $foot_bar}
            nout {set top [lindex $level(output_bar) 1]}
            pre {set bottom [lindex $level(clock_bar) 0]}
            pout {set bottom [lindex $level(output_bar) 0]}
            keep {set bottom [expr {[lindex $level(band_track) 0] - $enclosure}]}
        }
        poly [dict get $gate net] [dict get $gate x1] $bottom [dict get $gate x2] $top
    }

    # the foot's fingers meet under the diffusion, where only VSS metal crosses
    set foot [gates_of foot]
    poly $net(clock) [dict get [lindex $foot 0] x1] $foot_bar [dict get [lindex $foot end] x2] \
        [expr {$foot_bar + $poly_width}]
}

# NMOS WIRING

proc draw::nmos_wiring {} {
    variable regions
    variable level
    variable net
    variable cont
    variable m1
    variable m1_end
    variable m1_space
    set wide [expr {$cont + 2 * $m1_end}]
    set half [expr {$wide / 2}]
    lassign $level(n1_track) n1_bottom n1_top
    lassign $level(n2_track) n2_bottom n2_top

    # stack nodes under the stack, the foot node along the top of the diffusion
    set bottom_spans {}
    foreach node [track_nets {bottom join}] {
        lassign [span n $node {bottom join}] left right
        metal $node [expr {$left - $half}] $n1_bottom [expr {$right + $half}] $n1_top
        lappend bottom_spans [list $node $left $right]
    }
    foreach node [track_nets {top join}] {
        lassign [span n $node {top join}] left right
        metal $node [expr {$left - $half}] $n2_bottom [expr {$right + $half}] $n2_top
    }

    # X runs along the top of the stack to the row's left end, where it rises clear of the pins
    set x_stub [dict get [lindex [find $regions row n] 0] cont_x]
    metal $net(X) [expr {$x_stub - $m1 / 2}] $n2_bottom [expr {[lindex [span n $net(X)] 1] + $half}] $n2_top
    metal $net(X) [expr {$x_stub - $m1 / 2}] $n2_bottom [expr {$x_stub + $m1 / 2}] [lindex $level(band_track) 1]

    foreach region [find $regions row n] {
        set node [dict get $region net]
        set x [dict get $region cont_x]
        switch -- [dict get $region role] {
            vss {
                set bottoms [region_contacts $region bottom]
                metal VSS [expr {$x - $half}] 0 [expr {$x + $half}] [expr {[lindex $bottoms end] + $cont}]
            }
            bottom {
                set bottoms [region_contacts $region bottom]
                metal $node [expr {$x - $half}] $n1_bottom [expr {$x + $half}] [expr {[lindex $bottoms end] + $cont}]
            }
            join {
                region_contacts $region bottom
                metal $node [expr {$x - $half}] $n1_bottom [expr {$x + $half}] $n2_top
            }
            top {
                set low -100.0
                foreach bottom_span $bottom_spans {
                    lassign $bottom_span other left right
                    if {$other ne $node && $x > $left - $wide - $m1_space && $x < $right + $wide + $m1_space} {
                        set low [expr {$n1_top + $m1_space}]
                    }
                }
                set bottoms [region_contacts $region top $low $n2_top]
                metal $node [expr {$x - $half}] [lindex $bottoms 0] [expr {$x + $half}] $n2_top
            }
            x {
                set bottoms [region_contacts $region top]
                metal $node [expr {$x - $m1 / 2}] [expr {[lindex $bottoms 0] - $m1_end}] [expr {$x + $m1 / 2}] $n2_top
            }
            plain {
                set bottoms [region_contacts $region bottom]
                metal $node [expr {$x - $m1 / 2}] [expr {[lindex $bottoms 0] - $m1_end}] \
                    [expr {$x + $m1 / 2}] [lindex $level(band_track) 1]
            }
        }
    }
}

# PMOS WIRING

# Returns the centre of the keeper's gate contact.
proc draw::pmos_wiring {} {
    variable regions
    variable level
    variable net
    variable cont
    variable m1
    variable m1_end
    variable vdd_rail
    variable enclosure
    variable poly_diff
    variable high_contacts
    set wide [expr {$cont + 2 * $m1_end}]
    lassign $level(band_track) band_bottom band_top
    lassign $level(x_track) x_bottom x_top

    # the X region beside the keeper takes X down to its own track; POUT's contact is left of POUT
    set x_drop [lindex [span p $net(X)] 1]
    set pad_x [dict get [lindex [find $regions right [devices_of pout]] 0] cont_x]
    set y_strips {}
    foreach region [find $regions row p] {
        set node [dict get $region net]
        set x [dict get $region cont_x]
        if {$node eq "VDD"} {
            set bottoms [region_contacts $region top]
            metal VDD [expr {$x - $wide / 2}] [lindex $bottoms 0] [expr {$x + $wide / 2}] $vdd_rail
            continue
        }
        set low -100.0
        set high_window $high_contacts
        if {$x == $x_drop && $high_contacts} {
            set low [expr {$x_bottom + $m1_end}]
            set high_window 0
        }
        set bottoms [region_contacts $region bottom $low 100.0 $high_window]
        set bottom [expr {[lindex $bottoms 0] - $m1_end}]
        set top [expr {[lindex $bottoms end] + $cont + $m1_end}]
        set top [expr {max($top, $band_top)}]
        set bottom [expr {min($bottom, $band_bottom)}]
        if {$node eq $net(X)} {
            if {$x == $x_drop} {
                set bottom [expr {min($bottom, $x_bottom)}]
            }
        } else {
            lappend y_strips $x
        }
        metal $node [expr {$x - $m1 / 2}] $bottom [expr {$x + $m1 / 2}] $top
    }

    set x_stub [dict get [lindex [find $regions row n] 0] cont_x]
    set x_left [expr {min($x_stub, [lindex [span p $net(X)] 0])}]
    metal $net(X) [expr {$x_left - $m1 / 2}] $band_bottom [expr {$x_drop + $m1 / 2}] $band_top
    metal $net(X) [expr {$x_drop - $m1 / 2}] $x_bottom [expr {$pad_x + $m1 / 2}] $x_top
    metal $net(X) [expr {$pad_x - $m1 / 2}] [expr {$level(output_cont) - $m1_end}] [expr {$pad_x + $m1 / 2}] $x_top
    contact polycont $pad_x $level(output_cont)

    # the POUT fingers and the NOUT gate meet on one bar, with the X contact at its left end
    lassign $level(output_bar) output_bottom output_top
    set left [expr {$pad_x - $cont / 2 - $enclosure}]
    set right $left
    foreach gate [concat [gates_of pout] [gates_of nout]] {
        set left [expr {min($left, [dict get $gate x1])}]
        set right [expr {max($right, [dict get $gate x2])}]
    }
    if {![clear_of [diffusion_boxes] $net(X) [list $left $output_bottom $right $output_top] $poly_diff]} {
        error "output bar over diffusion"
    }
    poly $net(X) $left $output_bottom $right $output_top

    # the keeper's gate contact is its only own contact; Y runs from it on the band track
    set keeper [lindex [gates_of keep] 0]
    set keeper_x [expr {([dict get $keeper x1] + [dict get $keeper x2]) / 2}]
    contact polycont $keeper_x $band_bottom
    set y_nmos [dict get [lindex [find [find $regions row n] net $net(Y)] end] cont_x]
    set y_left [tcl::mathfunc::min $keeper_x $y_nmos {*}$y_strips]
    set y_right [tcl::mathfunc::max $keeper_x $y_nmos {*}$y_strips]
    metal $net(Y) [expr {$y_left - $wide / 2}] $band_bottom [expr {$y_right + $m1 / 2}] $band_top
    return [list $keeper_x [expr {$band_bottom + $cont / 2}]]
}

# PINS

proc draw::diffusion_boxes {} {
    variable gates
    variable regions
    set boxes {}
    foreach item [concat $gates $regions] {
        lassign [dict get $item range] y1 y2
        lappend boxes [list diffusion [dict get $item x1] $y1 [dict get $item x2] $y2]
    }
    return $boxes
}

# Widens a pad to meet poly of its own net that stands closer than Gat.b beside it.
proc draw::close_notch {net pad} {
    variable poly_shapes
    variable poly_space
    lassign $pad x1 y1 x2 y2
    foreach shape $poly_shapes {
        lassign $shape other sx1 sy1 sx2 sy2
        if {$other ne $net || $sy2 <= $y1 || $sy1 >= $y2} {
            continue
        }
        if {$sx1 > $x2 && $sx1 - $x2 < $poly_space} {
            set x2 $sx1
        }
        if {$sx2 < $x1 && $x1 - $sx2 < $poly_space} {
            set x1 $sx2
        }
    }
    return [list $x1 $y1 $x2 $y2]
}

# Picks the site-grid x nearest the gates where the pin, its poly pad and the bar to the gates keep
# clear of other nets, or with off_grid set any 0.01 um step after the grid; a pin under the X track
# is cut short if it still holds a Via1 landing.
proc draw::pin {net gate_list cont_y bar} {
    variable width
    variable site
    variable pin_width
    variable landing
    variable m1_end
    variable m1_space
    variable cont
    variable enclosure
    variable poly_space
    variable poly_diff
    variable pc_diff
    variable m1_shapes
    variable poly_shapes
    variable level
    variable pin
    variable off_grid
    set gate_left [tcl::mathfunc::min {*}[lmap gate $gate_list {dict get $gate x1}]]
    set gate_right [tcl::mathfunc::max {*}[lmap gate $gate_list {dict get $gate x2}]]
    set middle [expr {($gate_left + $gate_right) / 2}]
    set candidates {}
    for {set k 1} {($k + 1) * $site <= $width + 1e-6} {incr k} {
        lappend candidates [list [expr {abs($k * $site - $middle)}] [expr {$k * $site}]]
    }
    set candidates [lsort -real -index 0 $candidates]
    if {$off_grid} {
        set others {}
        for {set k [expr {int($site / 0.01)}]} {$k * 0.01 <= $width - $site + 1e-6} {incr k} {
            lappend others [list [expr {abs($k * 0.01 - $middle)}] [expr {$k * 0.01}]]
        }
        lappend candidates {*}[lsort -real -index 0 $others]
    }
    set diffusion [diffusion_boxes]
    lassign $bar bar_bottom bar_top
    foreach candidate $candidates {
        set x [lindex $candidate 1]
        set cont_box [list [expr {$x - $cont / 2}] $cont_y [expr {$x + $cont / 2}] [expr {$cont_y + $cont}]]
        set pad_box [list [expr {$x - $cont / 2 - $enclosure}] [expr {$cont_y - $enclosure}] \
            [expr {$x + $cont / 2 + $enclosure}] [expr {$cont_y + $cont + $enclosure}]]
        set bar_box [list [expr {min($gate_left, [lindex $pad_box 0])}] $bar_bottom \
            [expr {max($gate_right, [lindex $pad_box 2])}] $bar_top]
        if {![clear_of $poly_shapes $net $pad_box $poly_space]
                || ![clear_of $poly_shapes $net $bar_box $poly_space]
                || ![clear_of $diffusion $net $pad_box $poly_diff]
                || ![clear_of $diffusion $net $bar_box $poly_diff]
                || ![clear_of $diffusion $net $cont_box $pc_diff]} {
            continue
        }
        set pin_box {}
        foreach top [list $level(pin_top) $level(short_pin_top)] {
            set box [list [expr {$x - $pin_width / 2}] [expr {$cont_y - $m1_end}] [expr {$x + $pin_width / 2}] $top]
            if {$top - [lindex $box 1] >= [lindex $landing 1] - 1e-6 && [clear_of $m1_shapes $net $box $m1_space]} {
                set pin_box $box
                break
            }
        }
        if {$pin_box eq ""} {
            continue
        }
        metal $net {*}$pin_box
        poly $net {*}[close_notch $net $pad_box]
        poly $net {*}$bar_box
        contact polycont $x $cont_y
        set pin($net) $pin_box
        return $bar_box
    }
    error "no place for the $net pin"
}

proc draw::pins {} {
    variable level
    variable net
    foreach input $net(inputs) {
        pin $input [find [gates_of stack] net $input] $level(stack_cont) $level(stack_bar)
    }

    # the clock bar reaches from the clock pad over the precharge gates and at least one foot finger
    set foot [gates_of foot]
    set bar [pin $net(clock) [concat [list [lindex $foot 0]] [gates_of pre]] $level(clock_cont) $level(clock_bar)]
    lassign $bar left bottom right top
    foreach gate $foot {
        if {[dict get $gate x1] >= $left && [dict get $gate x2] <= $right} {
            poly $net(clock) [dict get $gate x1] [lindex [dict get $gate range] 1] [dict get $gate x2] $top
        }
    }
}

# Gives the output a Via1 landing where none of its Metal1 holds one: a whole strip widened first,
# centred or grown to either side, then a piece of it the landing's length.
proc draw::output_landing {} {
    variable m1_shapes
    variable net
    variable landing
    variable pin_width
    variable m1_space
    variable width
    variable edge_space
    variable grid
    lassign $landing short long
    set own [lsearch -all -inline -index 0 -exact $m1_shapes $net(Y)]
    foreach shape $own {
        lassign $shape node x1 y1 x2 y2
        set along [expr {max($x2 - $x1, $y2 - $y1)}]
        set across [expr {min($x2 - $x1, $y2 - $y1)}]
        if {$across >= $short - 1e-6 && $along >= $long - 1e-6} {
            return
        }
    }

    set whole {}
    set pieces {}
    foreach shape $own {
        lassign $shape node x1 y1 x2 y2
        set upright [expr {$y2 - $y1 >= $x2 - $x1}]
        if {!$upright} {
            lassign [list $x1 $y1 $x2 $y2] y1 x1 y2 x2
        }
        if {$y2 - $y1 < $long - 1e-6} {
            continue
        }
        set grow [expr {$pin_width - ($x2 - $x1)}]
        foreach left [list [expr {$x1 - $grow / 2}] [expr {$x1 - $grow}] $x1] {
            set right [expr {$left + $pin_width}]
            lappend whole [list $upright $left $y1 $right $y2]
            for {set bottom $y1} {$bottom + $long <= $y2 + 1e-6} {set bottom [expr {$bottom + 10 * $grid}]} {
                lappend pieces [list $upright $left $bottom $right [expr {$bottom + $long}]]
            }
            lappend pieces [list $upright $left [expr {$y2 - $long}] $right $y2]
        }
    }
    foreach candidate [concat $whole $pieces] {
        lassign $candidate upright x1 y1 x2 y2
        set box [list $x1 $y1 $x2 $y2]
        if {!$upright} {
            set box [list $y1 $x1 $y2 $x2]
        }
        lassign $box bx1 by1 bx2 by2
        if {$bx1 < $edge_space - 1e-6 || $bx2 > $width - $edge_space + 1e-6} {
            continue
        }
        if {![clear_of $m1_shapes $net(Y) $box $m1_space] || ![notch_free $net(Y) $box]} {
            continue
        }
        metal $net(Y) {*}$box
        return
    }
    error "no Via1 landing for $net(Y)"
}

# A new shape must touch or keep clear of every shape of its own net.
proc draw::notch_free {node box} {
    variable m1_shapes
    variable m1_space
    lassign $box bx1 by1 bx2 by2
    foreach shape [lsearch -all -inline -index 0 -exact $m1_shapes $node] {
        lassign $shape other ax1 ay1 ax2 ay2
        if {![touching $box [lrange $shape 1 4]]
                && hypot(max($bx1 - $ax2, $ax1 - $bx2, 0.0), max($by1 - $ay2, $ay1 - $by2, 0.0)) < $m1_space - 1e-6} {
            return 0
        }
    }
    return 1
}

# LABELS AND PORTS

proc draw::labels {} {
    variable ports
    variable pin
    variable net
    variable width
    variable rail
    variable vdd_rail
    variable m1_shapes
    variable regions
    set pin(VSS) [list 0 -$rail $width $rail]
    set pin(VDD) [list 0 $vdd_rail $width [expr {$vdd_rail + 2 * $rail}]]
    set y_x [dict get [lindex [find [find $regions row n] net $net(Y)] end] cont_x]
    foreach shape $m1_shapes {
        lassign $shape node x1 y1 x2 y2
        if {$node eq $net(Y) && $x1 < $y_x && $x2 > $y_x && $y2 - $y1 > 1.0} {
            set pin($net(Y)) [lrange $shape 1 4]
        }
    }
    foreach {name index class use} $ports {
        lassign [lmap value $pin($name) {snap $value}] x1 y1 x2 y2
        box values ${x1}um ${y1}um ${x2}um ${y2}um
        label $name FreeSans 0.1um 0 0 0 c metal1
        port make $index
        port class $class
        port use $use
    }

    # inner nets keep their names in the extraction even when the match fails
    foreach node [concat [list $net(X)] $net(inner)] {
        lassign [lindex [lsearch -all -inline -index 0 -exact $m1_shapes $node] 0] node x1 y1 x2 y2
        set x [snap [expr {($x1 + $x2) / 2}]]
        set y [snap [expr {($y1 + $y2) / 2}]]
        box values ${x}um ${y}um ${x}um ${y}um
        label $node c metal1
    }
}

# CELL

# The nMOS row alone, with each input pin tried by itself, which refuses a row position quickly
# before every pMOS position is tried with it.
proc draw::n_row_fits {sites n_x0} {
    variable site
    variable width
    variable level
    variable net
    variable gates
    variable regions
    variable m1_shapes
    variable poly_shapes
    variable painting
    set painting 0
    set gates {}
    set regions {}
    set m1_shapes {}
    set poly_shapes {}
    set width [snap [expr {$sites * $site}]]
    levels 0
    place n $n_x0 1
    gate_poly
    nmos_wiring
    crossings
    set drawn [list $m1_shapes $poly_shapes]
    foreach input $net(inputs) {
        pin $input [find [gates_of stack] net $input] $level(stack_cont) $level(stack_bar)
        lassign $drawn m1_shapes poly_shapes
    }
}

# Draws the cell with the rows from n_x0 and p_x0; dry only records the shapes.
proc draw::layout {sites n_x0 p_x0 high clock_high dry} {
    variable site
    variable width
    variable gates
    variable regions
    variable m1_shapes
    variable poly_shapes
    variable pin
    variable painting
    variable high_contacts
    set painting [expr {!$dry}]
    set high_contacts $high
    set gates {}
    set regions {}
    set m1_shapes {}
    set poly_shapes {}
    array unset pin
    set width [snap [expr {$sites * $site}]]
    levels $clock_high
    place n $n_x0 1
    place p $p_x0 1
    rails
    diffusion
    gate_poly
    nmos_wiring
    set keeper [pmos_wiring]
    crossings
    pins
    output_landing
    crossings
    return $keeper
}

# Row positions in a cell of the given sites: the nMOS row centred, or else moved along the cell to
# put the middle of an input's gates on the pin grid; for each, both rows ending together first, then
# the pMOS row stepping away along the cell.
proc draw::arrangements {sites n_length p_length moved} {
    variable site
    variable side_margin
    variable p_margin
    variable gates
    variable net
    set width [expr {$sites * $site}]
    set right [snap [expr {($width + max($n_length, $p_length)) / 2}]]
    set centred [snap [expr {$right - $n_length}]]
    set n_starts {}
    if {$moved} {
        set gates {}
        place n $centred 1
        set shifts {}
        foreach input $net(inputs) {
            set own [find [gates_of stack] net $input]
            set middle [expr {([dict get [lindex $own 0] x1] + [dict get [lindex $own end] x2]) / 2}]
            set shift [expr {round($middle / $site) * $site - $middle}]
            set other [expr {$shift < 0 ? $shift + $site : $shift - $site}]
            lappend shifts [list [expr {abs($shift)}] $shift] [list [expr {abs($other)}] $other]
        }
        foreach shift [lmap item [lsort -real -index 0 $shifts] {lindex $item 1}] {
            set n_x0 [snap [expr {$centred + $shift}]]
            if {abs($n_x0 - $centred) > 0.001 && $n_x0 ni $n_starts
                    && $n_x0 >= $side_margin - 1e-6 && $n_x0 + $n_length <= $width - $side_margin + 1e-6} {
                lappend n_starts $n_x0
            }
        }
    } else {
        lappend n_starts $centred
    }

    set found {}
    foreach n_x0 $n_starts {
        set compact [snap [expr {$n_x0 + $n_length - $p_length}]]
        set positions {}
        for {set p_x0 $p_margin} {$p_x0 <= $width - $p_margin - $p_length + 1e-6} \
                {set p_x0 [expr {$p_x0 + 0.05}]} {
            lappend positions [list [expr {abs($p_x0 - $compact)}] [snap $p_x0]]
        }
        if {$compact >= $p_margin - 1e-6 && $compact + $p_length <= $width - $p_margin + 1e-6} {
            lappend found [list $n_x0 $compact]
        }
        foreach position [lsort -real -index 0 $positions] {
            lappend found [list $n_x0 [lindex $position 1]]
        }
    }
    return $found
}

proc draw::finish {sites} {
    variable cell
    variable root
    variable width
    variable height
    box values 0um 0um 0um 0um
    getcell brdyn_tpl_$sites
    identify template
    property FIXED_BBOX "0 0 $width $height"
    property LEFclass CORE
    property LEFsite CoreSite
    property LEFsymmetry "X Y"
    property generator cells/$cell/draw.tcl
    set mag [file join $root cells $cell $cell.mag]
    save [file rootname $mag]

    # Magic writes the template's path from its working folder and stamps the time; both are fixed here
    set channel [open $mag r]
    set text [read $channel]
    close $channel
    regsub -line {^timestamp \d+$} $text {timestamp 0} text
    regsub -line "^use brdyn_tpl_$sites .*\$\\n(timestamp \\d+\\n)?" $text \
        "use brdyn_tpl_$sites  template ../../build/template\n" text
    set channel [open $mag w]
    puts -nonewline $channel $text
    close $channel
}

# Both rows' chains that the search tries, each pair with its row lengths.
proc draw::chain_pairs {} {
    variable chains
    set pairs {}
    set n_index 0
    foreach n_ends [chain_choices n] {
        incr n_index
        foreach p_ends [chain_choices p] {
            set chains [dict create n [chain_items n $n_ends] p [chain_items p $p_ends]]
            if {[catch {
                levels 0
                set n_length [place n 0.0 0]
                set p_length [place p 0.0 0]
            }]} {
                continue
            }
            lappend pairs [list $chains $n_length $p_length $n_index]
        }
    }
    return $pairs
}

# One pass over the chains, clock bars and row positions at one width; returns the first that fits.
proc draw::search {sites pairs moved refused_name} {
    upvar 1 $refused_name refused
    variable site
    variable side_margin
    variable p_margin
    variable chains
    variable off_grid
    variable n_rows
    foreach pair $pairs {
        lassign $pair chains n_length p_length n_index
        if {$n_length + 2 * $side_margin > $sites * $site + 1e-6
                || $p_length + 2 * $p_margin > $sites * $site + 1e-6} {
            continue
        }
        foreach {high clock_high} {0 0 0 1 1 0 1 1} {
            foreach arrangement [arrangements $sites $n_length $p_length $moved] {
                lassign $arrangement n_x0 p_x0
                set key [list $n_index $sites $n_x0 $off_grid]
                if {![dict exists $n_rows $key]} {
                    set fits [expr {![catch {n_row_fits $sites $n_x0} message]}]
                    dict set n_rows $key $fits
                    if {!$fits} {
                        dict lappend refused "nMOS row alone: $message" $sites/$n_x0
                    }
                }
                if {![dict get $n_rows $key]} {
                    continue
                }
                if {[catch {layout $sites $n_x0 $p_x0 $high $clock_high 1} message]} {
                    dict lappend refused $message $sites/$p_x0
                    continue
                }
                return [list $n_x0 $p_x0 $high $clock_high]
            }
        }
    }
    return {}
}

# The narrowest cell that fits. At each width the nMOS row is tried centred, then moved to put an
# input's gates on the pin grid, and only then are pins let off the grid; within each pass the fewest
# diffusion breaks, every pMOS contact and the low clock bar come first.
proc draw::main {name size_table circuit_table port_list} {
    variable cell
    variable root
    variable site
    variable side_margin
    variable p_margin
    variable width
    variable pin
    variable ports
    variable off_grid
    variable n_rows
    read_tables $name $size_table $circuit_table $port_list
    crashbackups stop
    addpath [file join $root build template]
    load $cell -silent

    levels 0
    set pairs [chain_pairs]
    if {[llength $pairs] == 0} {
        error "$cell: no chain of either row holds its contacts"
    }
    set shortest [tcl::mathfunc::min {*}[lmap pair $pairs {
        expr {max([lindex $pair 1] + 2 * $side_margin, [lindex $pair 2] + 2 * $p_margin)}
    }]]
    set fewest [expr {int(ceil($shortest / $site - 1e-6))}]
    set refused [dict create]
    set n_rows [dict create]
    for {set sites $fewest} {$sites <= $fewest + 3} {incr sites} {
        foreach {moved off_grid} {0 0 1 0 0 1} {
            set found [search $sites $pairs $moved refused]
            if {$found eq ""} {
                continue
            }
            lassign $found n_x0 p_x0 high clock_high
            set keeper [layout $sites $n_x0 $p_x0 $high $clock_high 0]
            labels
            finish $sites
            puts "$cell: $sites sites, $width um; rows from $n_x0 and $p_x0 um;\
                high pMOS contacts $high, high clock bar $clock_high"
            foreach row {n p} {
                puts "$row row: [join [lmap item [chain $row] {
                    expr {[lindex $item 0] eq "break" ? "|" : [lindex $item 1]}
                }]]"
            }
            puts "keeper contact at [join [lmap value $keeper {snap $value}] {, }] um"
            foreach {port index class use} $ports {
                if {$use eq "signal"} {
                    puts "pin $port x [snap [expr {([lindex $pin($port) 0] + [lindex $pin($port) 2]) / 2}]]"
                }
            }
            return
        }
    }
    dict for {message cases} $refused {
        puts "refused [llength $cases] times: $message"
    }
    error "$cell: no arrangement fits"
}
