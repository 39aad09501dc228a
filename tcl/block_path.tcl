namespace eval brdyn {
    variable block_path_corner tt
    variable block_path_bench benches/block_path.sp

    variable block_path_period 40.0   ;# ns, high for the first half
    variable block_path_limit 0.10    ;# ngspice against OpenSTA, either way

    # TRANSIENT
    # CLK is held low for block_path_start before it rises, so the evaluate follows a precharge. The
    # window after the launch is block_path_window times OpenSTA's delay, so a path up to that much
    # slower still gets its figure and fails the comparison instead of the measurement.
    variable block_path_start 0.5e-9
    variable block_path_window 3.0
    variable block_path_step 2e-12
}

# OPENSTA

# The worst path runs from the rise of a domino cell's CLK pin to the D pin of a latch. Every latch
# endpoint borrows, so each slack is zero and OpenSTA's order says nothing about length, and every
# arrival holds its start's clock latency. Each start is therefore reported on its own, with every
# endpoint it reaches, and the longest is taken from the data path delays in block_path_longest.
namespace eval brdyn {
    variable block_path_sta_template {
read_liberty @kit
read_liberty @project
read_verilog @netlist
link_design @top
@spef
create_clock -name CLK -period @period -waveform {0 @half} [get_ports CLK]
set_propagated_clock [get_clocks CLK]

puts "== pins"
foreach net [get_nets *] {
    foreach pin [get_pins -of_objects $net] {
        set cell [get_property [get_cells -of_objects $pin] ref_name]
        puts [list pin [get_full_name $net] [get_full_name $pin] $cell [get_property $pin lib_pin_name] \
            [get_property $pin direction]]
    }
    foreach port [get_ports -quiet -of_objects $net] {
        puts [list port [get_full_name $net] [get_full_name $port] [get_property $port direction]]
    }
}

puts "== paths"
set starts [get_pins -of_objects [get_cells -filter "ref_name =~ br_d*"] -filter "lib_pin_name == CLK"]
set ends [get_pins -of_objects [get_cells -filter "ref_name =~ sg13g2_dl*"] -filter "lib_pin_name == D"]
foreach start $starts {
    report_checks -path_delay max -rise_from $start -to $ends -group_path_count [llength $ends] \
        -endpoint_path_count 1 -fields {fanout cap slew input_pins net} -digits 4
}
puts "== end"
}
}

proc brdyn::block_path_sta {folder netlist spef {top eqsel_r1}} {
    variable block_path_corner
    variable block_path_period
    variable block_path_sta_template
    lassign [sta_libraries $block_path_corner] kit project
    foreach file [list $netlist {*}[expr {$spef eq "" ? {} : [list $spef]}]] {
        if {![file readable $file]} {
            fail "no [relative $file]"
        }
    }
    set script [string map [list @kit [list $kit] @project [list $project] \
        @netlist [list $netlist] @top $top @period $block_path_period @half [expr {$block_path_period / 2}] \
        @spef [expr {$spef eq "" ? "" : [list read_spef $spef]}]] $block_path_sta_template]
    file mkdir $folder
    write_file [file join $folder sta.tcl] $script
    set log [file join $folder sta.log]
    run $log [tool sta] -no_init -no_splash -exit [file join $folder sta.tcl]
    set text [read_file $log]
    set complaints [sta_complaints $text]
    if {[llength $complaints] > 0} {
        fail "OpenSTA: [lindex $complaints 0] (log [relative $log])"
    }
    return $text
}

# The pin list and the path reports of a run's log, which must reach its end line.
proc brdyn::block_path_sections {text} {
    sta_section $text end
    return [list [sta_section $text pins] [sta_section $text paths]]
}

# Our Liberty and the kit's, as the path's cells look them up.
proc brdyn::block_path_libraries {} {
    variable block_path_corner
    lassign [sta_libraries $block_path_corner] kit project
    return [dict create kit [read_file $kit] project [read_file $project]]
}

# PINS

# Pins and ports of each net: a dict net -> {pins {{pin cell lib_pin direction} ...} ports {...}}.
proc brdyn::block_path_pins {text} {
    set nets [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        if {[catch {llength $line} count]} {
            set count 0
        }
        set kind [expr {$count > 0 ? [lindex $line 0] : ""}]
        if {$kind eq "pin" && $count == 6 && [lindex $line 5] in {input output bidirect}} {
            lassign $line kind net pin cell lib_pin direction
            set entry [list $pin $cell $lib_pin $direction]
        } elseif {$kind eq "port" && $count == 4} {
            lassign $line kind net port direction
            set entry [list $port $direction]
        } else {
            fail "cannot read line $number of the pin list: '$line'"
        }
        set key ${kind}s
        set entries [expr {[dict exists $nets $net $key] ? [dict get $nets $net $key] : {}}]
        dict set nets $net $key [linsert $entries end $entry]
    }
    if {[dict size $nets] == 0} {
        fail "the pin list is empty"
    }
    return $nets
}

