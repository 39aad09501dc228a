# The planted port of the routed block's copy, launched 0.2 ns after CLK rises.
set_input_delay 0.2 -clock CLK [get_ports planted_in]
lappend ::brdyn_rise_ports planted_in
