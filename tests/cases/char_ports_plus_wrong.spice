* Stand-in C-element whose continuation line swaps Z and VDD
.subckt olka_c2_wk_1 A B
* output and supplies
+ VDD Z VSS
RZ Z VSS 1k
.ends
