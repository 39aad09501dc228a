* br_dand2_f1: footed domino AND2, Y = CLK & A & B
.subckt br_dand2_f1 A B CLK Y VDD VSS
XMPRE X CLK VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=2 m=1
XMKEEP X Y VDD VDD sg13_lv_pmos w=0.15u l=0.5u ng=1 m=1
XMA X A N1 VSS sg13_lv_nmos w=1.92u l=0.13u ng=2 m=1
XMB N1 B N2 VSS sg13_lv_nmos w=1.92u l=0.13u ng=2 m=1
XMFOOT N2 CLK VSS VSS sg13_lv_nmos w=3.84u l=0.13u ng=4 m=1
XMPOUT Y X VDD VDD sg13_lv_pmos w=2.24u l=0.13u ng=2 m=1
XMNOUT Y X VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
.ends br_dand2_f1
