v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname m=@m"
template="name=x1 m=1"
}
V {}
S {}
E {}
L 4 -60 -80 -60 80 {}
L 4 -60 -80 60 0 {}
L 4 -60 80 60 0 {}
L 4 -80 -40 -60 -40 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 20 -60 20 {}
L 4 -80 40 -60 40 {}
L 4 -80 60 -60 60 {}
L 4 -80 -60 -60 -60 {}
L 4 20 -20 80 -20 {}
L 4 20 20 80 20 {}
L 4 0 -60 0 -100 {}
L 4 0 60 0 100 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=VDD dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=inout}
B 5 -82.5 -42.5 -77.5 -37.5 {name=INP dir=in}
B 5 -82.5 -22.5 -77.5 -17.5 {name=INN dir=in}
B 5 77.5 -22.5 82.5 -17.5 {name=OUTP dir=out}
B 5 77.5 17.5 82.5 22.5 {name=OUTN dir=out}
B 5 -82.5 17.5 -77.5 22.5 {name=VCMO dir=in}
B 5 -82.5 37.5 -77.5 42.5 {name=IBN dir=in}
B 5 -82.5 57.5 -77.5 62.5 {name=P1 dir=in}
B 5 -82.5 -62.5 -77.5 -57.5 {name=P2 dir=in}
T {@symname} -50 -110 0 0 0.2 0.2 {}
T {@name} 10 60 0 0 0.2 0.2 {}
T {INP} -55 -47 0 0 0.12 0.12 {}
T {INN} -55 -27 0 0 0.12 0.12 {}
T {VCMO} -55 13 0 0 0.12 0.12 {}
T {IBN} -55 33 0 0 0.12 0.12 {}
T {P1} -55 53 0 0 0.12 0.12 {}
T {P2} -55 -67 0 0 0.12 0.12 {}
T {OUTP} 25 -35 0 0 0.12 0.12 {}
T {OUTN} 25 5 0 0 0.12 0.12 {}
