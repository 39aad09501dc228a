* br_hsinv_1 with a third device the layout does not have
.subckt br_hsinv_1 A Y VDD VSS
XMP Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMN Y A VSS VSS sg13_lv_nmos w=0.37u l=0.13u ng=1 m=1
XMK Y A VSS VSS sg13_lv_nmos w=0.37u l=0.13u ng=1 m=1
.ends br_hsinv_1
