chain4 sizing: four br_dor2_f1 stages at schematic sizes, B tied low
* corner.inc and kit.inc are written into the run folder; the .control block is added per run
.include corner.inc
.include kit.inc

* SIZES (um), the chosen point; a sweep changes them with alterparam
.param wpre=0.9 npre=1 lkeep=0.5
.param wa=0.96 na=1 wb=0.96 nb=1 wfoot=0.96 nfoot=1
.param wpout=2.24 npout=2 wnout=0.15 nnout=1

* WIRING ESTIMATE
* A and B both touch X
.param cx='(0.6 + 0.25*(wa + wb))*1e-15' cy=0.8f

.param edge=20p

* STAGE
.subckt dor2_stage A B CLK Y VDD VSS
XMPRE X CLK VDD VDD sg13_lv_pmos w={wpre*1e-6} l=0.13u ng={npre}
XMKEEP X Y VDD VDD sg13_lv_pmos w=0.15u l={lkeep*1e-6} ng=1
XMA X A N1 VSS sg13_lv_nmos w={wa*1e-6} l=0.13u ng={na}
XMB X B N1 VSS sg13_lv_nmos w={wb*1e-6} l=0.13u ng={nb}
XMFOOT N1 CLK VSS VSS sg13_lv_nmos w={wfoot*1e-6} l=0.13u ng={nfoot}
XMPOUT Y X VDD VDD sg13_lv_pmos w={wpout*1e-6} l=0.13u ng={npout}
XMNOUT Y X VSS VSS sg13_lv_nmos w={wnout*1e-6} l=0.13u ng={nnout}
CX X VSS {cx}
CY Y VSS {cy}
.ends dor2_stage

* SUPPLY AND CLOCK
* CLK rises at 1 ns and 4 ns; the second evaluate is measured, after a real evaluate and precharge
VDD vdd 0 {vdd}
VCLK clk 0 PULSE(0 {vdd} 1n {edge} {edge} {1.5n-edge} 3n)

* CHAIN
* one input rising is the slower case of an OR; the chain input rises in the first precharge and
* stays high
VIN in 0 PWL(0 0 0.5n 0 {0.5n+edge} {vdd})
X1 in 0 clk y1 vdd 0 dor2_stage
X2 y1 0 clk y2 vdd 0 dor2_stage
X3 y2 0 clk y3 vdd 0 dor2_stage
X4 y3 0 clk y4 vdd 0 dor2_stage
XLOAD load y4 0 vdd 0 sg13g2_or2_1
