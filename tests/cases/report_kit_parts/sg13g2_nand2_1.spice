* Ports of the kit cell as signoff extract writes them, for tests/report.test
.subckt sg13g2_nand2_1 Y A B VDD VSS
.ends sg13g2_nand2_1
