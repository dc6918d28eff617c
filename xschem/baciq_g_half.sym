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
L 4 -100 -150 -90 -150 {}
B 5 -102.5 -152.5 -97.5 -147.5 {name=VDD dir=inout}
T {VDD} -85 -156 0 0 0.15 0.15 {}
L 4 -100 -130 -90 -130 {}
B 5 -102.5 -132.5 -97.5 -127.5 {name=VSS dir=inout}
T {VSS} -85 -136 0 0 0.15 0.15 {}
L 4 -100 -110 -90 -110 {}
B 5 -102.5 -112.5 -97.5 -107.5 {name=P1 dir=in}
T {P1} -85 -116 0 0 0.15 0.15 {}
L 4 -100 -90 -90 -90 {}
B 5 -102.5 -92.5 -97.5 -87.5 {name=P1B dir=in}
T {P1B} -85 -96 0 0 0.15 0.15 {}
L 4 -100 -70 -90 -70 {}
B 5 -102.5 -72.5 -97.5 -67.5 {name=P2I dir=in}
T {P2I} -85 -76 0 0 0.15 0.15 {}
L 4 -100 -50 -90 -50 {}
B 5 -102.5 -52.5 -97.5 -47.5 {name=H1 dir=in}
T {H1} -85 -56 0 0 0.15 0.15 {}
L 4 -100 -30 -90 -30 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=H2 dir=in}
T {H2} -85 -36 0 0 0.15 0.15 {}
L 4 -100 -10 -90 -10 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=SIG dir=in}
T {SIG} -85 -16 0 0 0.15 0.15 {}
L 4 -100 10 -90 10 {}
B 5 -102.5 7.5 -97.5 12.5 {name=QC dir=in}
T {QC} -85 4 0 0 0.15 0.15 {}
L 4 -100 30 -90 30 {}
B 5 -102.5 27.5 -97.5 32.5 {name=E2 dir=in}
T {E2} -85 24 0 0 0.15 0.15 {}
L 4 -100 50 -90 50 {}
B 5 -102.5 47.5 -97.5 52.5 {name=E2N dir=in}
T {E2N} -85 44 0 0 0.15 0.15 {}
L 4 90 -150 100 -150 {}
B 5 97.5 -152.5 102.5 -147.5 {name=O1 dir=out}
T {O1} 55 -156 0 0 0.15 0.15 {}
L 4 90 -130 100 -130 {}
B 5 97.5 -132.5 102.5 -127.5 {name=O1B dir=out}
T {O1B} 55 -136 0 0 0.15 0.15 {}
L 4 90 -110 100 -110 {}
B 5 97.5 -112.5 102.5 -107.5 {name=X1 dir=out}
T {X1} 55 -116 0 0 0.15 0.15 {}
L 4 90 -90 100 -90 {}
B 5 97.5 -92.5 102.5 -87.5 {name=X1B dir=out}
T {X1B} 55 -96 0 0 0.15 0.15 {}
L 4 90 -70 100 -70 {}
B 5 97.5 -72.5 102.5 -67.5 {name=O2 dir=out}
T {O2} 55 -76 0 0 0.15 0.15 {}
L 4 90 -50 100 -50 {}
B 5 97.5 -52.5 102.5 -47.5 {name=O2B dir=out}
T {O2B} 55 -56 0 0 0.15 0.15 {}
L 4 90 -30 100 -30 {}
B 5 97.5 -32.5 102.5 -27.5 {name=X2 dir=out}
T {X2} 55 -36 0 0 0.15 0.15 {}
L 4 90 -10 100 -10 {}
B 5 97.5 -12.5 102.5 -7.5 {name=X2B dir=out}
T {X2B} 55 -16 0 0 0.15 0.15 {}
L 4 90 10 100 10 {}
B 5 97.5 7.5 102.5 12.5 {name=SS dir=out}
T {SS} 55 4 0 0 0.15 0.15 {}
L 4 90 30 100 30 {}
B 5 97.5 27.5 102.5 32.5 {name=SSB dir=out}
T {SSB} 55 24 0 0 0.15 0.15 {}
L 4 90 50 100 50 {}
B 5 97.5 47.5 102.5 52.5 {name=SX dir=out}
T {SX} 55 44 0 0 0.15 0.15 {}
L 4 90 70 100 70 {}
B 5 97.5 67.5 102.5 72.5 {name=SXB dir=out}
T {SXB} 55 64 0 0 0.15 0.15 {}
L 4 90 90 100 90 {}
B 5 97.5 87.5 102.5 92.5 {name=DS dir=out}
T {DS} 55 84 0 0 0.15 0.15 {}
L 4 90 110 100 110 {}
B 5 97.5 107.5 102.5 112.5 {name=DSB dir=out}
T {DSB} 55 104 0 0 0.15 0.15 {}
L 4 90 130 100 130 {}
B 5 97.5 127.5 102.5 132.5 {name=DX dir=out}
T {DX} 55 124 0 0 0.15 0.15 {}
L 4 90 150 100 150 {}
B 5 97.5 147.5 102.5 152.5 {name=DXB dir=out}
T {DXB} 55 144 0 0 0.15 0.15 {}
T {@name} 5 -190 0 0 0.2 0.2 {}
T {baciq_g_half} -40 175 0 0 0.2 0.2 {}
