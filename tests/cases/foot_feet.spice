* Stand-in foot for the foot bench: the schematic of olka_skfoot_4
.subckt olka_skfoot_4 P Q VDD VSS
XMPF P VSS VDD VDD sg13_lv_pmos w=0.15u l=1.30u ng=1 m=1
XMNF Q VDD VSS VSS sg13_lv_nmos w=0.15u l=1.30u ng=1 m=1
.ends
