* Stand-in keeper foot with its supplies in the wrong order
.subckt olka_skfoot_4 P Q VSS VDD
RP P VDD 100k
RQ Q VSS 100k
.ends
