* Stand-in C-element whose pull-down keeper has its gate tied to VDD, so it is neither keeper nor stack
.subckt olka_c2_wk_1 A B Z VDD VSS
X0 x A n1 VSS sg13_lv_nmos w=0.74u l=0.13u
X1 n1 B VSS VSS sg13_lv_nmos w=0.74u l=0.13u
X2 x A p1 VDD sg13_lv_pmos w=1.12u l=0.13u
X3 p1 B VDD VDD sg13_lv_pmos w=1.12u l=0.13u
X4 kp Z x VDD sg13_lv_pmos w=0.15u l=0.13u
X5 VDD VSS kp VDD sg13_lv_pmos w=0.15u l=1.3u
X6 kn VDD x VSS sg13_lv_nmos w=0.15u l=0.13u
X7 VSS VDD kn VSS sg13_lv_nmos w=0.15u l=1.3u
X8 Z x VSS VSS sg13_lv_nmos w=0.74u l=0.13u
X9 Z x VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ends olka_c2_wk_1
