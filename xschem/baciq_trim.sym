v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -60 -80 60 -80 60 80 -60 80 -60 -80 {}
L 4 -70 -60 -60 -60 {}
L 4 70 -60 60 -60 {}
L 4 -70 -20 -60 -20 {}
L 4 -70 0 -60 0 {}
L 4 -70 20 -60 20 {}
L 4 -70 40 -60 40 {}
L 4 0 -90 0 -80 {}
L 4 0 80 0 90 {}
L 4 -10 -70 -10 -50 {}
L 4 10 -70 10 -50 {}
L 4 -60 -60 -10 -60 {}
L 4 10 -60 60 -60 {}
B 5 -72.5 -62.5 -67.5 -57.5 {name=A dir=in}
B 5 67.5 -62.5 72.5 -57.5 {name=B dir=inout}
B 5 -72.5 -22.5 -67.5 -17.5 {name=T0 dir=in}
B 5 -72.5 -2.5 -67.5 2.5 {name=T1 dir=in}
B 5 -72.5 17.5 -67.5 22.5 {name=T2 dir=in}
B 5 -72.5 37.5 -67.5 42.5 {name=T3 dir=in}
B 5 -2.5 -92.5 2.5 -87.5 {name=VDD dir=inout}
B 5 -2.5 87.5 2.5 92.5 {name=VSS dir=inout}
T {A} -55 -55 0 0 0.15 0.15 {}
T {B} 45 -55 0 0 0.15 0.15 {}
T {T0} -55 -26 0 0 0.15 0.15 {}
T {T1} -55 -6 0 0 0.15 0.15 {}
T {T2} -55 14 0 0 0.15 0.15 {}
T {T3} -55 34 0 0 0.15 0.15 {}
T {baciq_trim} -35 55 0 0 0.2 0.2 {}
T {@name} 5 -105 0 0 0.2 0.2 {}
