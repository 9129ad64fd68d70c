* Stand-in keeper foot: P held at VDD and Q at VSS, with 3 fF on P and 4 fF on Q
.subckt olka_skfoot_4 P Q VDD VSS
RP P VDD 100k
CP P VSS 3f
RQ Q VSS 100k
CQ Q VSS 4f
.ends
