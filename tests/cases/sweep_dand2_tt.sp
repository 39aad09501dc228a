setup_falling sweep of br_dand2_f1, A rising against CLK falling
.include corner.inc
.include br_dand2_f1.spice

* SUPPLIES
VDD vdd 0 {vdd}
VB b 0 {vdd}

* INPUTS
VCLK clk 0 PWL(0 0 {clock_start} 0 {clock_start + ramp} {vdd} {fall - ramp/2} {vdd} {fall + ramp/2} 0)
VA a 0 PWL(0 0 {fall - u - ramp/2} 0 {fall - u + ramp/2} {vdd})

* CELL AND LOAD
X1 a b clk y vdd 0 br_dand2_f1
CY y 0 1f