# PATH REPORTS

# Lines outside the data path that a report may hold, each read as a known label among numbers.
namespace eval brdyn {
    variable block_path_report_labels {
        {clock \S+ \((rise|fall) edge\)}
        {clock network delay \((propagated|ideal)\)}
        {clock reconvergence pessimism}
        {clock uncertainty}
        {clock latency difference}
        {time borrowed from endpoint}
        {library setup time}
        {data required time}
        {data arrival time}
        {slack \((MET|VIOLATED)\)}
        {\S+ nominal pulse width}
        {max time borrow}
        {actual time borrow}
        {CRPR difference}
        {open edge CRPR}
        {time given to startpoint}
        {[\^v] \S+ \(\S+\)}
    }
}

# Every path of a report_checks text, each a dict: start, end, launch (time at the launching pin),
# arrival, delay (arrival less launch) and points, each point a dict of pin, cell, edge, kind (in or
# out), slew, delay and time, and for an output fanout, cap and net. A line that is not read fails.
proc brdyn::block_path_reports {text} {
    variable block_path_report_labels
    set number {-?\d+\.\d+}
    set paths {}
    set path {}
    set part none
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        set where "line $line_number of the path report"
        if {[regexp {^Startpoint: (\S+) } $line -> start]} {
            if {$path ne ""} {
                lappend paths [block_path_close $path]
            }
            set path [dict create start $start points {} line $line_number]
            set part head
            continue
        }
        if {[string trim $line] eq "" || [regexp {^-+$} $line] || $line eq "No paths found."} {
            continue
        }
        if {$part eq "none"} {
            fail "$where comes before any path: '$line'"
        }
        if {[regexp {^Endpoint: (\S+) } $line -> end]} {
            dict set path end $end
            continue
        }
        if {[regexp {^Path (Group|Type): \S+$} $line] || $line eq "Time Borrowing Information"} {
            continue
        }
        if {[regexp {^\s*Fanout\s+Cap\s+Slew\s+Delay\s+Time\s+Description\s*$} $line]} {
            set part data
            continue
        }

        if {$part eq "data"} {
            if {[regexp "^\\s+($number)\\s+($number)\\s+clock \\S+ \\(rise edge\\)$" $line]} {
                continue
            }
            if {[regexp "^\\s+($number)\\s+($number)\\s+clock network delay \\((propagated|ideal)\\)$" $line]} {
                continue
            }
            if {[regexp "^\\s+($number)\\s+($number)\\s+($number)\\s+(\[\\^v\])\\s+(\\S+)\\s+\\((\\S+)\\)$" \
                    $line -> slew delay time edge pin cell]} {
                dict lappend path points [dict create pin $pin cell $cell edge $edge kind in \
                    slew $slew delay $delay time $time]
                continue
            }
            if {[regexp "^\\s+(\\d+)\\s+($number)\\s+($number)\\s+($number)\\s+($number)\\s+(\[\\^v\])\\s+(\\S+)\\s+\\((\\S+)\\)$" \
                    $line -> fanout cap slew delay time edge pin cell]} {
                dict lappend path points [dict create pin $pin cell $cell edge $edge kind out \
                    fanout $fanout cap $cap slew $slew delay $delay time $time]
                continue
            }
            if {[regexp {^\s+(\S+) \(net\)$} $line -> net]} {
                set points [dict get $path points]
                if {[llength $points] == 0 || [dict get [lindex $points end] kind] ne "out"
                        || [dict exists [lindex $points end] net]} {
                    fail "$where names net $net after no output pin"
                }
                lset points end [dict replace [lindex $points end] net $net]
                dict set path points $points
                continue
            }
            if {[regexp "^\\s+($number)\\s+data arrival time$" $line -> arrival]} {
                dict set path arrival $arrival
                set part rest
                continue
            }
            fail "cannot read $where: '$line'"
        }

        set read 0
        foreach label $block_path_report_labels {
            if {[regexp "^\\s*(($number)\\s+)*${label}(\\s+($number))*\\s*$" $line]} {
                set read 1
                break
            }
        }
        if {!$read} {
            fail "cannot read $where: '$line'"
        }
    }
    if {$path ne ""} {
        lappend paths [block_path_close $path]
    }
    if {[llength $paths] == 0} {
        fail "the path report holds no path"
    }
    return $paths
}

