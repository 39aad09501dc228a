# CLOCK
# The period comes from the reader, so that the clock tree and every timing run share this file.
if {![info exists ::block_period]} {
    error "block_period is not set, set it to the clock period in ns before reading eqsel_r1.sdc"
}
create_clock -name CLK -period $::block_period -waveform [list 0 [expr {$::block_period / 2.0}]] \
    [get_ports CLK]

# BOUNDARY
# The inputs come 0.2 ns after CLK falls, when the input latches open. y, eq and done are read by
# input latches like ours, which close as CLK rises, and must be there 0.2 ns before. They are not
# read at CLK's fall, because the port's edge is ideal while the output latches' clock comes about
# 0.6 ns later through the tree, so the tree and not the domino paths would set the highest clock.
set_input_delay 0.2 -clock CLK -clock_fall [get_ports {a[*] b[*] p[*] q[*]}]
set_input_transition 0.05 [all_inputs]
set_output_delay 0.2 -clock CLK [get_ports {y[*] eq done}]
set_load 0.005 [get_ports {y[*] eq done}]

# DOMINO SETTINGS
# Every input passes an input latch before any domino data pin, so no port is listed.
set ::brdyn_clock CLK
set ::brdyn_rise_ports {}
set ::brdyn_fall_ports {}
