* two fingers times three, and one plain device
.subckt br_hsinv_1 A Y VDD VSS
XMP Y A VDD VDD sg13_lv_pmos w=2.24u l=0.13u ng=2 m=3
xmn Y A VSS VSS sg13_lv_nmos w=0.37u l=0.13u
.ends br_hsinv_1
