* Stand-in C-element with no keeper: nothing on x has its gate on Z
.subckt olka_c2_wk_1 A B Z VDD VSS
X0 x A n1 VSS sg13_lv_nmos w=0.74u l=0.13u
X1 n1 B VSS VSS sg13_lv_nmos w=0.74u l=0.13u
X2 x A p1 VDD sg13_lv_pmos w=1.12u l=0.13u
X3 p1 B VDD VDD sg13_lv_pmos w=1.12u l=0.13u
X4 Z x VSS VSS sg13_lv_nmos w=0.74u l=0.13u
X5 Z x VDD VDD sg13_lv_pmos w=1.12u l=0.13u
Cw0 Z x 0.6f
.ends olka_c2_wk_1
