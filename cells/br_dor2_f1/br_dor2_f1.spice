* br_dor2_f1: footed domino OR2, Y = CLK & (A | B)
.subckt br_dor2_f1 A B CLK Y VDD VSS
XMPRE X CLK VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1
XMKEEP X Y VDD VDD sg13_lv_pmos w=0.15u l=0.5u ng=1 m=1
XMA X A N1 VSS sg13_lv_nmos w=0.96u l=0.13u ng=1 m=1
XMB X B N1 VSS sg13_lv_nmos w=0.96u l=0.13u ng=1 m=1
XMFOOT N1 CLK VSS VSS sg13_lv_nmos w=0.96u l=0.13u ng=1 m=1
XMPOUT Y X VDD VDD sg13_lv_pmos w=2.24u l=0.13u ng=2 m=1
XMNOUT Y X VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
.ends br_dor2_f1
