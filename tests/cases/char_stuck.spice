* Stand-in C-element whose output never moves: every delay measurement fails
.subckt olka_c2_wk_1 A B Z VDD VSS
RZ Z VSS 1k
CA A VSS 2f
CB B VSS 2f
.ends
