v {xschem version=3.4.5 file_version=1.2}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1}