# Checks one path as read and adds its launch, delay and stages.
proc brdyn::block_path_close {path} {
    set where "the path from line [dict get $path line]"
    foreach key {end arrival} {
        if {![dict exists $path $key]} {
            fail "$where has no [dict get {end endpoint arrival {data arrival time}} $key]"
        }
    }
    set points [dict get $path points]
    if {[llength $points] < 3 || [llength $points] % 2 == 0} {
        fail "$where has [llength $points] pins, not a launching pin and pairs of output and input"
    }
    set first [lindex $points 0]
    set last [lindex $points end]
    if {[dict get $first kind] ne "in" || [dict get $first edge] ne "^" || ![string match br_d* [dict get $first cell]]
            || [dict get $first pin] ne "[dict get $path start]/CLK"} {
        fail "$where does not start at the rise of [dict get $path start]/CLK of a domino cell"
    }
    if {[dict get $last kind] ne "in" || [dict get $last pin] ne "[dict get $path end]/D"} {
        fail "$where does not end at [dict get $path end]/D"
    }
    if {abs([dict get $last time] - [dict get $path arrival]) > 1e-6} {
        fail "$where arrives at [dict get $last time] at its endpoint but gives [dict get $path arrival]"
    }
    dict set path launch [dict get $first time]
    dict set path delay [expr {[dict get $last time] - [dict get $first time]}]
    dict set path stages [block_path_stages $points $where]
    return $path
}

# The stages of a path: each an input and the output of the same instance, its net, and OpenSTA's delay
# from the previous stage's output (or the launching pin), which takes in the wire to its input.
proc brdyn::block_path_stages {points where} {
    set stages {}
    set before [dict get [lindex $points 0] time]
    for {set index 0} {$index + 1 < [llength $points]} {incr index 2} {
        set input [lindex $points $index]
        set output [lindex $points $index+1]
        set instance [file dirname [dict get $input pin]]
        if {[dict get $input kind] ne "in" || [dict get $output kind] ne "out"} {
            fail "$where has no input and output pair at [dict get $input pin]"
        }
        if {[file dirname [dict get $output pin]] ne $instance || [dict get $output cell] ne [dict get $input cell]} {
            fail "$where goes from [dict get $input pin] to [dict get $output pin] in another instance"
        }
        if {![dict exists $output net]} {
            fail "$where names no net at [dict get $output pin]"
        }
        lappend stages [dict create instance $instance cell [dict get $input cell] \
            input [file tail [dict get $input pin]] input_edge [dict get $input edge] \
            output [file tail [dict get $output pin]] output_edge [dict get $output edge] \
            net [dict get $output net] fanout [dict get $output fanout] cap [dict get $output cap] \
            slew [dict get $output slew] wire [dict get $input delay] cell_delay [dict get $output delay] \
            arrival [dict get $input time] delay [expr {[dict get $output time] - $before}]]
        set before [dict get $output time]
    }
    return $stages
}

# The path of largest delay; of equal ones, the first.
proc brdyn::block_path_longest {paths} {
    if {[llength $paths] == 0} {
        fail "no path to choose from"
    }
    set longest [lindex $paths 0]
    foreach path [lrange $paths 1 end] {
        if {[dict get $path delay] > [dict get $longest delay]} {
            set longest $path
        }
    }
    return $longest
}

# The worst path must be the one through the select buffer, a kit inverter and then br_hsinv_*.
proc brdyn::block_path_select_buffer {path} {
    set cells [lmap stage [dict get $path stages] {dict get $stage cell}]
    foreach first [lrange $cells 0 end-1] second [lrange $cells 1 end] {
        if {[string match sg13g2_inv_* $first] && [string match br_hsinv_* $second]} {
            return
        }
    }
    fail "the longest path ([join $cells { }]) does not run through the select buffer"
}

# The clock latency of every domino cell that starts a path, from the time at its CLK pin.
proc brdyn::block_path_latencies {paths} {
    set latencies [dict create]
    foreach path $paths {
        dict set latencies [dict get $path start] [dict get $path launch]
    }
    return $latencies
}

# The simulation drives every CLK pin of the path at the launch, so each later domino stage must see
# its own CLK rise before its data input. The smallest margin in ns, or a failure.
proc brdyn::block_path_clock_first {path latencies} {
    set margin ""
    foreach stage [lrange [dict get $path stages] 1 end] {
        if {![string match br_d* [dict get $stage cell]]} {
            continue
        }
        set instance [dict get $stage instance]
        if {![dict exists $latencies $instance]} {
            fail "no clock arrival at $instance/CLK in the path report"
        }
        set early [expr {[dict get $stage arrival] - [dict get $latencies $instance]}]
        if {$early <= 0} {
            fail [format "%s/CLK rises %.1f ps after its data input %s" $instance [expr {-$early * 1e3}] \
                [dict get $stage input]]
        }
        if {$margin eq "" || $early < $margin} {
            set margin $early
        }
    }
    if {$margin eq ""} {
        fail "the path has no domino stage after the launching one"
    }
    return $margin
}

