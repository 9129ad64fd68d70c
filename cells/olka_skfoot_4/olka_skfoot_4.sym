v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -30 -40 30 -40 {}
L 4 -30 40 30 40 {}
L 4 -30 -40 -30 40 {}
L 4 30 -40 30 40 {}
L 4 -40 -20 -30 -20 {}
L 4 -40 20 -30 20 {}
L 4 0 -50 0 -40 {}
L 4 0 40 0 50 {}
B 5 -42.5 -22.5 -37.5 -17.5 {name=P dir=inout}
B 5 -42.5 17.5 -37.5 22.5 {name=Q dir=inout}
B 5 -2.5 -52.5 2.5 -47.5 {name=VDD dir=inout}
B 5 -2.5 47.5 2.5 52.5 {name=VSS dir=inout}
T {foot} 0 -12 0 0 0.3 0.3 {hcenter=true}
T {P} -26 -26 0 0 0.2 0.2 {}
T {Q} -26 14 0 0 0.2 0.2 {}
T {VDD} 0 -38 0 0 0.15 0.15 {hcenter=true}
T {VSS} 0 28 0 0 0.15 0.15 {hcenter=true}
T {@name} 35 -55 0 0 0.2 0.2 {}
T {@symname} 35 45 0 0 0.2 0.2 {}
