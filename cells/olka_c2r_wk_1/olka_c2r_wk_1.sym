v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -50 -20 -40 -20 {}
L 4 -50 0 -40 0 {}
L 4 -50 20 -40 20 {}
L 4 40 0 50 0 {}
L 4 0 -50 0 -40 {}
L 4 0 40 0 50 {}
L 4 -40 -40 40 -40 {}
L 4 -40 40 40 40 {}
L 4 -40 -40 -40 40 {}
L 4 40 -40 40 40 {}
B 5 -52.5 -22.5 -47.5 -17.5 {name=A dir=in}
B 5 -52.5 -2.5 -47.5 2.5 {name=B dir=in}
B 5 -52.5 17.5 -47.5 22.5 {name=RESET_B dir=in}
B 5 47.5 -2.5 52.5 2.5 {name=Z dir=out}
B 5 -2.5 -52.5 2.5 -47.5 {name=VDD dir=inout}
B 5 -2.5 47.5 2.5 52.5 {name=VSS dir=inout}
T {Cr} 12 -12 0 0 0.4 0.4 {hcenter=true}
T {A} -36 -26 0 0 0.2 0.2 {}
T {B} -36 -6 0 0 0.2 0.2 {}
T {RESET_B} -36 16 0 0 0.15 0.15 {}
T {Z} 36 -6 0 1 0.2 0.2 {}
T {VDD} 0 -38 0 0 0.15 0.15 {hcenter=true}
T {VSS} 0 28 0 0 0.15 0.15 {hcenter=true}
T {@name} 45 -55 0 0 0.2 0.2 {}
T {@symname} 45 45 0 0 0.2 0.2 {}
