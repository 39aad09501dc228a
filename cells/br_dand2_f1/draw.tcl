# SIZES
# device  w (um)  l (um)  ng, as in br_dand2_f1.spice
set sizes {
    pre  1.5  0.13 2
    keep 0.15 0.5  1
    a    1.92 0.13 2
    b    1.92 0.13 2
    foot 3.84 0.13 4
    pout 2.24 0.13 2
    nout 0.15 0.13 1
}

# CIRCUIT
# device  row  source and drain nets in chain order  gate net
set circuit {
    a    n {X N1}   A
    b    n {N1 N2}  B
    foot n {N2 VSS} CLK
    nout n {VSS Y}  X
    pre  p {VDD X}  CLK
    keep p {X VDD}  Y
    pout p {VDD Y}  X
}

namespace eval draw {
    variable cell br_dand2_f1
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]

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
    variable n_floor 0.48           ;# pSD.j from the substrate tap strip
    variable n_ceiling 1.44         ;# NW.d
    variable p_ceiling 3.30         ;# grown pSD stays inside the strip

    # PORTS
    variable ports {
        A   1 input         signal
        B   2 input         signal
        CLK 3 input         signal
        Y   4 output        signal
        VDD 5 bidirectional power
        VSS 6 bidirectional ground
    }

    variable level
    variable width
    variable gates {}
    variable regions {}
    variable m1_shapes {}
    variable poly_shapes {}
    variable pin
    variable painting 1
    variable high_contacts 0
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

proc draw::apart {box1 box2 space} {
    lassign $box1 ax1 ay1 ax2 ay2
    lassign $box2 bx1 by1 bx2 by2
    set dx [expr {max($bx1 - $ax2, $ax1 - $bx2, 0.0)}]
    set dy [expr {max($by1 - $ay2, $ay1 - $by2, 0.0)}]
    return [expr {hypot($dx, $dy) >= $space - 1e-6}]
}

proc draw::clear_of {shapes net box space} {
    foreach shape $shapes {
        if {[lindex $shape 0] ne $net && ![apart [lrange $shape 1 4] $box $space]} {
            return 0
        }
    }
    return 1
}

proc draw::crossings {} {
    variable m1_shapes
    variable poly_shapes
    variable m1_space
    variable poly_space
    foreach {shapes space layer} [list $m1_shapes $m1_space Metal1 $poly_shapes $poly_space poly] {
        set count [llength $shapes]
        for {set i 0} {$i < $count} {incr i} {
            set first [lindex $shapes $i]
            for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
                set second [lindex $shapes $j]
                if {[lindex $first 0] ne [lindex $second 0]
                        && ![apart [lrange $first 1 4] [lrange $second 1 4] $space]} {
                    error "$layer of [lindex $first 0] and [lindex $second 0] too close"
                }
            }
        }
    }
}

# SIZES AND CHAINS

proc draw::device {name key} {
    global sizes
    foreach {device w l ng} $sizes {
        if {$device eq $name} {
            set finger [snap [expr {double($w) / $ng}]]
            return [dict get [dict create w $w l $l ng $ng finger $finger] $key]
        }
    }
    error "no size for $name"
}

proc draw::row_devices {row} {
    global circuit
    set found {}
    foreach {device side nets gate} $circuit {
        if {$side eq $row} {
            lappend found $device $nets $gate
        }
    }
    return $found
}

# Source and drain nets of every finger, in the order that breaks the diffusion least.
proc draw::chain {row} {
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

    set best {}
    set fewest 1000
    foreach choice $choices {
        set breaks 0
        for {set i 1} {$i < [llength $choice]} {incr i} {
            if {[lindex $choice $i-1 1] ne [lindex $choice $i 0]} {
                incr breaks
            }
        }
        if {$breaks < $fewest} {
            set fewest $breaks
            set best $choice
        }
    }

    set items {}
    foreach {device nets gate} $groups ends $best {
        lassign $ends first last
        set other [expr {$first eq [lindex $nets 0] ? [lindex $nets 1] : [lindex $nets 0]}]
        if {[llength $items] > 0 && [lindex $items end 1] ne $first} {
            lappend items [list break]
        }
        if {[llength $items] == 0 || [lindex $items end 0] eq "break"} {
            lappend items [list region $first]
        }
        set net $first
        for {set finger 0} {$finger < [device $device ng]} {incr finger} {
            set net [expr {$net eq $first ? $other : $first}]
            lappend items [list gate $device $gate] [list region $net]
        }
    }
    return $items
}

