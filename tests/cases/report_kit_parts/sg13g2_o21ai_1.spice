* Ports of the kit cell as signoff extract writes them, for tests/report.test
.subckt sg13g2_o21ai_1 Y A1 A2 B1 VDD VSS
.ends sg13g2_o21ai_1
