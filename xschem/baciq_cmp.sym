v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -60 -60 60 -60 60 60 -60 60 -60 -60 {}
L 4 -70 -20 -60 -20 {}
L 4 -70 20 -60 20 {}
L 4 -70 40 -60 40 {}
L 4 60 -20 70 -20 {}
L 4 60 20 70 20 {}
L 4 0 -70 0 -60 {}
L 4 0 60 0 70 {}
B 5 -2.5 -72.5 2.5 -67.5 {name=VDD dir=inout}
B 5 -2.5 67.5 2.5 72.5 {name=VSS dir=inout}
B 5 -72.5 -22.5 -67.5 -17.5 {name=INP dir=in}
B 5 -72.5 17.5 -67.5 22.5 {name=INN dir=in}
B 5 -72.5 37.5 -67.5 42.5 {name=CLK dir=in}
B 5 67.5 -22.5 72.5 -17.5 {name=Q dir=out}
B 5 67.5 17.5 72.5 22.5 {name=QB dir=out}
T {+} -55 -28 0 0 0.2 0.2 {}
T {-} -55 12 0 0 0.2 0.2 {}
T {CLK} -55 32 0 0 0.15 0.15 {}
T {Q} 42 -28 0 0 0.2 0.2 {}
T {QB} 34 12 0 0 0.2 0.2 {}
T {baciq_cmp} -35 -50 0 0 0.2 0.2 {}
T {@name} 5 -85 0 0 0.2 0.2 {}
