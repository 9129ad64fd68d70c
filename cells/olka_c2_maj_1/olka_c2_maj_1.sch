v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -200 -260 720 -260 {lab=VDD}
N -200 260 720 260 {lab=VSS}
C {iopin.sym} -200 -260 0 1 {name=p4 lab=VDD}
C {iopin.sym} -200 260 0 1 {name=p5 lab=VSS}
C {ipin.sym} -200 -40 0 0 {name=p1 lab=A}
C {ipin.sym} -200 40 0 0 {name=p2 lab=B}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=MPB1
l=0.13u
w=1.12u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N -40 -200 -20 -200 {lab=B}
C {lab_pin.sym} -40 -200 0 0 {name=l1 sig_type=std_logic lab=B}
N 20 -200 40 -200 {lab=VDD}
C {lab_pin.sym} 40 -200 0 1 {name=l2 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -80 0 0 {name=MPA1
l=0.13u
w=1.12u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N -40 -80 -20 -80 {lab=A}
C {lab_pin.sym} -40 -80 0 0 {name=l3 sig_type=std_logic lab=A}
N 20 -80 40 -80 {lab=VDD}
C {lab_pin.sym} 40 -80 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 80 0 0 {name=MNA1
l=0.13u
w=0.74u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N -40 80 -20 80 {lab=A}
C {lab_pin.sym} -40 80 0 0 {name=l5 sig_type=std_logic lab=A}
N 20 80 40 80 {lab=VSS}
C {lab_pin.sym} 40 80 0 1 {name=l6 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MNB1
l=0.13u
w=0.74u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N -40 200 -20 200 {lab=B}
C {lab_pin.sym} -40 200 0 0 {name=l7 sig_type=std_logic lab=B}
N 20 200 40 200 {lab=VSS}
C {lab_pin.sym} 40 200 0 1 {name=l8 sig_type=std_logic lab=VSS}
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
C {sg13g2_pr/sg13_lv_pmos.sym} 240 -200 0 0 {name=MPA2
l=0.13u
w=1.12u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 200 -200 220 -200 {lab=A}
C {lab_pin.sym} 200 -200 0 0 {name=l11 sig_type=std_logic lab=A}
N 260 -200 280 -200 {lab=VDD}
C {lab_pin.sym} 280 -200 0 1 {name=l12 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 -200 0 0 {name=MPB2
l=0.13u
w=1.12u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 380 -200 400 -200 {lab=B}
C {lab_pin.sym} 380 -200 0 0 {name=l13 sig_type=std_logic lab=B}
N 440 -200 460 -200 {lab=VDD}
C {lab_pin.sym} 460 -200 0 1 {name=l14 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 -80 0 0 {name=MPZ
l=0.13u
w=1.12u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 200 -80 220 -80 {lab=Z}
C {lab_pin.sym} 200 -80 0 0 {name=l15 sig_type=std_logic lab=Z}
N 260 -80 280 -80 {lab=VDD}
C {lab_pin.sym} 280 -80 0 1 {name=l16 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 80 0 0 {name=MNZ
l=0.13u
w=0.74u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 200 80 220 80 {lab=Z}
C {lab_pin.sym} 200 80 0 0 {name=l17 sig_type=std_logic lab=Z}
N 260 80 280 80 {lab=VSS}
C {lab_pin.sym} 280 80 0 1 {name=l18 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 200 0 0 {name=MNA2
l=0.13u
w=0.74u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 200 200 220 200 {lab=A}
C {lab_pin.sym} 200 200 0 0 {name=l19 sig_type=std_logic lab=A}
N 260 200 280 200 {lab=VSS}
C {lab_pin.sym} 280 200 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 200 0 0 {name=MNB2
l=0.13u
w=0.74u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 380 200 400 200 {lab=B}
C {lab_pin.sym} 380 200 0 0 {name=l21 sig_type=std_logic lab=B}
N 440 200 460 200 {lab=VSS}
C {lab_pin.sym} 460 200 0 1 {name=l22 sig_type=std_logic lab=VSS}
N 260 -260 260 -230 {lab=VDD}
N 440 -260 440 -230 {lab=VDD}
N 260 -170 260 -140 {lab=p2}
N 260 -140 260 -110 {lab=p2}
N 440 -170 440 -140 {lab=p2}
N 260 -140 350 -140 {lab=p2}
N 350 -140 440 -140 {lab=p2}
C {lab_wire.sym} 350 -140 0 0 {name=l23 sig_type=std_logic lab=p2}
N 260 -50 260 0 {lab=x_}
N 260 0 260 50 {lab=x_}
N 260 110 260 140 {lab=n2}
N 260 140 260 170 {lab=n2}
N 440 140 440 170 {lab=n2}
N 260 140 350 140 {lab=n2}
N 350 140 440 140 {lab=n2}
C {lab_wire.sym} 350 140 0 0 {name=l24 sig_type=std_logic lab=n2}
N 260 230 260 260 {lab=VSS}
N 440 230 440 260 {lab=VSS}
N 20 0 140 0 {lab=x_}
C {lab_wire.sym} 140 0 0 0 {name=l25 sig_type=std_logic lab=x_}
N 140 0 260 0 {lab=x_}
N 260 0 620 0 {lab=x_}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 -80 0 0 {name=MPO
l=0.13u
w=1.12u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 80 0 0 {name=MNO
l=0.13u
w=0.74u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 620 -80 620 0 {lab=x_}
N 620 0 620 80 {lab=x_}
N 660 -80 680 -80 {lab=VDD}
C {lab_pin.sym} 680 -80 0 1 {name=l26 sig_type=std_logic lab=VDD}
N 660 80 680 80 {lab=VSS}
C {lab_pin.sym} 680 80 0 1 {name=l27 sig_type=std_logic lab=VSS}
N 660 -260 660 -110 {lab=VDD}
N 660 110 660 260 {lab=VSS}
N 660 -50 660 0 {lab=Z}
N 660 0 660 50 {lab=Z}
N 660 0 760 0 {lab=Z}
C {opin.sym} 760 0 0 0 {name=p3 lab=Z}
