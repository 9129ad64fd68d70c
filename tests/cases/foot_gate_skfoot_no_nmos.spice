* Stand-in: olka_skfoot_4 as extracted, but its long NMOS drawn with the gate on VSS, so it has no NMOS foot
.subckt olka_skfoot_4 P Q VDD VSS
X0 VDD VSS P VDD sg13_lv_pmos ad=0.2601p pd=2.2u as=0.207p ps=2.08u w=0.15u l=1.3u pre_layout=0
X1 VSS VSS Q VSS sg13_lv_nmos ad=0.2523p pd=2.16u as=0.201p ps=2.04u w=0.15u l=1.3u pre_layout=0
Cw0 P Q 5.28e-18
Cw1 P VDD 8.709e-17
Cw2 P VSS 2.546e-17
Cw3 Q VDD 1.315e-17
Cw4 Q VSS 6.854e-17
Cw5 VDD VSS 8.7439e-16
.ends olka_skfoot_4
