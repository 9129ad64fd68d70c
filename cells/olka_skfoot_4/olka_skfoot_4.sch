v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -200 -260 200 -260 {lab=VDD}
N -200 260 200 260 {lab=VSS}
C {iopin.sym} -200 -260 0 1 {name=p3 lab=VDD}
C {iopin.sym} -200 260 0 1 {name=p4 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -140 0 0 {name=MPF
l=0.78u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N -40 -140 -20 -140 {lab=VSS}
C {lab_pin.sym} -40 -140 0 0 {name=l1 sig_type=std_logic lab=VSS}
N 20 -140 100 -140 {lab=VDD}
C {lab_pin.sym} 100 -140 0 1 {name=l2 sig_type=std_logic lab=VDD}
N 20 -260 20 -170 {lab=VDD}
N 20 -110 20 -60 {lab=P}
C {iopin.sym} 20 -60 0 0 {name=p1 lab=P}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 140 0 0 {name=MNF
l=0.78u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N -40 140 -20 140 {lab=VDD}
C {lab_pin.sym} -40 140 0 0 {name=l3 sig_type=std_logic lab=VDD}
N 20 140 100 140 {lab=VSS}
C {lab_pin.sym} 100 140 0 1 {name=l4 sig_type=std_logic lab=VSS}
N 20 170 20 260 {lab=VSS}
N 20 60 20 110 {lab=Q}
C {iopin.sym} 20 60 0 0 {name=p2 lab=Q}
