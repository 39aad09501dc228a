# A reader of y, eq and done at CLK's rise whose own clock tree brings the edge 0.6 ns late.
set_output_delay -min -0.6 -clock CLK [get_ports {y[*] eq done}]
