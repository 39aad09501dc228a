* br_hsinv_1: high-skew inverter, strong pMOS and weak nMOS
.subckt br_hsinv_1 A Y VDD VSS
XMP Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMN Y A VSS VSS sg13_lv_nmos w=0.37u l=0.13u ng=1 m=1
.ends br_hsinv_1