# LEVELS

# Heights of the tracks and bars, from the nMOS diffusion top up and the VDD contacts down.
proc draw::levels {clock_high} {
    variable level
    variable n_floor
    variable n_ceiling
    variable p_ceiling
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
    foreach device {a b foot} {
        set widest [expr {max($widest, [device $device finger])}]
    }
    set top [snap [expr {$n_floor + $widest}]]
    if {$top > $n_ceiling} {
        error "nMOS fingers of $widest um do not fit under y $n_ceiling"
    }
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
    switch -- $device {
        nout {return [list $n_floor [expr {$n_floor + $finger}]]}
        a - b - foot {return [list [expr {$level(n_top) - $finger}] $level(n_top)]}
        default {return [list [expr {$p_ceiling - $finger}] $p_ceiling]}
    }
}

# The channel grown to hold a contact, away from the side it is aligned to.
proc draw::widened {device} {
    variable cont
    variable enclosure
    variable n_floor
    lassign [channel $device] y1 y2
    set height [expr {$cont + 2 * $enclosure}]
    if {$y1 == $n_floor} {
        return [list $y1 [expr {max($y2, $y1 + $height)}]]
    }
    return [list [expr {min($y1, $y2 - $height)}] $y2]
}

proc draw::overlap {range1 range2} {
    return [list [expr {max([lindex $range1 0], [lindex $range2 0])}] \
        [expr {min([lindex $range1 1], [lindex $range2 1])}]]
}

# Contact window of a net in a row, before the region's own diffusion is taken into account.
proc draw::window {row net {high 0}} {
    variable level
    variable m1_space
    variable m1_end
    set low -100.0
    set top 100.0
    if {$row eq "n"} {
        switch -- $net {
            VSS - N1 {set top [expr {[lindex $level(n2_track) 0] - $m1_space}]}
            X {set low [expr {[lindex $level(n1_track) 1] + $m1_space + $m1_end}]}
        }
    } elseif {$net eq "VDD"} {
        set low $level(vdd_cont)
    } elseif {$high} {
        set low $level(high_cont)
    }
    return [list $low $top]
}

