v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -120 -600 120 -600 120 600 -120 600 -120 -600 {}
T {baciq_clkgen} -60 -10 0 0 0.3 0.3 {}
T {@name} -115 605 0 0 0.2 0.2 {}
B 5 -122.5 -102.5 -117.5 -97.5 {name=VDD dir=inout}
B 5 -122.5 -82.5 -117.5 -77.5 {name=VSS dir=inout}
B 5 -122.5 -62.5 -117.5 -57.5 {name=CLK dir=in}
B 5 -122.5 -42.5 -117.5 -37.5 {name=SEL dir=in}
B 5 -122.5 -22.5 -117.5 -17.5 {name=SIGA dir=in}
B 5 -122.5 -2.5 -117.5 2.5 {name=SIGB dir=in}
B 5 -122.5 17.5 -117.5 22.5 {name=EXC dir=in}
B 5 -122.5 37.5 -117.5 42.5 {name=SHORT dir=in}
B 5 -122.5 57.5 -117.5 62.5 {name=QA dir=in}
B 5 -122.5 77.5 -117.5 82.5 {name=QB dir=in}
B 5 117.5 -582.5 122.5 -577.5 {name=P1 dir=out}
B 5 117.5 -562.5 122.5 -557.5 {name=P1B dir=out}
B 5 117.5 -542.5 122.5 -537.5 {name=P1E dir=out}
B 5 117.5 -522.5 122.5 -517.5 {name=P1EB dir=out}
B 5 117.5 -502.5 122.5 -497.5 {name=P2 dir=out}
B 5 117.5 -482.5 122.5 -477.5 {name=P2B dir=out}
B 5 117.5 -462.5 122.5 -457.5 {name=SMP dir=out}
B 5 117.5 -442.5 122.5 -437.5 {name=SMPB dir=out}
B 5 117.5 -422.5 122.5 -417.5 {name=ICM dir=out}
B 5 117.5 -402.5 122.5 -397.5 {name=ICMB dir=out}
B 5 117.5 -382.5 122.5 -377.5 {name=I2A dir=out}
B 5 117.5 -362.5 122.5 -357.5 {name=I2AB dir=out}
B 5 117.5 -342.5 122.5 -337.5 {name=I2B dir=out}
B 5 117.5 -322.5 122.5 -317.5 {name=I2BB dir=out}
B 5 117.5 -302.5 122.5 -297.5 {name=H1 dir=out}
B 5 117.5 -282.5 122.5 -277.5 {name=H1B dir=out}
B 5 117.5 -262.5 122.5 -257.5 {name=H2 dir=out}
B 5 117.5 -242.5 122.5 -237.5 {name=H2B dir=out}
B 5 117.5 -222.5 122.5 -217.5 {name=V1 dir=out}
B 5 117.5 -202.5 122.5 -197.5 {name=V1B dir=out}
B 5 117.5 -182.5 122.5 -177.5 {name=V2 dir=out}
B 5 117.5 -162.5 122.5 -157.5 {name=V2B dir=out}
B 5 117.5 -142.5 122.5 -137.5 {name=RX1 dir=out}
B 5 117.5 -122.5 122.5 -117.5 {name=RX1B dir=out}
B 5 117.5 -102.5 122.5 -97.5 {name=RX2 dir=out}
B 5 117.5 -82.5 122.5 -77.5 {name=RX2B dir=out}
B 5 117.5 -62.5 122.5 -57.5 {name=O1A dir=out}
B 5 117.5 -42.5 122.5 -37.5 {name=O1AB dir=out}
B 5 117.5 -22.5 122.5 -17.5 {name=X1A dir=out}
B 5 117.5 -2.5 122.5 2.5 {name=X1AB dir=out}
B 5 117.5 17.5 122.5 22.5 {name=O2A dir=out}
B 5 117.5 37.5 122.5 42.5 {name=O2AB dir=out}
B 5 117.5 57.5 122.5 62.5 {name=X2A dir=out}
B 5 117.5 77.5 122.5 82.5 {name=X2AB dir=out}
B 5 117.5 97.5 122.5 102.5 {name=SSA dir=out}
B 5 117.5 117.5 122.5 122.5 {name=SSAB dir=out}
B 5 117.5 137.5 122.5 142.5 {name=SXA dir=out}
B 5 117.5 157.5 122.5 162.5 {name=SXAB dir=out}
B 5 117.5 177.5 122.5 182.5 {name=DSA dir=out}
B 5 117.5 197.5 122.5 202.5 {name=DSAB dir=out}
B 5 117.5 217.5 122.5 222.5 {name=DXA dir=out}
B 5 117.5 237.5 122.5 242.5 {name=DXAB dir=out}
B 5 117.5 257.5 122.5 262.5 {name=O1B dir=out}
B 5 117.5 277.5 122.5 282.5 {name=O1BB dir=out}
B 5 117.5 297.5 122.5 302.5 {name=X1B dir=out}
B 5 117.5 317.5 122.5 322.5 {name=X1BB dir=out}
B 5 117.5 337.5 122.5 342.5 {name=O2B dir=out}
B 5 117.5 357.5 122.5 362.5 {name=O2BB dir=out}
B 5 117.5 377.5 122.5 382.5 {name=X2B dir=out}
B 5 117.5 397.5 122.5 402.5 {name=X2BB dir=out}
B 5 117.5 417.5 122.5 422.5 {name=SSB dir=out}
B 5 117.5 437.5 122.5 442.5 {name=SSBB dir=out}
B 5 117.5 457.5 122.5 462.5 {name=SXB dir=out}
B 5 117.5 477.5 122.5 482.5 {name=SXBB dir=out}
B 5 117.5 497.5 122.5 502.5 {name=DSB dir=out}
B 5 117.5 517.5 122.5 522.5 {name=DSBB dir=out}
B 5 117.5 537.5 122.5 542.5 {name=DXB dir=out}
B 5 117.5 557.5 122.5 562.5 {name=DXBB dir=out}
B 5 117.5 577.5 122.5 582.5 {name=CKC dir=out}
T {VDD VSS CLK SEL SIGA SIGB EXC SHORT QA QB} -110 -105 1 0 0.15 0.15 {}
T {P1 ... DXBB, CKC (59 outputs, 20 apart)} 110 -580 1 0 0.15 0.15 {}
