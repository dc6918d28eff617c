v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -90 -170 90 -170 90 170 -90 170 -90 -170 {}
L 4 -100 -160 -90 -160 {}
L 4 -100 -140 -90 -140 {}
L 4 -100 -100 -90 -100 {}
L 4 -100 -80 -90 -80 {}
L 4 -100 -60 -90 -60 {}
L 4 -100 -40 -90 -40 {}
L 4 -100 -20 -90 -20 {}
L 4 -100 20 -90 20 {}
L 4 -100 40 -90 40 {}
L 4 -100 80 -90 80 {}
L 4 -100 100 -90 100 {}
L 4 90 -150 100 -150 {}
L 4 90 -130 100 -130 {}
L 4 90 -110 100 -110 {}
L 4 90 -90 100 -90 {}
L 4 90 -70 100 -70 {}
L 4 90 -50 100 -50 {}
L 4 90 -30 100 -30 {}
L 4 90 -10 100 -10 {}
L 4 90 10 100 10 {}
L 4 90 30 100 30 {}
L 4 90 50 100 50 {}
L 4 90 70 100 70 {}
L 4 90 90 100 90 {}
L 4 90 110 100 110 {}
L 4 90 130 100 130 {}
L 4 90 150 100 150 {}
B 5 -102.5 -162.5 -97.5 -157.5 {name=VDD dir=inout}
B 5 -102.5 -142.5 -97.5 -137.5 {name=VSS dir=inout}
B 5 -102.5 -102.5 -97.5 -97.5 {name=P1 dir=in}
B 5 -102.5 -82.5 -97.5 -77.5 {name=P1B dir=in}
B 5 -102.5 -62.5 -97.5 -57.5 {name=H1I dir=in}
B 5 -102.5 -42.5 -97.5 -37.5 {name=H2I dir=in}
B 5 -102.5 -22.5 -97.5 -17.5 {name=P2I dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=SIG dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=QC dir=in}
B 5 -102.5 77.5 -97.5 82.5 {name=E2 dir=in}
B 5 -102.5 97.5 -97.5 102.5 {name=E2B dir=in}
B 5 97.5 -152.5 102.5 -147.5 {name=O1 dir=out}
B 5 97.5 -132.5 102.5 -127.5 {name=O1B dir=out}
B 5 97.5 -112.5 102.5 -107.5 {name=X1 dir=out}
B 5 97.5 -92.5 102.5 -87.5 {name=X1B dir=out}
B 5 97.5 -72.5 102.5 -67.5 {name=O2 dir=out}
B 5 97.5 -52.5 102.5 -47.5 {name=O2B dir=out}
B 5 97.5 -32.5 102.5 -27.5 {name=X2 dir=out}
B 5 97.5 -12.5 102.5 -7.5 {name=X2B dir=out}
B 5 97.5 7.5 102.5 12.5 {name=SS dir=out}
B 5 97.5 27.5 102.5 32.5 {name=SSB dir=out}
B 5 97.5 47.5 102.5 52.5 {name=SX dir=out}
B 5 97.5 67.5 102.5 72.5 {name=SXB dir=out}
B 5 97.5 87.5 102.5 92.5 {name=DS dir=out}
B 5 97.5 107.5 102.5 112.5 {name=DSB dir=out}
B 5 97.5 127.5 102.5 132.5 {name=DX dir=out}
B 5 97.5 147.5 102.5 152.5 {name=DXB dir=out}
T {VDD} -85 -166 0 0 0.15 0.15 {}
T {VSS} -85 -146 0 0 0.15 0.15 {}
T {P1} -85 -106 0 0 0.15 0.15 {}
T {P1B} -85 -86 0 0 0.15 0.15 {}
T {H1I} -85 -66 0 0 0.15 0.15 {}
T {H2I} -85 -46 0 0 0.15 0.15 {}
T {P2I} -85 -26 0 0 0.15 0.15 {}
T {SIG} -85 14 0 0 0.15 0.15 {}
T {QC} -85 34 0 0 0.15 0.15 {}
T {E2} -85 74 0 0 0.15 0.15 {}
T {E2B} -85 94 0 0 0.15 0.15 {}
T {O1 O1B X1 X1B O2 O2B X2 X2B SS SSB SX SXB DS DSB DX DXB} 80 -150 1 0 0.15 0.15 {}
T {half switch controls} -60 -10 0 0 0.2 0.2 {}
T {@name} -85 175 0 0 0.2 0.2 {}
