v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {baciq_g_latchb: D latch as baciq_g_latch, with both outputs driven: for the selects that feed many large gates (E2, the} -240 -200 0 0 0.3 0.3 {}
T {halves' signs). The storage node x only sees the gate, the keeper and QB's inverter.} -240 -170 0 0 0.3 0.3 {}
T {Transmission gate D -> x: NMOS 1u/0.13u, PMOS 2u/0.13u: x is small, so it follows D within about 0.1 ns.} -240 -80 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 12 0 0 {name=MTN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 12 0 0 {name=l1 lab=G}
C {lab_pin.sym} 20 -18 0 0 {name=l2 lab=D}
C {lab_pin.sym} 20 42 0 0 {name=l3 lab=x}
C {lab_pin.sym} 20 12 0 0 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 12 0 0 {name=MTP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 140 12 0 0 {name=l5 lab=GB}
C {lab_pin.sym} 180 -18 0 0 {name=l6 lab=D}
C {lab_pin.sym} 180 42 0 0 {name=l7 lab=x}
C {lab_pin.sym} 180 12 0 0 {name=l8 lab=VDD}
T {QB = !x and Q = !QB: PMOS 8u, NMOS 4u each: E2 and E2N each drive about 250u of gates (about 0.7 pF): 0.5 ns edges} -240 152 0 0 0.22 0.22 {}
T {at tt, inside Phi1 while every switch that they gate is open.} -240 174 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 266 0 0 {name=MP1 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 266 0 0 {name=l9 lab=x}
C {lab_pin.sym} 20 236 0 0 {name=l10 lab=VDD}
C {lab_pin.sym} 20 296 0 0 {name=l11 lab=QB}
C {lab_pin.sym} 20 266 0 0 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 266 0 0 {name=MN1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 140 266 0 0 {name=l13 lab=x}
C {lab_pin.sym} 180 236 0 0 {name=l14 lab=QB}
C {lab_pin.sym} 180 296 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 180 266 0 0 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 266 0 0 {name=MP2 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 300 266 0 0 {name=l17 lab=QB}
C {lab_pin.sym} 340 236 0 0 {name=l18 lab=VDD}
C {lab_pin.sym} 340 296 0 0 {name=l19 lab=Q}
C {lab_pin.sym} 340 266 0 0 {name=l20 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 266 0 0 {name=MN2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 460 266 0 0 {name=l21 lab=QB}
C {lab_pin.sym} 500 236 0 0 {name=l22 lab=Q}
C {lab_pin.sym} 500 296 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 500 266 0 0 {name=l24 lab=VSS}
T {Keeper QB -> x: PMOS 0.15u/0.5u, NMOS 0.15u/0.5u, weak against the gate.} -240 406 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 498 0 0 {name=MPK l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 498 0 0 {name=l25 lab=QB}
C {lab_pin.sym} 20 468 0 0 {name=l26 lab=VDD}
C {lab_pin.sym} 20 528 0 0 {name=l27 lab=x}
C {lab_pin.sym} 20 498 0 0 {name=l28 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 498 0 0 {name=MNK l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 140 498 0 0 {name=l29 lab=QB}
C {lab_pin.sym} 180 468 0 0 {name=l30 lab=x}
C {lab_pin.sym} 180 528 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 180 498 0 0 {name=l32 lab=VSS}
C {ipin.sym} 3000 -200 0 0 {name=p33 lab=D}
C {ipin.sym} 3000 -170 0 0 {name=p34 lab=G}
C {ipin.sym} 3000 -140 0 0 {name=p35 lab=GB}
C {opin.sym} 3000 -110 0 0 {name=p36 lab=Q}
C {opin.sym} 3000 -80 0 0 {name=p37 lab=QB}
C {iopin.sym} 3000 -50 0 0 {name=p38 lab=VDD}
C {iopin.sym} 3000 -20 0 0 {name=p39 lab=VSS}
