* Stand-in: olka_c2r_wk_1, the olka_c2_wk_1 stand-in with the reset devices added for the reset tests
.subckt olka_c2r_wk_1 A B RESET_B Z VDD VSS
X0 x A n1 VSS sg13_lv_nmos ad=0.1666p pd=1.27u as=0.1295p ps=1.09u w=0.74u l=0.13u pre_layout=0
X1 Z x VSS VSS sg13_lv_nmos ad=0.3108p pd=2.32u as=0.13105p ps=1.15u w=0.74u l=0.13u pre_layout=0
X2 p1 B VDD VDD sg13_lv_pmos ad=0.196p pd=1.47u as=0.3808p ps=2.92u w=1.12u l=0.13u pre_layout=0
X3 VDD VSS kp VDD sg13_lv_pmos ad=0.19565p pd=1.53u as=13.5f ps=0.33u w=0.15u l=2.34u pre_layout=0
X4 kp Z x VDD sg13_lv_pmos ad=13.5f pd=0.33u as=0.2483p ps=1.65u w=0.15u l=0.13u pre_layout=0
X5 n1 B n2 VSS sg13_lv_nmos ad=0.1295p pd=1.09u as=0.2516p ps=2.16u w=0.74u l=0.13u pre_layout=0
X6 VSS VDD kn VSS sg13_lv_nmos ad=0.13105p pd=1.15u as=13.5f ps=0.33u w=0.15u l=2.34u pre_layout=0
X7 kn Z x VSS sg13_lv_nmos ad=13.5f pd=0.33u as=0.1666p ps=1.27u w=0.15u l=0.13u pre_layout=0
X8 x A p1 VDD sg13_lv_pmos ad=0.2483p pd=1.65u as=0.196p ps=1.47u w=1.12u l=0.13u pre_layout=0
X9 Z x VDD VDD sg13_lv_pmos ad=0.4704p pd=3.08u as=0.19565p ps=1.53u w=1.12u l=0.13u pre_layout=0
Cw0 A B 1.1014e-16
Cw1 A VDD 6.516e-17
Cw2 A VSS 7.951e-17
Cw3 A Z 2.673e-17
Cw4 A n1 1.89e-18
Cw5 A p1 2.35e-18
Cw6 A x 1.2842e-16
Cw7 B VDD 7.453e-17
Cw8 B VSS 1.229e-16
Cw9 B n1 1.32e-18
Cw10 B p1 1.25e-18
Cw11 B x 5.58e-18
Cw12 VDD VSS 7.8878e-16
Cw13 VDD Z 5.5187e-16
Cw14 VDD kp 1.53e-18
Cw15 VDD p1 1.678e-17
Cw16 VDD x 2.3826e-16
Cw17 VSS Z 3.1584e-16
Cw18 VSS kn 1.05e-18
Cw19 VSS n1 1.088e-17
Cw20 VSS x 3.3629e-16
Cw21 Z x 6.1023e-16
Cw22 n1 x 6.21e-18
Cw23 p1 x 9.49e-18
XR1 n2 RESET_B VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XR2 x RESET_B VDD VDD sg13_lv_pmos w=0.15u l=0.13u
.ends olka_c2r_wk_1
