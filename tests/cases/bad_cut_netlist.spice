* Stand-in olka_c2_wk_1 cut before its .ends, for the bad-input cases
.subckt olka_c2_wk_1 A B Z VDD VSS
XMNA x_ A n1 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMNB n1 B VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMPA x_ A p1 VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMPB p1 B VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMNK x_ Z kn VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMNF kn VDD VSS VSS sg13_lv_nmos w=0.15u l=1.30u ng=1 m=1
XMPK x_ Z kp VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XMPF kp VSS VDD VDD sg13_lv_pmos w=0.15u l=1.30u ng=1 m=1
XMNO Z x_ VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMPO Z x_ VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
