* Stand-in C-element whose ports run on over a continuation line
.subckt olka_c2_wk_1 A B
+ Z VDD VSS
RZ Z VSS 1k
.ends
