* br_hsinv_1 with an nMOS twice as wide as the layout
.subckt br_hsinv_1 A Y VDD VSS
XMP Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMN Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
.ends br_hsinv_1
