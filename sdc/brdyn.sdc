# SETTINGS
# brdyn_rise_clocks adds the clocks whose rise is the domino clock's rise, generated ones included.
# brdyn_other_clocks lists every other clock. brdyn_rise_ports and brdyn_fall_ports list the input
# ports that reach a domino data pin, by the edge of the domino clock that launches them.
if {![info exists ::brdyn_clock]} {
    set ::brdyn_clock CLK
}
foreach setting {brdyn_rise_clocks brdyn_other_clocks brdyn_rise_ports brdyn_fall_ports} {
    if {![info exists ::$setting]} {
        set ::$setting {}
    }
}
if {[get_clocks -quiet $::brdyn_clock] eq ""} {
    error "clock $::brdyn_clock not found, set brdyn_clock to the name of the domino clock"
}

namespace eval brdyn_sdc {}

proc brdyn_sdc::names {objects} {
    return [lmap object $objects {get_full_name $object}]
}

# Names in a setting that the design lacks, and names in both of two settings, stop the file.
proc brdyn_sdc::check_setting {setting kind} {
    foreach name [set ::$setting] {
        if {$kind eq "clock" && [get_clocks -quiet $name] eq ""} {
            error "$setting names clock $name, which is not defined"
        }
        if {$kind eq "port" && [get_ports -quiet $name] eq ""} {
            error "$setting names port $name, which the design does not have"
        }
    }
}

foreach {setting kind} {brdyn_rise_clocks clock brdyn_other_clocks clock brdyn_rise_ports port brdyn_fall_ports port} {
    brdyn_sdc::check_setting $setting $kind
}
foreach {first second} {brdyn_rise_clocks brdyn_other_clocks brdyn_rise_ports brdyn_fall_ports} {
    foreach name [set ::$first] {
        if {$name in [set ::$second]} {
            error "$name is in both $first and $second"
        }
    }
}
if {$::brdyn_clock in $::brdyn_other_clocks} {
    error "the domino clock $::brdyn_clock is in brdyn_other_clocks"
}

# CLOCKS
# A clock whose launch edges are unknown cannot be given the exception, nor left without it.
set brdyn_rise_clocks_all [lsort -unique [concat [list $::brdyn_clock] $::brdyn_rise_clocks]]
set brdyn_unlisted {}
foreach brdyn_name [brdyn_sdc::names [all_clocks]] {
    if {$brdyn_name ni $brdyn_rise_clocks_all && $brdyn_name ni $::brdyn_other_clocks} {
        lappend brdyn_unlisted $brdyn_name
    }
}
if {[llength $brdyn_unlisted] > 0} {
    error "clocks [join $brdyn_unlisted {, }] are in neither brdyn_rise_clocks nor brdyn_other_clocks"
}

# DOMINO DATA PINS
set brdyn_data_pins [get_pins -of_objects \
    [get_cells -hierarchical -filter "ref_name =~ br_d* && is_hierarchical == 0"] \
    -filter "direction == input && name != CLK"]

# PORTS
# Input ports that reach a domino data pin through static cells only, found by walking the nets of a
# flat netlist forward from each port and stopping at every register.
proc brdyn_sdc::reaches_data {port data_pins registers} {
    set seen [dict create]
    set nets [get_nets -quiet [get_full_name $port]]
    while {[llength $nets] > 0} {
        set next {}
        foreach pin [get_pins -quiet -of_objects $nets -filter "direction == input"] {
            set name [get_full_name $pin]
            if {[dict exists $data_pins $name]} {
                return 1
            }
            set cell [get_cells -of_objects $pin]
            set cell_name [get_full_name $cell]
            if {[get_property $cell is_hierarchical]} {
                error "the walk from port [get_full_name $port] needs a flat netlist, and $cell_name is hierarchical"
            }
            if {[dict exists $seen $cell_name] || [dict exists $registers $cell_name]} {
                continue
            }
            dict set seen $cell_name 1
            set outputs [get_pins -quiet -of_objects $cell -filter "direction == output"]
            if {[llength $outputs] > 0} {
                lappend next {*}[get_nets -quiet -of_objects $outputs]
            }
        }
        set nets $next
    }
    return 0
}

set brdyn_data_set [dict create]
foreach brdyn_name [brdyn_sdc::names $brdyn_data_pins] {
    dict set brdyn_data_set $brdyn_name 1
}
set brdyn_register_set [dict create]
foreach brdyn_name [brdyn_sdc::names [all_registers -cells]] {
    dict set brdyn_register_set $brdyn_name 1
}
set brdyn_unlisted {}
foreach brdyn_port [all_inputs -no_clocks] {
    set brdyn_name [get_full_name $brdyn_port]
    if {$brdyn_name ni $::brdyn_rise_ports && $brdyn_name ni $::brdyn_fall_ports
            && [brdyn_sdc::reaches_data $brdyn_port $brdyn_data_set $brdyn_register_set]} {
        lappend brdyn_unlisted $brdyn_name
    }
}
if {[llength $brdyn_unlisted] > 0} {
    puts "Warning: brdyn.sdc, input ports [join $brdyn_unlisted {, }] reach a domino data pin and are in\
        neither brdyn_rise_ports nor brdyn_fall_ports, so a fall launched on the rise of $::brdyn_clock\
        is not checked"
}

# DATA FALL IN EVALUATE
# The hold check of a data fall launched on the rise is moved to the falling edge of the same cycle,
# because the cell's own setup_rising and hold_falling checks both pass a fall during evaluate.
# The move is counted in periods of the domino clock (-end), since a hold multiplier is otherwise
# counted in the launch clock's periods and a divided clock would be moved too far. Clocks themselves
# are not taken as the start, because OpenSTA then drops the low-phase pulse-width checks.
set brdyn_rise_launch {}
foreach brdyn_name $brdyn_rise_clocks_all {
    lappend brdyn_rise_launch \
        {*}[all_registers -rise_clock $brdyn_name -edge_triggered] \
        {*}[all_registers -rise_clock $brdyn_name -level_sensitive]
}
if {[llength $brdyn_data_pins] > 0 && [llength $brdyn_rise_launch] > 0} {
    set_multicycle_path -1 -hold -end -rise_from $brdyn_rise_launch -fall_to $brdyn_data_pins
}
if {[llength $brdyn_data_pins] > 0 && [llength $::brdyn_rise_ports] > 0} {
    set_multicycle_path -1 -hold -end -from [get_ports $::brdyn_rise_ports] -fall_to $brdyn_data_pins
}