# SPEF

# Total capacitance of each net in pF, by its name with escapes taken out.
proc brdyn::block_path_spef {file} {
    if {![file readable $file]} {
        fail "no SPEF [relative $file]"
    }
    set scale ""
    set in_map 0
    set names [dict create]
    set caps [dict create]
    set number 0
    foreach line [split [read_file $file] \n] {
        incr number
        if {[regexp {^\*C_UNIT\s+(\S+)\s+(\S+)\s*$} $line -> value unit]} {
            set units {PF 1.0 FF 1e-3 NF 1e3}
            if {![is_number $value] || ![dict exists $units [string toupper $unit]]} {
                fail "cannot read the capacitance unit of [relative $file]: '$line'"
            }
            set scale [expr {$value * [dict get $units [string toupper $unit]]}]
        } elseif {[regexp {^\*NAME_MAP\s*$} $line]} {
            set in_map 1
        } elseif {$in_map && [regexp {^(\*\d+)\s+(\S+)\s*$} $line -> key name]} {
            dict set names $key [string map {\\ {}} $name]
        } elseif {[regexp {^\*D_NET\s} $line]} {
            set in_map 0
            if {![regexp {^\*D_NET\s+(\S+)\s+(\S+)\s*$} $line -> name total] || ![is_number $total]} {
                fail "cannot read line $number of [relative $file]: '$line'"
            }
            if {$scale eq ""} {
                fail "[relative $file] gives a net before its capacitance unit"
            }
            if {[dict exists $names $name]} {
                set name [dict get $names $name]
            } elseif {[string index $name 0] eq "*"} {
                fail "[relative $file] names net $name, which its name map lacks"
            }
            set name [string map {\\ {}} $name]
            if {[dict exists $caps $name]} {
                fail "[relative $file] gives net $name twice"
            }
            dict set caps $name [expr {$total * $scale}]
        } elseif {[regexp {^\*[A-Z_]+} $line]} {
            set in_map 0
        }
    }
    if {[dict size $caps] == 0} {
        fail "[relative $file] gives no net"
    }
    return $caps
}

# LIBERTY

# The Liberty text that holds a cell: ours for br_*, the kit's for the rest.
proc brdyn::block_path_liberty {libraries cell} {
    set text [dict get $libraries [expr {[string match br_* $cell] ? "project" : "kit"}]]
    liberty_cell $text $cell
    return $text
}

# A pin's capacitance in pF for a rising or falling signal. OpenSTA times a max path with the upper end
# of a kit pin's capacitance range where there is one, so the same value is taken here.
proc brdyn::block_path_pin_cap {libraries cell pin edge} {
    set text [block_path_liberty $libraries $cell]
    set kind [expr {$edge eq "^" ? "rise" : "fall"}]
    set values [dict create]
    foreach statement [liberty_statements [liberty_pin $text $cell $pin]] {
        lassign $statement type name arguments
        if {$type eq "attribute" || ($type eq "complex" && $name eq "${kind}_capacitance_range")} {
            dict set values $name [lindex [liberty_names $arguments] end]
        }
    }
    foreach name [list ${kind}_capacitance_range ${kind}_capacitance capacitance] {
        if {[dict exists $values $name]} {
            set value [dict get $values $name]
            if {![is_number $value]} {
                fail "Liberty cell $cell pin $pin gives $name $value"
            }
            return $value
        }
    }
    fail "Liberty cell $cell pin $pin has no capacitance"
}

# Values of the side inputs that let the path's input through to the output with the edges OpenSTA
# names, from the output's function with every clock pin high. Of several, the first in counting order.
proc brdyn::block_path_sides {libraries stage} {
    set cell [dict get $stage cell]
    set text [block_path_liberty $libraries $cell]
    set inputs {}
    set clocks {}
    foreach group [liberty_groups [liberty_cell $text $cell] pin] {
        lassign $group names body
        set attributes [liberty_attributes $body]
        foreach pin [liberty_names $names] {
            if {[dict exists $attributes direction] && [dict get $attributes direction] eq "input"} {
                if {[dict exists $attributes clock] && [dict get $attributes clock] eq "true"} {
                    lappend clocks $pin
                } else {
                    lappend inputs $pin
                }
            }
        }
    }
    set function [liberty_value $text $cell [dict get $stage output] function]
    set input [dict get $stage input]
    set sides [lsearch -all -inline -exact -not $inputs $input]
    set positive [expr {[dict get $stage input_edge] eq [dict get $stage output_edge]}]
    for {set code 0} {$code < (1 << [llength $sides])} {incr code} {
        set values [dict create]
        foreach pin $clocks {
            dict set values $pin 1
        }
        set bit 0
        foreach pin $sides {
            dict set values $pin [expr {($code >> $bit) & 1}]
            incr bit
        }
        set low [block_path_function $function [dict replace $values $input 0] $cell]
        set high [block_path_function $function [dict replace $values $input 1] $cell]
        if {$high - $low == ($positive ? 1 : -1)} {
            return [dict filter $values key {*}$sides]
        }
    }
    fail "no side inputs of $cell let [dict get $stage input] through to [dict get $stage output] as OpenSTA names its edges"
}

