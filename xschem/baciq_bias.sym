v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname m=@m"
template="name=x1 m=1"
}
V {}
S {}
E {}
P 4 5 -60 -80 60 -80 60 80 -60 80 -60 -80 {}
L 4 0 -100 0 -80 {}
L 4 0 80 0 100 {}
L 4 -80 0 -60 0 {}
L 4 60 -40 80 -40 {}
L 4 60 -20 80 -20 {}
L 4 60 20 80 20 {}
L 4 60 40 80 40 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=VDD dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=inout}
B 5 -82.5 -2.5 -77.5 2.5 {name=IBIAS dir=in}
B 5 77.5 -42.5 82.5 -37.5 {name=IBN1A dir=out}
B 5 77.5 -22.5 82.5 -17.5 {name=IBN1B dir=out}
B 5 77.5 17.5 82.5 22.5 {name=IBN2A dir=out}
B 5 77.5 37.5 82.5 42.5 {name=IBN2B dir=out}
T {@symname} -50 -110 0 0 0.2 0.2 {}
T {@name} 10 85 0 0 0.2 0.2 {}
T {IBIAS} -55 -8 0 0 0.12 0.12 {}
T {IBN1A} 20 -47 0 0 0.12 0.12 {}
T {IBN1B} 20 -27 0 0 0.12 0.12 {}
T {IBN2A} 20 13 0 0 0.12 0.12 {}
T {IBN2B} 20 33 0 0 0.12 0.12 {}
