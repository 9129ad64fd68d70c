* Stand-in olka_c2sk_1 with its state node x, for decks that are never simulated
.subckt olka_c2sk_1 A B P Q Z VDD VSS
X0 x A n1 VSS sg13_lv_nmos w=0.74u l=0.13u
X3 n1 B VSS VSS sg13_lv_nmos w=0.74u l=0.13u
X6 x A p1 VDD sg13_lv_pmos w=1.12u l=0.13u
X1 p1 B VDD VDD sg13_lv_pmos w=1.12u l=0.13u
X2 P Z x VDD sg13_lv_pmos w=0.15u l=0.13u
X5 Q Z x VSS sg13_lv_nmos w=0.15u l=0.13u
X7 Z x VSS VSS sg13_lv_nmos w=0.74u l=0.13u
X4 Z x VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ends olka_c2sk_1
