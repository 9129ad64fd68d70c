* Stand-in olka_c2_cfb_1 written for the split tests: the keeper's input devices at x, its Z devices at the rails
.subckt olka_c2_cfb_1 A B Z VDD VSS
X0 x A n1 VSS sg13_lv_nmos w=0.74u l=0.13u
X1 n1 B VSS VSS sg13_lv_nmos w=0.74u l=0.13u
X2 x A p1 VDD sg13_lv_pmos w=1.12u l=0.13u
X3 p1 B VDD VDD sg13_lv_pmos w=1.12u l=0.13u
X4 x A kn VSS sg13_lv_nmos w=0.15u l=0.13u
X5 x B kn VSS sg13_lv_nmos w=0.15u l=0.13u
X6 kn Z VSS VSS sg13_lv_nmos w=0.15u l=0.13u
X7 x A kp VDD sg13_lv_pmos w=0.15u l=0.13u
X8 x B kp VDD sg13_lv_pmos w=0.15u l=0.13u
X9 kp Z VDD VDD sg13_lv_pmos w=0.15u l=0.13u
X10 Z x VSS VSS sg13_lv_nmos w=0.74u l=0.13u
X11 Z x VDD VDD sg13_lv_pmos w=1.12u l=0.13u
Cx x VSS 1f
.ends olka_c2_cfb_1
