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
L 4 -40 -30 -30 -30 {}
L 4 -40 -10 -30 -10 {}
L 4 -40 10 -30 10 {}
L 4 -40 30 -30 30 {}
L 4 30 -10 40 -10 {}
L 4 30 10 40 10 {}
L 4 0 -50 0 -40 {}
L 4 0 40 0 50 {}
B 5 -42.5 -32.5 -37.5 -27.5 {name=A1 dir=in}
B 5 -42.5 -12.5 -37.5 -7.5 {name=A2 dir=in}
B 5 -42.5 7.5 -37.5 12.5 {name=B1 dir=in}
B 5 -42.5 27.5 -37.5 32.5 {name=B2 dir=in}
B 5 37.5 -12.5 42.5 -7.5 {name=Z dir=out}
B 5 37.5 7.5 42.5 12.5 {name=ZB dir=out}
B 5 -2.5 -52.5 2.5 -47.5 {name=VDD dir=inout}
B 5 -2.5 47.5 2.5 52.5 {name=VSS dir=inout}
T {DRV1} -18 -8 0 0 0.2 0.2 {}
T {Z} 20 -16 0 0 0.15 0.15 {}
T {ZB} 14 4 0 0 0.15 0.15 {}
T {@name} 5 -60 0 0 0.2 0.2 {}
