* Stand-in schematic netlist of olka_c2_wk_1 with its keeper gates on x_ rather than Z, so that no keeper device is found
.subckt olka_c2_wk_1 A B Z VDD VSS
MMPB p1 B VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MMPA x_ A p1 VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MMNA x_ A n1 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MMNB n1 B VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MMPF kp VSS VDD VDD sg13_lv_pmos w=0.15u l=1.30u ng=1 m=1
MMPK x_ x_ kp VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
MMNK x_ x_ kn VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
MMNF kn VDD VSS VSS sg13_lv_nmos w=0.15u l=1.30u ng=1 m=1
MMPO Z x_ VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MMNO Z x_ VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
.ends
