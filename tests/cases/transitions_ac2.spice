* Stand-in olka_ac2_wk_1 with its state node x named as Magic names it, for decks that are never simulated
.subckt olka_ac2_wk_1 A B Z VDD VSS
X0 x A n1 VSS sg13_lv_nmos w=0.74u l=0.13u
X3 n1 B VSS VSS sg13_lv_nmos w=0.74u l=0.13u
X7 x A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
X2 kp Z x VDD sg13_lv_pmos w=0.15u l=0.13u
X6 VDD VSS kp VDD sg13_lv_pmos w=0.15u l=2.08u
X5 kn Z x VSS sg13_lv_nmos w=0.15u l=0.13u
X4 VSS VDD kn VSS sg13_lv_nmos w=0.15u l=2.08u
X1 Z x VSS VSS sg13_lv_nmos w=0.74u l=0.13u
X8 Z x VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ends olka_ac2_wk_1
