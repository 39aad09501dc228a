chain4 sizing: four br_dand2_f1 stages at schematic sizes, B tied high
* corner.inc and kit.inc are written into the run folder; the .control block is added per run
.include corner.inc
.include kit.inc

* SIZES (um), the chosen point; a sweep changes them with alterparam
.param wpre=1.5 npre=2 lkeep=0.5
.param wstack=1.92 nstack=2 wfoot=3.84 nfoot=4
.param wpout=2.24 npout=2 wnout=0.15 nnout=1

* WIRING ESTIMATE
.param cx='(0.6 + 0.25*wstack)*1e-15' cy=0.8f

.param edge=20p

* STAGE
.subckt dand2_stage A B CLK Y VDD VSS
XMPRE X CLK VDD VDD sg13_lv_pmos w={wpre*1e-6} l=0.13u ng={npre}
XMKEEP X Y VDD VDD sg13_lv_pmos w=0.15u l={lkeep*1e-6} ng=1
XMA X A N1 VSS sg13_lv_nmos w={wstack*1e-6} l=0.13u ng={nstack}
XMB N1 B N2 VSS sg13_lv_nmos w={wstack*1e-6} l=0.13u ng={nstack}
XMFOOT N2 CLK VSS VSS sg13_lv_nmos w={wfoot*1e-6} l=0.13u ng={nfoot}
XMPOUT Y X VDD VDD sg13_lv_pmos w={wpout*1e-6} l=0.13u ng={npout}
XMNOUT Y X VSS VSS sg13_lv_nmos w={wnout*1e-6} l=0.13u ng={nnout}
CX X VSS {cx}
CY Y VSS {cy}
.ends dand2_stage

.subckt out_inverter A Y VDD VSS
XMPOUT Y A VDD VDD sg13_lv_pmos w={wpout*1e-6} l=0.13u ng={npout}
XMNOUT Y A VSS VSS sg13_lv_nmos w={wnout*1e-6} l=0.13u ng={nnout}
.ends out_inverter

* SUPPLY AND CLOCK
* CLK rises at 1 ns and 4 ns; the second evaluate is measured, after a real evaluate and precharge
VDD vdd 0 {vdd}
VCLK clk 0 PULSE(0 {vdd} 1n {edge} {edge} {1.5n-edge} 3n)

* CHAIN
* the chain input rises in the first precharge and stays high
VIN in 0 PWL(0 0 0.5n 0 {0.5n+edge} {vdd})
X1 in vdd clk y1 vdd 0 dand2_stage
X2 y1 vdd clk y2 vdd 0 dand2_stage
X3 y2 vdd clk y3 vdd 0 dand2_stage
X4 y3 vdd clk y4 vdd 0 dand2_stage
XLOAD load y4 vdd vdd 0 sg13g2_and2_1

* CHARGE SHARING
* B high in the first evaluate discharges N1 and N2; in the second, A rises with B low and X shares
* with N1 through the 10 ps edge
VSHA sha 0 PWL(0 0 4.1n 0 4.11n {vdd})
VSHB shb 0 PWL(0 {vdd} 3.0n {vdd} 3.01n 0)
XS sha shb clk ys vdd 0 dand2_stage

* SWITCHING POINT
VVM vmi 0 0
XVM vmi vmo vdd 0 out_inverter
