* Stand-in schematic netlist of olka_c2_wk_1 in the lvs form, M-lines with the kit's model names
.subckt olka_c2_wk_1 A B Z VDD VSS
*.PININFO VDD:B VSS:B A:I B:I Z:O
MMPB p1 B VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MMPA x_ A p1 VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MMNA x_ A n1 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MMNB n1 B VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MMPF kp VSS VDD VDD sg13_lv_pmos w=0.15u l=2.34u ng=1 m=1
MMPK x_ Z kp VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
MMNK x_ Z kn VSS sg13_lv_nmos w=0.15u
+ l=0.13u ng=1 m=1
MMNF kn VDD VSS VSS sg13_lv_nmos w=0.15u l=2.34u ng=1 m=1
MMPO Z x_ VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MMNO Z x_ VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
.ends
