v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -30 -40 30 -40 30 40 -30 40 -30 -40 {}
L 4 -40 -10 -30 -10 {}
L 4 -40 10 -30 10 {}
L 4 -40 30 -30 30 {}
L 4 30 -10 40 -10 {}
L 4 30 10 40 10 {}
L 4 0 -50 0 -40 {}
L 4 0 40 0 50 {}
B 5 -42.5 -12.5 -37.5 -7.5 {name=D dir=in}
B 5 -42.5 7.5 -37.5 12.5 {name=G dir=in}
B 5 -42.5 27.5 -37.5 32.5 {name=GB dir=in}
B 5 37.5 -12.5 42.5 -7.5 {name=Q dir=out}
B 5 37.5 7.5 42.5 12.5 {name=QB dir=out}
B 5 -2.5 -52.5 2.5 -47.5 {name=VDD dir=inout}
B 5 -2.5 47.5 2.5 52.5 {name=VSS dir=inout}
T {D} -27 -16 0 0 0.15 0.15 {}
T {G} -27 4 0 0 0.15 0.15 {}
T {GB} -27 24 0 0 0.15 0.15 {}
T {Q} 17 -16 0 0 0.15 0.15 {}
T {QB} 12 4 0 0 0.15 0.15 {}
T {@name} 5 -60 0 0 0.2 0.2 {}
