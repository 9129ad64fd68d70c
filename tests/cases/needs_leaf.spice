* Stand-in: a small olka_c2sk_1 beside another subcircuit, for the netlist edits of study/needs.tcl
.subckt other A Z VDD VSS
X2 Z A VDD VDD sg13_lv_pmos ad=0.1p pd=1u as=0.1p ps=1u w=1u l=0.13u
X0 Z A VSS VSS sg13_lv_nmos w=0.5u l=0.13u
.ends other
.subckt olka_c2sk_1 A B P Q Z VDD VSS
X0 x A n1 VSS sg13_lv_nmos ad=0.1666p pd=1.27u as=0.1295p ps=1.09u w=0.74u l=0.13u
X1 p1 B VDD VDD sg13_lv_pmos ad=0.196p pd=1.47u as=0.3808p ps=2.92u
+ w=1.12u l=0.13u
X2 P Z x VDD sg13_lv_pmos ad=0.207p pd=2.08u as=0.2483p ps=1.65u w=0.15u l=0.13u
X3 n1 B VSS VSS sg13_lv_nmos w=0.74u l=0.13u
X4 Z x VDD VDD sg13_lv_pmos ad=0.4704p pd=3.08u as=0.3808p ps=2.92u w=1.12u l=0.13u
X5 Q Z x VSS sg13_lv_nmos ad=0.183p pd=1.92u as=0.1666p ps=1.27u w=0.15u l=0.13u
X6 x A p1 VDD sg13_lv_pmos ad=0.2483p pd=1.65u as=0.196p ps=1.47u w=1.12u l=0.13u
X7 Z x VSS VSS sg13_lv_nmos ad=0.3108p pd=2.32u as=0.2516p ps=2.16u w=0.74u l=0.13u
Cw0 A x 1.2842e-16
Cw1 Z x 4.299e-16
.ends olka_c2sk_1