# A Liberty function at the given pin values, 0 or 1.
proc brdyn::block_path_function {function values cell} {
    set expression ""
    foreach token [regexp -all -inline {[A-Za-z_]\w*|[!&|^*+()]|\S} $function] {
        if {[dict exists $values $token]} {
            append expression [dict get $values $token]
        } elseif {$token in {! & | ^ ( )}} {
            append expression [dict get {! ! & && | || ^ ^ ( ( ) )} $token]
        } elseif {$token in {* +}} {
            append expression [dict get {* && + ||} $token]
        } else {
            fail "cannot read '$token' in the function '$function' of $cell"
        }
    }
    if {[catch {expr "($expression) ? 1 : 0"} value]} {
        fail "cannot evaluate the function '$function' of $cell"
    }
    return $value
}

# LOADS

# Each stage with its load in pF: the SPEF's total of its net and the Liberty capacitance of every pin on
# the net but the driver's and the next stage's input. The sum with that input must give OpenSTA's cap.
# fanouts lists the other pins of our own cells, and cells_load leaves them out, for a deck that holds
# those cells instead.
proc brdyn::block_path_loads {stages nets wires libraries} {
    set loaded {}
    for {set index 0} {$index < [llength $stages]} {incr index} {
        set stage [lindex $stages $index]
        set net [dict get $stage net]
        set driver [dict get $stage instance]/[dict get $stage output]
        set next ""
        if {$index + 1 < [llength $stages]} {
            set following [lindex $stages $index+1]
            set next [dict get $following instance]/[dict get $following input]
        }
        if {![dict exists $nets $net]} {
            fail "the pin list has no net $net"
        }
        if {[dict exists $nets $net ports]} {
            fail "net $net reaches port [lindex [dict get $nets $net ports] 0 0], whose load is not known"
        }
        if {[dict size $wires] == 0} {
            set wire 0.0
        } elseif {[dict exists $wires $net]} {
            set wire [dict get $wires $net]
        } else {
            fail "the SPEF has no net $net"
        }

        set edge [dict get $stage output_edge]
        set pins 0.0
        set others 0.0
        set kit 0.0
        set fanouts {}
        set inputs 0
        set found {}
        foreach entry [dict get $nets $net pins] {
            lassign $entry pin cell lib_pin direction
            if {$pin eq $driver} {
                lappend found driver
                continue
            }
            if {$direction ne "input"} {
                fail "net $net has a second driver $pin"
            }
            incr inputs
            set cap [block_path_pin_cap $libraries $cell $lib_pin $edge]
            set pins [expr {$pins + $cap}]
            if {$pin eq $next} {
                lappend found next
                continue
            }
            set others [expr {$others + $cap}]
            if {[string match br_* $cell]} {
                lappend fanouts [dict create instance [file dirname $pin] cell $cell input $lib_pin input_edge $edge]
            } else {
                set kit [expr {$kit + $cap}]
            }
        }
        if {"driver" ni $found || ($next ne "" && "next" ni $found)} {
            fail "the pin list of net $net lacks $driver or $next"
        }
        if {$inputs != [dict get $stage fanout]} {
            fail "net $net has $inputs inputs in the pin list and fanout [dict get $stage fanout] in the report"
        }
        set total [expr {$wire + $pins}]
        if {abs($total - [dict get $stage cap]) > 1e-4 + 0.02 * [dict get $stage cap]} {
            fail [format "net %s: wire %.4f pF and pins %.4f pF, but OpenSTA's cap is %s pF" \
                $net $wire $pins [dict get $stage cap]]
        }
        lappend loaded [dict merge $stage [dict create wire_cap $wire load [expr {$wire + $others}] \
            fanouts $fanouts cells_load [expr {$wire + $kit}]]]
    }
    return $loaded
}

