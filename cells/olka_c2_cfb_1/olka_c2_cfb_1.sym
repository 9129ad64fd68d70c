v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -20 -30 -20 {}
L 4 -40 20 -30 20 {}
L 4 30 0 40 0 {}
L 4 0 -50 0 -40 {}
L 4 0 40 0 50 {}
L 4 -30 -40 30 -40 {}
L 4 -30 40 30 40 {}
L 4 -30 -40 -30 40 {}
L 4 30 -40 30 40 {}
B 5 -42.5 -22.5 -37.5 -17.5 {name=A dir=in}
B 5 -42.5 17.5 -37.5 22.5 {name=B dir=in}
B 5 37.5 -2.5 42.5 2.5 {name=Z dir=out}
B 5 -2.5 -52.5 2.5 -47.5 {name=VDD dir=inout}
B 5 -2.5 47.5 2.5 52.5 {name=VSS dir=inout}
T {C} 0 -12 0 0 0.4 0.4 {hcenter=true}
T {A} -26 -26 0 0 0.2 0.2 {}
T {B} -26 14 0 0 0.2 0.2 {}
T {Z} 26 -6 0 1 0.2 0.2 {}
T {VDD} 0 -38 0 0 0.15 0.15 {hcenter=true}
T {VSS} 0 28 0 0 0.15 0.15 {hcenter=true}
T {@name} 35 -55 0 0 0.2 0.2 {}
T {@symname} 35 45 0 0 0.2 0.2 {}
