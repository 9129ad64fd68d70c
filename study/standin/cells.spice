* OLKA stand-in cells for the shared-foot cases (schematic level)

* leaf: olka_c2_wk_1 without its feet, keeper sources on P and Q
.subckt sk_leaf A B P Q Z VDD VSS
XMNA x_ A n1 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMNB n1 B VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMPA x_ A p1 VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMPB p1 B VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMNK x_ Z Q VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMPK x_ Z P VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XMNO Z x_ VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMPO Z x_ VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
.ends

* leaf with the keeper gates on an internal inverter (k) instead of the loaded Z
.subckt sk_leaf_inv A B P Q Z VDD VSS
XMNA x_ A n1 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMNB n1 B VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMPA x_ A p1 VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMPB p1 B VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMNK x_ k Q VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMPK x_ k P VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XMNI k x_ VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMPI k x_ VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
XMNO Z x_ VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMPO Z x_ VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
.ends

* shared feet, lf = 1.30u as planned (0.26u for foot_short)
.subckt sk_foot P Q VDD VSS lf=1.30u
XMPF P VSS VDD VDD sg13_lv_pmos w=0.15u l={lf} ng=1 m=1
XMNF Q VDD VSS VSS sg13_lv_nmos w=0.15u l={lf} ng=1 m=1
.ends