# A cell of ours on a path net, as a stage of its own: its output, the side inputs that make that
# output switch, and the load of its output net, wire and Liberty pins as for the path.
proc brdyn::block_path_fanout {fanout nets wires libraries} {
    set cell [dict get $fanout cell]
    set text [block_path_liberty $libraries $cell]
    set outputs {}
    foreach group [liberty_groups [liberty_cell $text $cell] pin] {
        lassign $group names body
        set attributes [liberty_attributes $body]
        if {[dict exists $attributes direction] && [dict get $attributes direction] eq "output"} {
            lappend outputs {*}[liberty_names $names]
        }
    }
    if {[llength $outputs] != 1} {
        fail "$cell has outputs [join $outputs {, }], not one"
    }
    set output [lindex $outputs 0]
    set pin [dict get $fanout instance]/$output
    set output_net ""
    dict for {net entries} $nets {
        if {[dict exists $entries pins] && [lsearch -exact -index 0 [dict get $entries pins] $pin] >= 0} {
            set output_net $net
            break
        }
    }
    if {$output_net eq ""} {
        fail "the pin list has no net on $pin"
    }

    set stage [dict merge $fanout [dict create output $output output_edge [dict get $fanout input_edge]]]
    if {[catch {block_path_sides $libraries $stage} sides]} {
        dict set stage output_edge [expr {[dict get $fanout input_edge] eq "^" ? "v" : "^"}]
        set sides [block_path_sides $libraries $stage]
    }
    set load [expr {[dict size $wires] == 0 ? 0.0 : [dict get $wires $output_net]}]
    foreach entry [dict get $nets $output_net pins] {
        lassign $entry other other_cell lib_pin direction
        if {$other ne $pin} {
            set load [expr {$load + [block_path_pin_cap $libraries $other_cell $lib_pin [dict get $stage output_edge]]}]
        }
    }
    return [dict merge $stage [dict create sides $sides load $load]]
}

# NETLISTS

# The extracted netlist of each cell of the path. A kit cell's is extracted by signoff where missing;
# ours come from views and are never made here.
proc brdyn::block_path_netlists {stages folder {cells {}}} {
    set netlists [dict create]
    foreach stage [concat $stages $cells] {
        set cell [dict get $stage cell]
        if {[dict exists $netlists $cell]} {
            continue
        }
        set netlist [path build extracted $cell.spice]
        if {![file readable $netlist]} {
            if {[string match br_* $cell]} {
                fail "no extracted netlist [relative $netlist] for [dict get $stage instance]"
            }
            extract $cell [file join $folder extract_$cell.log]
        }
        set ports ""
        regexp -line "^\\.subckt\\s+$cell\\s+(.*)$" [read_file $netlist] -> ports
        if {[llength $ports] == 0} {
            fail "[relative $netlist] has no .subckt $cell"
        }
        dict set netlists $cell [dict create file $netlist ports $ports]
    }
    return $netlists
}

# DECK

proc brdyn::block_path_node {index} {
    return [expr {$index == 0 ? "clk" : "s$index"}]
}

# The path as SPICE lines. A side input that must be low is tied low, which a domino input may be
# through precharge and evaluate. One that must be high is tied high in the launching stage, as a
# static input set up in precharge, and in a later domino stage rises with CLK, as a domino input on
# the same clock does but sooner than the path's input. With fanout cells, each stage's fanout_stages
# are instantiated on its net in place of their Liberty capacitance.
proc brdyn::block_path_instances {stages netlists libraries {fanout liberty}} {
    set lines {}
    set index 0
    foreach stage $stages {
        incr index
        set node [block_path_node $index]
        set sides [block_path_sides $libraries $stage]
        set load [dict get $stage [expr {$fanout eq "cells" ? "cells_load" : "load"}]]
        lappend lines "* [dict get $stage instance] ([dict get $stage cell]) [dict get $stage input] to [dict get $stage output], net [dict get $stage net]"
        lappend lines [block_path_instance X$index $stage $sides [block_path_node [expr {$index - 1}]] $node \
            [expr {$index == 1}] $netlists]
        lappend lines [format "C%d %s 0 %.4e" $index $node [expr {$load * 1e-12}]]
        if {$fanout ne "cells"} {
            continue
        }
        set count 0
        foreach other [dict get $stage fanout_stages] {
            incr count
            set name ${index}_$count
            lappend lines "* [dict get $other instance] ([dict get $other cell]) [dict get $other input] on the net"
            lappend lines [block_path_instance XF$name $other [dict get $other sides] $node f$name 0 $netlists]
            lappend lines [format "CF%s f%s 0 %.4e" $name $name [expr {[dict get $other load] * 1e-12}]]
        }
    }
    return $lines
}

proc brdyn::block_path_instance {name stage sides input output launching netlists} {
    set cell [dict get $stage cell]
    set domino [string match br_d* $cell]
    set nodes {}
    foreach port [dict get $netlists $cell ports] {
        if {$port eq "VDD"} {
            lappend nodes vdd
        } elseif {$port eq "VSS"} {
            lappend nodes 0
        } elseif {$port eq [dict get $stage input]} {
            lappend nodes $input
        } elseif {$port eq [dict get $stage output]} {
            lappend nodes $output
        } elseif {$port eq "CLK" && $domino} {
            lappend nodes clk
        } elseif {[dict exists $sides $port]} {
            if {[dict get $sides $port] == 0} {
                lappend nodes 0
            } elseif {$launching || !$domino} {
                lappend nodes vdd
            } else {
                lappend nodes rise
            }
        } else {
            fail "port $port of [relative [dict get $netlists $cell file]] is no pin that the path sets"
        }
    }
    return "$name [join $nodes] $cell"
}

