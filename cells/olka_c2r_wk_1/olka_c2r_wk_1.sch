v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -200 -260 780 -260 {lab=VDD}
N -200 380 780 380 {lab=VSS}
C {iopin.sym} -200 -260 0 1 {name=p5 lab=VDD}
C {iopin.sym} -200 380 0 1 {name=p6 lab=VSS}
C {ipin.sym} -200 -40 0 0 {name=p1 lab=A}
C {ipin.sym} -200 40 0 0 {name=p2 lab=B}
C {ipin.sym} -200 120 0 0 {name=p3 lab=RESET_B}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=MPB
l=0.13u
w=1.12u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N -40 -200 -20 -200 {lab=B}
C {lab_pin.sym} -40 -200 0 0 {name=l1 sig_type=std_logic lab=B}
N 20 -200 100 -200 {lab=VDD}
C {lab_pin.sym} 100 -200 0 1 {name=l2 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -80 0 0 {name=MPA
l=0.13u
w=1.12u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N -40 -80 -20 -80 {lab=A}
C {lab_pin.sym} -40 -80 0 0 {name=l3 sig_type=std_logic lab=A}
N 20 -80 100 -80 {lab=VDD}
C {lab_pin.sym} 100 -80 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 80 0 0 {name=MNA
l=0.13u
w=0.74u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N -40 80 -20 80 {lab=A}
C {lab_pin.sym} -40 80 0 0 {name=l5 sig_type=std_logic lab=A}
N 20 80 100 80 {lab=VSS}
C {lab_pin.sym} 100 80 0 1 {name=l6 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MNB
l=0.13u
w=0.74u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N -40 200 -20 200 {lab=B}
C {lab_pin.sym} -40 200 0 0 {name=l7 sig_type=std_logic lab=B}
N 20 200 100 200 {lab=VSS}
C {lab_pin.sym} 100 200 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 320 0 0 {name=MNR
l=0.13u
w=0.74u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N -40 320 -20 320 {lab=RESET_B}
C {lab_pin.sym} -40 320 0 0 {name=l9 sig_type=std_logic lab=RESET_B}
N 20 320 100 320 {lab=VSS}
C {lab_pin.sym} 100 320 0 1 {name=l10 sig_type=std_logic lab=VSS}
N 20 -260 20 -230 {lab=VDD}
N 20 -170 20 -140 {lab=p1}
N 20 -140 20 -110 {lab=p1}
C {lab_wire.sym} 20 -140 0 0 {name=l11 sig_type=std_logic lab=p1}
N 20 -50 20 0 {lab=x_}
N 20 0 20 50 {lab=x_}
N 20 110 20 140 {lab=n1}
N 20 140 20 170 {lab=n1}
C {lab_wire.sym} 20 140 0 0 {name=l12 sig_type=std_logic lab=n1}
N 20 230 20 260 {lab=n2}
N 20 260 20 290 {lab=n2}
C {lab_wire.sym} 20 260 0 0 {name=l13 sig_type=std_logic lab=n2}
N 20 350 20 380 {lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 -80 0 0 {name=MPR
l=0.13u
w=0.56u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 180 -80 200 -80 {lab=RESET_B}
C {lab_pin.sym} 180 -80 0 0 {name=l14 sig_type=std_logic lab=RESET_B}
N 240 -80 320 -80 {lab=VDD}
C {lab_pin.sym} 320 -80 0 1 {name=l15 sig_type=std_logic lab=VDD}
N 240 -260 240 -110 {lab=VDD}
N 240 -50 240 0 {lab=x_}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 -200 0 0 {name=MPF
l=2.34u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 380 -200 400 -200 {lab=VSS}
C {lab_pin.sym} 380 -200 0 0 {name=l16 sig_type=std_logic lab=VSS}
N 440 -200 520 -200 {lab=VDD}
C {lab_pin.sym} 520 -200 0 1 {name=l17 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 -80 0 0 {name=MPK
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 380 -80 400 -80 {lab=Z}
C {lab_pin.sym} 380 -80 0 0 {name=l18 sig_type=std_logic lab=Z}
N 440 -80 520 -80 {lab=VDD}
C {lab_pin.sym} 520 -80 0 1 {name=l19 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 80 0 0 {name=MNK
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 380 80 400 80 {lab=Z}
C {lab_pin.sym} 380 80 0 0 {name=l20 sig_type=std_logic lab=Z}
N 440 80 520 80 {lab=VSS}
C {lab_pin.sym} 520 80 0 1 {name=l21 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 200 0 0 {name=MNF
l=2.34u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 380 200 400 200 {lab=VDD}
C {lab_pin.sym} 380 200 0 0 {name=l22 sig_type=std_logic lab=VDD}
N 440 200 520 200 {lab=VSS}
C {lab_pin.sym} 520 200 0 1 {name=l23 sig_type=std_logic lab=VSS}
N 440 -260 440 -230 {lab=VDD}
N 440 -170 440 -140 {lab=kp}
N 440 -140 440 -110 {lab=kp}
C {lab_wire.sym} 440 -140 0 0 {name=l24 sig_type=std_logic lab=kp}
N 440 -50 440 0 {lab=x_}
N 440 0 440 50 {lab=x_}
N 440 110 440 140 {lab=kn}
N 440 140 440 170 {lab=kn}
C {lab_wire.sym} 440 140 0 0 {name=l25 sig_type=std_logic lab=kn}
N 440 230 440 380 {lab=VSS}
N 20 0 120 0 {lab=x_}
C {lab_wire.sym} 120 0 0 0 {name=l26 sig_type=std_logic lab=x_}
N 120 0 240 0 {lab=x_}
N 240 0 440 0 {lab=x_}
N 440 0 640 0 {lab=x_}
N 640 -80 640 0 {lab=x_}
N 640 0 640 80 {lab=x_}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 -80 0 0 {name=MPO
l=0.13u
w=1.12u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 620 -80 640 -80 {lab=x_}
C {lab_pin.sym} 620 -80 0 0 {name=l27 sig_type=std_logic lab=x_}
N 680 -80 760 -80 {lab=VDD}
C {lab_pin.sym} 760 -80 0 1 {name=l28 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 80 0 0 {name=MNO
l=0.13u
w=0.74u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 620 80 640 80 {lab=x_}
C {lab_pin.sym} 620 80 0 0 {name=l29 sig_type=std_logic lab=x_}
N 680 80 760 80 {lab=VSS}
C {lab_pin.sym} 760 80 0 1 {name=l30 sig_type=std_logic lab=VSS}
N 680 -260 680 -110 {lab=VDD}
N 680 110 680 380 {lab=VSS}
N 680 -50 680 0 {lab=Z}
N 680 0 680 50 {lab=Z}
N 680 0 780 0 {lab=Z}
C {opin.sym} 780 0 0 0 {name=p4 lab=Z}
