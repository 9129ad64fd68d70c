* Stand-in leaf for the foot bench with no keeper devices, so no hold state is kept
.subckt olka_c2sk_1 A B P Q Z VDD VSS
XMPB p1 B VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMPA x A p1 VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMNA x A n1 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMNB n1 B VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1

XMPO Z x VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMNO Z x VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
.ends