proc brdyn::block_path_edge {edge} {
    return [expr {$edge eq "^" ? "rise" : "fall"}]
}

proc brdyn::block_path_control {stages vdd stop} {
    variable block_path_step
    set half [expr {$vdd / 2.0}]
    set lines [list .control "set num_threads=1" "tran 1p $stop 0 $block_path_step" {echo "== point path"}]
    set index 0
    set from_edge rise
    foreach stage $stages {
        incr index
        set to_edge [block_path_edge [dict get $stage output_edge]]
        lappend lines "meas tran stage$index trig v([block_path_node [expr {$index - 1}]]) val=$half $from_edge=1\
            targ v([block_path_node $index]) val=$half $to_edge=1"
        lappend lines "meas tran level$index find v([block_path_node $index]) at=$stop"
        set from_edge $to_edge
    }
    lappend lines "meas tran total trig v(clk) val=$half rise=1 targ v([block_path_node $index]) val=$half $from_edge=1"
    lappend lines .endc
    return [join $lines \n]
}

# Writes the run folder. The ramp's 20-80% time is OpenSTA's slew at the launching pin, as in char's
# benches; the zero slew of an unrouted netlist's ideal clock becomes a 1 ps ramp.
proc brdyn::block_path_deck {folder stages netlists libraries clock_slew delay {fanout liberty}} {
    variable block_path_corner
    variable block_path_bench
    variable block_path_start
    variable block_path_window
    set numbers [spice_folder $folder $block_path_corner]
    set vdd [dict get $numbers vdd]
    set ramp [expr {max($clock_slew / 0.6, 1e-3) * 1e-9}]
    set stop [expr {$block_path_start + $ramp + $block_path_window * $delay * 1e-9}]

    set includes [lmap cell [dict keys $netlists] {string cat ".include " [dict get $netlists $cell file]}]
    write_file [file join $folder cells.inc] "[join $includes \n]\n"
    write_file [file join $folder launch.inc] [format ".param start=%.4e ramp=%.4e\n" $block_path_start $ramp]
    write_file [file join $folder path.inc] "[join [block_path_instances $stages $netlists $libraries $fanout] \n]\n"
    set bench [path $block_path_bench]
    set deck [file join $folder [file tail $bench]]
    write_file $deck "[read_file $bench]\n[block_path_control $stages $vdd [format %.4e $stop]]\n.end\n"
    return [list $deck $vdd]
}

# The measured delays in ns, each stage's and the total; a stage that does not settle at its rail fails.
proc brdyn::block_path_measures {text stages vdd where} {
    set blocks [measure_blocks $text]
    if {![dict exists $blocks path]} {
        fail "ngspice gave no measurements in $where"
    }
    set block [dict get $blocks path]
    set delays {}
    set index 0
    foreach stage $stages {
        incr index
        set value [measured $block stage$index $where]
        set level [measured $block level$index $where]
        if {$value eq "failed" || $level eq "failed"} {
            fail "ngspice could not measure stage $index ([dict get $stage instance]) in $where"
        }
        set rail [expr {[dict get $stage output_edge] eq "^" ? $vdd : 0.0}]
        if {abs($level - $rail) > 0.1 * $vdd} {
            fail [format "stage %d (%s) ends at %.3f V, not at its rail, in %s" $index [dict get $stage instance] $level $where]
        }
        lappend delays [expr {$value * 1e9}]
    }
    set total [measured $block total $where]
    if {$total eq "failed"} {
        fail "ngspice could not measure the whole path in $where"
    }
    return [list $delays [expr {$total * 1e9}]]
}

# COMPARISON

# The relative difference of ngspice from OpenSTA, within the limit either way or a failure.
proc brdyn::block_path_compare {sta spice {what "the path"}} {
    variable block_path_limit
    foreach value [list $sta $spice] {
        if {![is_number $value] || $value <= 0} {
            fail "cannot compare delay '$value' of $what"
        }
    }
    set difference [expr {($spice - $sta) / $sta}]
    if {abs($difference) > $block_path_limit} {
        fail [format "%s: ngspice gives %.1f ps and OpenSTA %.1f ps, %+.2f%%, past the %g%% limit" $what \
            [expr {$spice * 1e3}] [expr {$sta * 1e3}] [expr {$difference * 100}] [expr {$block_path_limit * 100}]]
    }
    return $difference
}

