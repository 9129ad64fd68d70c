* Two-input C-element of kit cells, Z = nand2(nand2(A, B), o21ai(A, B, Z)), as the study's reference
* The parts are sg13g2_stdcell cells, each extracted from the kit GDS by signoff extract with its own
* parasitics. The wires that would join the three cells in a row are not modelled.
.subckt kit_c2 A B Z VDD VSS
Xboth both A B VDD VSS sg13g2_nand2_1
Xkeep keep A B Z VDD VSS sg13g2_o21ai_1
Xout Z both keep VDD VSS sg13g2_nand2_1
.ends kit_c2