proc draw::contacts_fit {row net range} {
    variable enclosure
    variable cont
    variable level
    lassign [window $row $net] low high
    set low [expr {max($low, [lindex $range 0] + $enclosure)}]
    set high [expr {min($high, [lindex $range 1] - $enclosure)}]
    if {$row eq "n" && $net eq "N2"} {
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
        lassign [lindex $items $i] kind name gate_net
        if {$kind eq "break"} {
            set x [expr {$x + $diff_space}]
            continue
        }
        if {$kind eq "gate"} {
            set length [device $name l]
            if {$record} {
                lappend gates [dict create device $name net $gate_net row $row \
                    x1 $x x2 [expr {$x + $length}] range [channel $name]]
            }
            set x [expr {$x + $length}]
            continue
        }

        set before [lindex $items $i-1]
        set after [lindex $items $i+1]
        set left [expr {$i > 0 && [lindex $before 0] eq "gate" ? [lindex $before 1] : ""}]
        set right [expr {$i < $count - 1 && [lindex $after 0] eq "gate" ? [lindex $after 1] : ""}]
        if {$left eq "" || $right eq ""} {
            set neighbour [expr {$left eq "" ? $right : $left}]
            set range [channel $neighbour]
            set gap $cont_gate
            set shape end
            if {![contacts_fit $row $name $range]} {
                # a narrow finger gets a taller pad, kept Gat.d clear of its poly
                set range [widened $neighbour]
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
            if {[contacts_fit $row $name $common]} {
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
            }
        }
        if {![contacts_fit $row $name $range]} {
            error "no room for a $name contact in the $row row"
        }
        if {$record} {
            lappend regions [dict create net $name row $row x1 $x x2 [expr {$x + $width}] \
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

proc draw::gates_of {device} {
    variable gates
    return [find $gates device $device]
}

proc draw::span {row net} {
    variable regions
    set xs [lmap region [find [find $regions row $row] net $net] {dict get $region cont_x}]
    return [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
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
    lassign [window $row $net $high_window] window_low window_high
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
        switch -- [dict get $gate device] {
            a - b {set top [lindex $level(stack_bar) 1]}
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
    poly CLK [dict get [lindex $foot 0] x1] $foot_bar [dict get [lindex $foot end] x2] [expr {$foot_bar + $poly_width}]
}

# NMOS WIRING

proc draw::nmos_wiring {} {
    variable regions
    variable level
    variable cont
    variable m1
    variable m1_end
    variable m1_space
    set wide [expr {$cont + 2 * $m1_end}]
    set half [expr {$wide / 2}]
    lassign $level(n1_track) n1_bottom n1_top
    lassign $level(n2_track) n2_bottom n2_top

    # N1 under the stack, N2 along the top of the diffusion
    lassign [span n N1] n1_left n1_right
    metal N1 [expr {$n1_left - $half}] $n1_bottom [expr {$n1_right + $half}] $n1_top
    lassign [span n N2] left right
    metal N2 [expr {$left - $half}] $n2_bottom [expr {$right + $half}] $n2_top

    # X runs along the top of the stack to the row's left end, where it rises clear of the pins
    set x_stub [dict get [lindex [find $regions row n] 0] cont_x]
    metal X [expr {$x_stub - $m1 / 2}] $n2_bottom [expr {[lindex [span n X] 1] + $half}] $n2_top
    metal X [expr {$x_stub - $m1 / 2}] $n2_bottom [expr {$x_stub + $m1 / 2}] [lindex $level(band_track) 1]

    foreach region [find $regions row n] {
        set net [dict get $region net]
        set x [dict get $region cont_x]
        switch -- $net {
            VSS {
                set bottoms [region_contacts $region bottom]
                metal VSS [expr {$x - $half}] 0 [expr {$x + $half}] [expr {[lindex $bottoms end] + $cont}]
            }
            N1 {
                set bottoms [region_contacts $region bottom]
                metal N1 [expr {$x - $half}] $n1_bottom [expr {$x + $half}] [expr {[lindex $bottoms end] + $cont}]
            }
            N2 {
                set low -100.0
                if {$x > $n1_left - $wide - $m1_space && $x < $n1_right + $wide + $m1_space} {
                    set low [expr {$n1_top + $m1_space}]
                }
                set bottoms [region_contacts $region top $low $n2_top]
                metal N2 [expr {$x - $half}] [lindex $bottoms 0] [expr {$x + $half}] $n2_top
            }
            X {
                set bottoms [region_contacts $region top]
                metal X [expr {$x - $m1 / 2}] [expr {[lindex $bottoms 0] - $m1_end}] [expr {$x + $m1 / 2}] $n2_top
            }
            Y {
                set bottoms [region_contacts $region bottom]
                metal Y [expr {$x - $m1 / 2}] [expr {[lindex $bottoms 0] - $m1_end}] \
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
    variable cont
    variable m1
    variable m1_end
    variable vdd_rail
    variable enclosure
    variable high_contacts
    set wide [expr {$cont + 2 * $m1_end}]
    lassign $level(band_track) band_bottom band_top
    lassign $level(x_track) x_bottom x_top

    # the X region beside the keeper takes X down to its own track; POUT's contact is left of POUT
    set x_drop [lindex [span p X] 1]
    set pad_x [dict get [lindex [find $regions right pout] 0] cont_x]
    set y_strips {}
    foreach region [find $regions row p] {
        set net [dict get $region net]
        set x [dict get $region cont_x]
        if {$net eq "VDD"} {
            set bottoms [region_contacts $region top]
            metal VDD [expr {$x - $wide / 2}] [lindex $bottoms 0] [expr {$x + $wide / 2}] $vdd_rail
            continue
        }
        set low -100.0
        set high_window $high_contacts
        if {$x == $x_drop && $high_contacts} {
            set low $x_bottom
            set high_window 0
        }
        set bottoms [region_contacts $region bottom $low 100.0 $high_window]
        set bottom [expr {[lindex $bottoms 0] - $m1_end}]
        set top [expr {[lindex $bottoms end] + $cont + $m1_end}]
        if {$net eq "X"} {
            set top [expr {max($top, $band_top)}]
            if {$x == $x_drop} {
                set bottom [expr {min($bottom, $x_bottom)}]
            }
        } else {
            lappend y_strips $x
        }
        metal $net [expr {$x - $m1 / 2}] $bottom [expr {$x + $m1 / 2}] $top
    }

    set x_stub [dict get [lindex [find $regions row n] 0] cont_x]
    set x_left [expr {min($x_stub, [lindex [span p X] 0])}]
    metal X [expr {$x_left - $m1 / 2}] $band_bottom [expr {$x_drop + $m1 / 2}] $band_top
    metal X [expr {$x_drop - $m1 / 2}] $x_bottom [expr {$pad_x + $m1 / 2}] $x_top
    metal X [expr {$pad_x - $m1 / 2}] [expr {$level(output_cont) - $m1_end}] [expr {$pad_x + $m1 / 2}] $x_top
    contact polycont $pad_x $level(output_cont)

    # the POUT fingers and the NOUT gate meet on one bar, with the X contact at its left end
    lassign $level(output_bar) output_bottom output_top
    set left [expr {$pad_x - $cont / 2 - $enclosure}]
    set right $left
    foreach gate [concat [gates_of pout] [gates_of nout]] {
        set left [expr {min($left, [dict get $gate x1])}]
        set right [expr {max($right, [dict get $gate x2])}]
    }
    poly X $left $output_bottom $right $output_top

    # the keeper's gate contact is its only own contact; Y runs from it on the band track
    set keeper [lindex [gates_of keep] 0]
    set keeper_x [expr {([dict get $keeper x1] + [dict get $keeper x2]) / 2}]
    contact polycont $keeper_x $band_bottom
    set y_nmos [dict get [lindex [find [find $regions row n] net Y] end] cont_x]
    set y_left [tcl::mathfunc::min $keeper_x $y_nmos {*}$y_strips]
    set y_right [tcl::mathfunc::max $keeper_x $y_nmos {*}$y_strips]
    metal Y [expr {$y_left - $wide / 2}] $band_bottom [expr {$y_right + $m1 / 2}] $band_top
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
# clear of other nets; a pin under the X track is cut short if it keeps the area of M1.d.
proc draw::pin {net gate_list cont_y bar} {
    variable width
    variable site
    variable m1
    variable m1_end
    variable m1_space
    variable m1_area
    variable cont
    variable enclosure
    variable poly_space
    variable poly_diff
    variable pc_diff
    variable m1_shapes
    variable poly_shapes
    variable level
    variable pin
    set gate_left [tcl::mathfunc::min {*}[lmap gate $gate_list {dict get $gate x1}]]
    set gate_right [tcl::mathfunc::max {*}[lmap gate $gate_list {dict get $gate x2}]]
    set middle [expr {($gate_left + $gate_right) / 2}]
    set candidates {}
    for {set k 1} {($k + 1) * $site <= $width + 1e-6} {incr k} {
        lappend candidates [list [expr {abs($k * $site - $middle)}] [expr {$k * $site}]]
    }
    set diffusion [diffusion_boxes]
    lassign $bar bar_bottom bar_top
    foreach candidate [lsort -real -index 0 $candidates] {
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
            set box [list [expr {$x - $m1 / 2}] [expr {$cont_y - $m1_end}] [expr {$x + $m1 / 2}] $top]
            if {($top - [lindex $box 1]) * $m1 >= $m1_area && [clear_of $m1_shapes $net $box $m1_space]} {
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
    pin A [gates_of a] $level(stack_cont) $level(stack_bar)
    pin B [gates_of b] $level(stack_cont) $level(stack_bar)

    # the clock bar reaches from the CLK pad over the precharge gates and at least one foot finger
    set foot [gates_of foot]
    set bar [pin CLK [concat [list [lindex $foot 0]] [gates_of pre]] $level(clock_cont) $level(clock_bar)]
    lassign $bar left bottom right top
    foreach gate $foot {
        if {[dict get $gate x1] >= $left && [dict get $gate x2] <= $right} {
            poly CLK [dict get $gate x1] [lindex [dict get $gate range] 1] [dict get $gate x2] $top
        }
    }
}

# LABELS AND PORTS

proc draw::labels {} {
    variable ports
    variable pin
    variable width
    variable rail
    variable vdd_rail
    variable m1_shapes
    variable regions
    set pin(VSS) [list 0 -$rail $width $rail]
    set pin(VDD) [list 0 $vdd_rail $width [expr {$vdd_rail + 2 * $rail}]]
    set y_x [dict get [lindex [find [find $regions row n] net Y] end] cont_x]
    foreach shape $m1_shapes {
        lassign $shape net x1 y1 x2 y2
        if {$net eq "Y" && $x1 < $y_x && $x2 > $y_x && $y2 - $y1 > 1.0} {
            set pin(Y) [lrange $shape 1 4]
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
    foreach net {X N1 N2} {
        lassign [lindex [lsearch -all -inline -index 0 -exact $m1_shapes $net] 0] net x1 y1 x2 y2
        set x [snap [expr {($x1 + $x2) / 2}]]
        set y [snap [expr {($y1 + $y2) / 2}]]
        box values ${x}um ${y}um ${x}um ${y}um
        label $net c metal1
    }
}

# CELL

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
    pins
    crossings
    return $keeper
}

# Row positions in a cell of the given sites: both rows ending together first, then the pMOS row
# stepping away along the cell.
proc draw::arrangements {sites n_length p_length} {
    variable site
    variable side_margin
    set width [expr {$sites * $site}]
    set right [snap [expr {($width + max($n_length, $p_length)) / 2}]]
    set n_x0 [snap [expr {$right - $n_length}]]
    set compact [snap [expr {$right - $p_length}]]
    set positions {}
    for {set p_x0 $side_margin} {$p_x0 <= $width - $side_margin - $p_length + 1e-6} \
            {set p_x0 [expr {$p_x0 + 0.05}]} {
        lappend positions [list [expr {abs($p_x0 - $compact)}] [snap $p_x0]]
    }
    set found [list [list $n_x0 $compact]]
    foreach position [lsort -real -index 0 $positions] {
        lappend found [list $n_x0 [lindex $position 1]]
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

# The narrowest cell whose pins fit, preferring every pMOS contact and the low clock bar.
proc draw::main {} {
    variable cell
    variable root
    variable site
    variable side_margin
    variable width
    variable pin
    crashbackups stop
    addpath [file join $root build template]
    load $cell -silent
    levels 0
    set n_length [place n 0.0 0]
    set p_length [place p 0.0 0]
    set fewest [expr {int(ceil((max($n_length, $p_length) + 2 * $side_margin) / $site - 1e-6))}]
    set refused [dict create]
    for {set sites $fewest} {$sites <= $fewest + 3} {incr sites} {
        foreach {high clock_high} {0 0 0 1 1 0 1 1} {
            foreach arrangement [arrangements $sites $n_length $p_length] {
                lassign $arrangement n_x0 p_x0
                if {[catch {layout $sites $n_x0 $p_x0 $high $clock_high 1} message]} {
                    dict lappend refused $message $sites/$p_x0
                    continue
                }
                set keeper [layout $sites $n_x0 $p_x0 $high $clock_high 0]
                labels
                finish $sites
                puts "$cell: $sites sites, $width um; rows from $n_x0 and $p_x0 um;\
                    high pMOS contacts $high, high clock bar $clock_high"
                puts "keeper contact at [join [lmap value $keeper {snap $value}] {, }] um"
                foreach name {A B CLK Y} {
                    puts "pin $name x [snap [expr {([lindex $pin($name) 0] + [lindex $pin($name) 2]) / 2}]]"
                }
                return
            }
        }
    }
    dict for {message cases} $refused {
        puts "refused [llength $cases] times: $message"
    }
    error "no arrangement fits"
}

draw::main
quit -noprompt