# Each stage against the same limit. A factor of 2 in one stage of ten moves the total by less than
# the limit, so the total alone would pass it.
proc brdyn::block_path_compare_stages {stages} {
    set index 0
    set differences {}
    foreach stage $stages {
        incr index
        lappend differences [block_path_compare [dict get $stage delay] [dict get $stage spice] \
            "stage $index ([dict get $stage instance])"]
    }
    return $differences
}

# RUN

# OpenSTA's worst domino path of a netlist, simulated again from the extracted cells. spef may be empty,
# which leaves the wires without capacitance. fanout "cells" puts our own cells on the path's nets in
# place of their Liberty pin capacitance. Returns the path's ends, the stages with both delays and
# the totals, and prints them as a table; block_path_compare and block_path_compare_stages judge them.
proc brdyn::block_path {netlist spef folder {fanout liberty} {top eqsel_r1}} {
    file delete -force $folder
    file mkdir $folder

    set text [block_path_sta [file join $folder sta] $netlist $spef $top]
    lassign [block_path_sections $text] pins reports
    set paths [block_path_reports $reports]
    set path [block_path_longest $paths]
    block_path_select_buffer $path
    set clock_margin [block_path_clock_first $path [block_path_latencies $paths]]
    set nets [block_path_pins $pins]
    set wires [expr {$spef eq "" ? {} : [block_path_spef $spef]}]
    set libraries [block_path_libraries]
    set stages [block_path_loads [dict get $path stages] $nets $wires $libraries]
    set cells {}
    if {$fanout eq "cells"} {
        set stages [lmap stage $stages {
            set others [lmap other [dict get $stage fanouts] {block_path_fanout $other $nets $wires $libraries}]
            lappend cells {*}$others
            dict replace $stage fanout_stages $others
        }]
    } elseif {$fanout ne "liberty"} {
        fail "fanout is liberty or cells, not $fanout"
    }

    set run [file join $folder ngspice]
    set netlists [block_path_netlists $stages $folder $cells]
    set clock_slew [dict get [lindex [dict get $path points] 0] slew]
    lassign [block_path_deck $run $stages $netlists $libraries $clock_slew [dict get $path delay] $fanout] deck vdd
    set log [ngspice $run $deck]
    lassign [block_path_measures $log $stages $vdd [relative $run]] delays total

    set rows {}
    foreach stage $stages delay $delays {
        lappend rows [dict replace $stage spice $delay]
    }
    set result [dict create fanout $fanout start [dict get $path start] end [dict get $path end] \
        launch [dict get $path launch] clock_slew $clock_slew clock_margin $clock_margin stages $rows \
        sta [dict get $path delay] spice $total transients [transients [read_file $deck]]]
    say [block_path_table $result]
    return $result
}

proc brdyn::block_path_table {result} {
    set lines [list [format "worst domino path from %s/CLK to %s/D, clock latency %.1f ps left out, CLK slew %.1f ps" \
        [dict get $result start] [dict get $result end] [expr {[dict get $result launch] * 1e3}] \
        [expr {[dict get $result clock_slew] * 1e3}]]]
    lappend lines [expr {[dict get $result fanout] eq "cells" ? "our cells on the path's nets, the load column the rest" \
        : "Liberty capacitance of every pin off the path in the load column"}]
    lappend lines [format "%-20s %-14s %-8s %-16s %9s %9s %9s %9s %7s" \
        instance cell arc net "wire fF" "load fF" "sta ps" "spice ps" diff]
    set load [expr {[dict get $result fanout] eq "cells" ? "cells_load" : "load"}]
    foreach stage [dict get $result stages] {
        set sta [dict get $stage delay]
        set spice [dict get $stage spice]
        lappend lines [format "%-20s %-14s %-8s %-16s %9.2f %9.2f %9.1f %9.1f %+6.1f%%" \
            [dict get $stage instance] [dict get $stage cell] \
            "[dict get $stage input][dict get $stage input_edge][dict get $stage output][dict get $stage output_edge]" \
            [dict get $stage net] [expr {[dict get $stage wire_cap] * 1e3}] [expr {[dict get $stage $load] * 1e3}] \
            [expr {$sta * 1e3}] [expr {$spice * 1e3}] [expr {($spice - $sta) / $sta * 100}]]
    }
    set sta [dict get $result sta]
    set spice [dict get $result spice]
    lappend lines [format "%-81s %9.1f %9.1f %+6.1f%%" total [expr {$sta * 1e3}] [expr {$spice * 1e3}] \
        [expr {($spice - $sta) / $sta * 100}]]
    lappend lines [format "each later domino stage's CLK leads its data by %.1f ps or more" \
        [expr {[dict get $result clock_margin] * 1e3}]]
    lappend lines "ngspice transients: [dict get $result transients]"
    return [join $lines \n]
}
