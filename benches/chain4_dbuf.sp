chain4 sizing: a kit latch, one br_dbuf_f1 and three br_dand2_f1 stages at schematic sizes, B tied high
* corner.inc and kit.inc are written into the run folder; the .control block is added per run
.include corner.inc
.include kit.inc

* SIZES (um) of br_dbuf_f1, the chosen point; a sweep changes them with alterparam
.param wpre=0.9 npre=1 lkeep=0.5
.param wstack=0.96 nstack=1 wfoot=1.92 nfoot=2
.param wpout=2.24 npout=2 wnout=0.15 nnout=1

* SIZES (um) of br_dand2_f1, the dand2 chain's chosen point, which the driver sets again on every run
.param and_wpre=1.5 and_npre=2 and_lkeep=0.5
.param and_wstack=1.92 and_nstack=2 and_wfoot=3.84 and_nfoot=4
.param and_wpout=2.24 and_npout=2 and_wnout=0.15 and_nnout=1

* WIRING ESTIMATE
.param cx='(0.6 + 0.25*wstack)*1e-15' and_cx='(0.6 + 0.25*and_wstack)*1e-15' cy=0.8f

.param edge=20p

* STAGES
.subckt dbuf_stage A CLK Y VDD VSS
XMPRE X CLK VDD VDD sg13_lv_pmos w={wpre*1e-6} l=0.13u ng={npre}
XMKEEP X Y VDD VDD sg13_lv_pmos w=0.15u l={lkeep*1e-6} ng=1
XMA X A N1 VSS sg13_lv_nmos w={wstack*1e-6} l=0.13u ng={nstack}
XMFOOT N1 CLK VSS VSS sg13_lv_nmos w={wfoot*1e-6} l=0.13u ng={nfoot}
XMPOUT Y X VDD VDD sg13_lv_pmos w={wpout*1e-6} l=0.13u ng={npout}
XMNOUT Y X VSS VSS sg13_lv_nmos w={wnout*1e-6} l=0.13u ng={nnout}
CX X VSS {cx}
CY Y VSS {cy}
.ends dbuf_stage

.subckt dand2_stage A B CLK Y VDD VSS
XMPRE X CLK VDD VDD sg13_lv_pmos w={and_wpre*1e-6} l=0.13u ng={and_npre}
XMKEEP X Y VDD VDD sg13_lv_pmos w=0.15u l={and_lkeep*1e-6} ng=1
XMA X A N1 VSS sg13_lv_nmos w={and_wstack*1e-6} l=0.13u ng={and_nstack}
XMB N1 B N2 VSS sg13_lv_nmos w={and_wstack*1e-6} l=0.13u ng={and_nstack}
XMFOOT N2 CLK VSS VSS sg13_lv_nmos w={and_wfoot*1e-6} l=0.13u ng={and_nfoot}
XMPOUT Y X VDD VDD sg13_lv_pmos w={and_wpout*1e-6} l=0.13u ng={and_npout}
XMNOUT Y X VSS VSS sg13_lv_nmos w={and_wnout*1e-6} l=0.13u ng={and_nnout}
CX X VSS {and_cx}
CY Y VSS {cy}
.ends dand2_stage

* SUPPLY AND CLOCK
* CLK rises at 1 ns and 4 ns; the second evaluate is measured, after a real evaluate and precharge
VDD vdd 0 {vdd}
VCLK clk 0 PULSE(0 {vdd} 1n {edge} {edge} {1.5n-edge} 3n)

* LATCH
* sg13g2_dllrq_1 is transparent while GATE_N (CLK) is low, so Q changes only in precharge; D rises in
* the first precharge and stays high
VIN in 0 PWL(0 0 0.5n 0 {0.5n+edge} {vdd})
XLATCH q in clk vdd vdd 0 sg13g2_dllrq_1

* CHAIN
X1 q clk y1 vdd 0 dbuf_stage
X2 y1 vdd clk y2 vdd 0 dand2_stage
X3 y2 vdd clk y3 vdd 0 dand2_stage
X4 y3 vdd clk y4 vdd 0 dand2_stage
XLOAD load y4 vdd vdd 0 sg13g2_and2_1
