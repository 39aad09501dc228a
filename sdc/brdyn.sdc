# DOMINO CLOCK
if {![info exists ::brdyn_clock]} {
    set ::brdyn_clock CLK
}
if {[get_clocks -quiet $::brdyn_clock] eq ""} {
    error "clock $::brdyn_clock not found, set brdyn_clock to the name of the domino clock"
}

# DOMINO DATA PINS
set brdyn_data_pins [get_pins -of_objects \
    [get_cells -hierarchical -filter "ref_name =~ br_d* && is_hierarchical == 0"] \
    -filter "direction == input && name != CLK"]

# REGISTERS LAUNCHING ON THE RISE
set brdyn_rise_launch [concat \
    [all_registers -rise_clock $::brdyn_clock -edge_triggered] \
    [all_registers -rise_clock $::brdyn_clock -level_sensitive]]

# DATA FALL IN EVALUATE
# The hold check of a data fall launched on the rise is moved to the falling edge of the same cycle,
# because the cell's own setup_rising and hold_falling checks both pass a fall during evaluate.
if {[llength $brdyn_data_pins] > 0} {
    set_multicycle_path -1 -hold -rise_from $brdyn_rise_launch -fall_to $brdyn_data_pins
}
