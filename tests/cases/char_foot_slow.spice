* Stand-in keeper foot whose P reaches 10 fF through 10 Mohm, a corner near 1.6 MHz
.subckt olka_skfoot_4 P Q VDD VSS
RP P VDD 100k
RS P inner 10Meg
CS inner VSS 10f
RQ Q VSS 100k
CQ Q VSS 4f
.ends
