setup_falling sweep of br_dand2_f1, A rising against CLK falling, after a previous cycle
.include corner.inc
.include br_dand2_f1.spice

* SUPPLIES
VDD vdd 0 {vdd}
VB b 0 {vdd}

* INPUTS
* CLK is high with A and B at the start, where an evaluate with the whole pull-down on ends, falls for
* the precharge (50% at pre), rises from clock_start and falls at fall. A falls in the precharge, its
* fall ending as CLK starts to rise, and rises again u before CLK's fall.
.param pre={clock_start + ramp/2 - precharge}
VCLK clk 0 PWL(0 {vdd} {pre - ramp/2} {vdd} {pre + ramp/2} 0 {clock_start} 0 {clock_start + ramp} {vdd} {fall - ramp/2} {vdd} {fall + ramp/2} 0)
VA a 0 PWL(0 {vdd} {clock_start - ramp} {vdd} {clock_start} 0 {fall - u - ramp/2} 0 {fall - u + ramp/2} {vdd})

* CELL AND LOAD
X1 a b clk y vdd 0 br_dand2_f1
CY y 0 1f
