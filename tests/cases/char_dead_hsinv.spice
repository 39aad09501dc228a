* br_hsinv_1 stand-in whose output never leaves VSS, so that every measure of Y fails
.subckt br_hsinv_1 A Y VDD VSS
R1 Y VSS 1k
C1 A VSS 2f
.ends br_hsinv_1
