* Stand-in asymmetric C-element, for planning decks only
.subckt olka_ac2_wk_1 A B Z VDD VSS
RZ Z VSS 1k
.ends
