block path: the worst domino path of the routed block, from extracted cells with its net loads
* corner.inc, cells.inc, launch.inc and path.inc are written into the run folder; the .control block is added per run
.include corner.inc
.include cells.inc
.include launch.inc

* SUPPLY AND CLOCK
* CLK is low from time zero, so the evaluate follows a precharge
VDD vdd 0 {vdd}
VCLK clk 0 PWL(0 0 {start} 0 {start+ramp} {vdd})

* SIDE INPUTS
* a domino side input rises from CLK's half swing with CLK's ramp
VRISE rise 0 PWL(0 0 {start+ramp/2} 0 {start+ramp*3/2} {vdd})

* PATH
.include path.inc
