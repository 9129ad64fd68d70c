v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -200 -260 840 -260 {lab=VDD}
N -200 260 840 260 {lab=VSS}
C {iopin.sym} -200 -260 0 1 {name=p4 lab=VDD}
C {iopin.sym} -200 260 0 1 {name=p5 lab=VSS}
C {ipin.sym} -200 -40 0 0 {name=p1 lab=A}
C {ipin.sym} -200 40 0 0 {name=p2 lab=B}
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
N 20 -260 20 -230 {lab=VDD}
N 20 -170 20 -140 {lab=p1}
N 20 -140 20 -110 {lab=p1}
C {lab_wire.sym} 20 -140 0 0 {name=l9 sig_type=std_logic lab=p1}
N 20 -50 20 0 {lab=x_}
N 20 0 20 50 {lab=x_}
N 20 110 20 140 {lab=n1}
N 20 140 20 170 {lab=n1}
C {lab_wire.sym} 20 140 0 0 {name=l10 sig_type=std_logic lab=n1}
N 20 230 20 260 {lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 -200 0 0 {name=MPKA
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 240 -200 260 -200 {lab=A}
C {lab_pin.sym} 240 -200 0 0 {name=l11 sig_type=std_logic lab=A}
N 300 -200 380 -200 {lab=VDD}
C {lab_pin.sym} 380 -200 0 1 {name=l12 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 -200 0 0 {name=MPKB
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 540 -200 560 -200 {lab=B}
C {lab_pin.sym} 540 -200 0 0 {name=l13 sig_type=std_logic lab=B}
N 600 -200 680 -200 {lab=VDD}
C {lab_pin.sym} 680 -200 0 1 {name=l14 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 -80 0 0 {name=MPK
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 240 -80 260 -80 {lab=Z}
C {lab_pin.sym} 240 -80 0 0 {name=l15 sig_type=std_logic lab=Z}
N 300 -80 380 -80 {lab=VDD}
C {lab_pin.sym} 380 -80 0 1 {name=l16 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 80 0 0 {name=MNK
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 240 80 260 80 {lab=Z}
C {lab_pin.sym} 240 80 0 0 {name=l17 sig_type=std_logic lab=Z}
N 300 80 380 80 {lab=VSS}
C {lab_pin.sym} 380 80 0 1 {name=l18 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 200 0 0 {name=MNKA
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 240 200 260 200 {lab=A}
C {lab_pin.sym} 240 200 0 0 {name=l19 sig_type=std_logic lab=A}
N 300 200 380 200 {lab=VSS}
C {lab_pin.sym} 380 200 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 200 0 0 {name=MNKB
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 540 200 560 200 {lab=B}
C {lab_pin.sym} 540 200 0 0 {name=l21 sig_type=std_logic lab=B}
N 600 200 680 200 {lab=VSS}
C {lab_pin.sym} 680 200 0 1 {name=l22 sig_type=std_logic lab=VSS}
N 300 -260 300 -230 {lab=VDD}
N 600 -260 600 -230 {lab=VDD}
N 300 -170 300 -140 {lab=kp}
N 300 -140 300 -110 {lab=kp}
N 600 -170 600 -140 {lab=kp}
N 300 -140 450 -140 {lab=kp}
N 450 -140 600 -140 {lab=kp}
C {lab_wire.sym} 450 -140 0 0 {name=l23 sig_type=std_logic lab=kp}
N 300 -50 300 0 {lab=x_}
N 300 0 300 50 {lab=x_}
N 300 110 300 140 {lab=kn}
N 300 140 300 170 {lab=kn}
N 600 140 600 170 {lab=kn}
N 300 140 450 140 {lab=kn}
N 450 140 600 140 {lab=kn}
C {lab_wire.sym} 450 140 0 0 {name=l24 sig_type=std_logic lab=kn}
N 300 230 300 260 {lab=VSS}
N 600 230 600 260 {lab=VSS}
N 20 0 160 0 {lab=x_}
C {lab_wire.sym} 160 0 0 0 {name=l25 sig_type=std_logic lab=x_}
N 160 0 300 0 {lab=x_}
N 300 0 800 0 {lab=x_}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 -80 0 0 {name=MPO
l=0.13u
w=1.12u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 80 0 0 {name=MNO
l=0.13u
w=0.74u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 800 -80 800 0 {lab=x_}
N 800 0 800 80 {lab=x_}
N 840 -80 920 -80 {lab=VDD}
C {lab_pin.sym} 920 -80 0 1 {name=l26 sig_type=std_logic lab=VDD}
N 840 80 920 80 {lab=VSS}
C {lab_pin.sym} 920 80 0 1 {name=l27 sig_type=std_logic lab=VSS}
N 840 -260 840 -110 {lab=VDD}
N 840 110 840 260 {lab=VSS}
N 840 -50 840 0 {lab=Z}
N 840 0 840 50 {lab=Z}
N 840 0 940 0 {lab=Z}
C {opin.sym} 940 0 0 0 {name=p3 lab=Z}
