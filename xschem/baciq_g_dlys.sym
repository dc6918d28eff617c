v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -30 -20 30 -20 30 20 -30 20 -30 -20 {}
L 4 -40 0 -30 0 {}
L 4 30 0 40 0 {}
L 4 0 -40 0 -20 {}
L 4 0 20 0 40 {}
B 5 -42.5 -2.5 -37.5 2.5 {name=A dir=in}
B 5 37.5 -2.5 42.5 2.5 {name=Y dir=out}
B 5 -2.5 -42.5 2.5 -37.5 {name=VDD dir=inout}
B 5 -2.5 37.5 2.5 42.5 {name=VSS dir=inout}
T {RC short} -24 -8 0 0 0.18 0.18 {}
T {@name} 5 -35 0 0 0.2 0.2 {}
