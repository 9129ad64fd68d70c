* stand-in cell, extracted
.subckt cell A Z VDD VSS
X0 Z A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
.ends
