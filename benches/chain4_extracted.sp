chain4 check: four br_dand2_f1 from the extracted layout, B tied high
* corner.inc, kit.inc and cell.inc are written into the run folder; the .control block is added per run
.include corner.inc
.include kit.inc
.include cell.inc

.param edge=20p

* SUPPLY AND CLOCK
VDD vdd 0 {vdd}
VCLK clk 0 PULSE(0 {vdd} 1n {edge} {edge} {1.5n-edge} 3n)

* CHAIN
VIN in 0 PWL(0 0 0.5n 0 {0.5n+edge} {vdd})
X1 in vdd clk y1 vdd 0 br_dand2_f1
X2 y1 vdd clk y2 vdd 0 br_dand2_f1
X3 y2 vdd clk y3 vdd 0 br_dand2_f1
X4 y3 vdd clk y4 vdd 0 br_dand2_f1
XLOAD load y4 vdd vdd 0 sg13g2_and2_1
