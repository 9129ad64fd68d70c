* Stand-in olka_skfoot_4, for decks that are never simulated
.subckt olka_skfoot_4 P Q VDD VSS
X0 VSS VDD Q VSS sg13_lv_nmos w=0.15u l=0.78u
X1 VDD VSS P VDD sg13_lv_pmos w=0.15u l=0.78u
.ends olka_skfoot_4
