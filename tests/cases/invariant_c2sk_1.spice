* Stand-in: olka_c2sk_1 as extracted, for the keeper-invariant split tests
.subckt olka_c2sk_1 A B P Q Z VDD VSS
X0 x A n1 VSS sg13_lv_nmos ad=0.1666p pd=1.27u as=0.1295p ps=1.09u w=0.74u l=0.13u pre_layout=0
X1 p1 B VDD VDD sg13_lv_pmos ad=0.196p pd=1.47u as=0.3808p ps=2.92u w=1.12u l=0.13u pre_layout=0
X2 P Z x VDD sg13_lv_pmos ad=0.207p pd=2.08u as=0.2483p ps=1.65u w=0.15u l=0.13u pre_layout=0
X3 n1 B VSS VSS sg13_lv_nmos ad=0.1295p pd=1.09u as=0.2516p ps=2.16u w=0.74u l=0.13u pre_layout=0
X4 Z x VDD VDD sg13_lv_pmos ad=0.4704p pd=3.08u as=0.3808p ps=2.92u w=1.12u l=0.13u pre_layout=0
X5 Q Z x VSS sg13_lv_nmos ad=0.183p pd=1.92u as=0.1666p ps=1.27u w=0.15u l=0.13u pre_layout=0
X6 x A p1 VDD sg13_lv_pmos ad=0.2483p pd=1.65u as=0.196p ps=1.47u w=1.12u l=0.13u pre_layout=0
X7 Z x VSS VSS sg13_lv_nmos ad=0.3108p pd=2.32u as=0.2516p ps=2.16u w=0.74u l=0.13u pre_layout=0
Cw0 A B 1.1014e-16
Cw1 A VDD 6.506e-17
Cw2 A VSS 7.961e-17
Cw3 A Z 2.673e-17
Cw4 A n1 1.89e-18
Cw5 A p1 2.35e-18
Cw6 A x 1.2842e-16
Cw7 B VDD 7.449e-17
Cw8 B VSS 1.2295e-16
Cw9 B n1 1.32e-18
Cw10 B p1 1.25e-18
Cw11 B x 5.58e-18
Cw12 P VDD 9.131e-17
Cw13 P Z 3.847e-17
Cw14 P x 5.589e-17
Cw15 Q VSS 8.329e-17
Cw16 Q Z 5.57e-18
Cw17 Q x 6.207e-17
Cw18 VDD VSS 1.8148e-16
Cw19 VDD Z 3.8731e-16
Cw20 VDD p1 1.676e-17
Cw21 VDD x 1.7164e-16
Cw22 VSS Z 2.7111e-16
Cw23 VSS n1 1.09e-17
Cw24 VSS x 2.1108e-16
Cw25 Z x 4.299e-16
Cw26 n1 x 6.21e-18
Cw27 p1 x 9.49e-18
.ends olka_c2sk_1
