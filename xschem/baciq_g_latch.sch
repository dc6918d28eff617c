v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {baciq_g_latch: D latch, transparent while G = 1 (GB its complement); Q = D, QB = !D. The clock generator retimes every} -240 -200 0 0 0.3 0.3 {}
T {select with it. Six devices: a transmission gate into the storage node Q, an inverter to QB, and a weak inverter from QB} -240 -170 0 0 0.3 0.3 {}
T {back to Q that keeps the state while the gate is open and that the gate overrides while it conducts.} -240 -140 0 0 0.3 0.3 {}
T {Transmission gate D -> Q: NMOS 1.5u/0.13u, PMOS 3u/0.13u: about 1.3 kOhm, which drives Q and its gate loads (up to} -240 -50 0 0 0.22 0.22 {}
T {about 0.5 pF for E2) within about 2 ns while G is on; it overrides the keeper at every corner.} -240 -28 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 64 0 0 {name=MTN l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 64 0 0 {name=l1 lab=G}
C {lab_pin.sym} 20 34 0 0 {name=l2 lab=D}
C {lab_pin.sym} 20 94 0 0 {name=l3 lab=Q}
C {lab_pin.sym} 20 64 0 0 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 64 0 0 {name=MTP l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 140 64 0 0 {name=l5 lab=GB}
C {lab_pin.sym} 180 34 0 0 {name=l6 lab=D}
C {lab_pin.sym} 180 94 0 0 {name=l7 lab=Q}
C {lab_pin.sym} 180 64 0 0 {name=l8 lab=VDD}
T {Inverter Q -> QB: PMOS 3u, NMOS 1.5u: QB drives the same gates as Q (each select is used in both polarities).} -240 204 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 296 0 0 {name=MP1 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 296 0 0 {name=l9 lab=Q}
C {lab_pin.sym} 20 266 0 0 {name=l10 lab=VDD}
C {lab_pin.sym} 20 326 0 0 {name=l11 lab=QB}
C {lab_pin.sym} 20 296 0 0 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 296 0 0 {name=MN1 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 140 296 0 0 {name=l13 lab=Q}
C {lab_pin.sym} 180 266 0 0 {name=l14 lab=QB}
C {lab_pin.sym} 180 326 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 180 296 0 0 {name=l16 lab=VSS}
T {Keeper QB -> Q: PMOS 0.15u/0.5u, NMOS 0.15u/0.5u, about 20 times weaker than the gate: it holds Q while the} -240 436 0 0 0.22 0.22 {}
T {gate is off (31 ns, the phase) and gives way within a few tens of ps when the gate writes the other value.} -240 458 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 550 0 0 {name=MPK l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 550 0 0 {name=l17 lab=QB}
C {lab_pin.sym} 20 520 0 0 {name=l18 lab=VDD}
C {lab_pin.sym} 20 580 0 0 {name=l19 lab=Q}
C {lab_pin.sym} 20 550 0 0 {name=l20 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 550 0 0 {name=MNK l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 140 550 0 0 {name=l21 lab=QB}
C {lab_pin.sym} 180 520 0 0 {name=l22 lab=Q}
C {lab_pin.sym} 180 580 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 180 550 0 0 {name=l24 lab=VSS}
C {ipin.sym} 3000 -200 0 0 {name=p25 lab=D}
C {ipin.sym} 3000 -170 0 0 {name=p26 lab=G}
C {ipin.sym} 3000 -140 0 0 {name=p27 lab=GB}
C {opin.sym} 3000 -110 0 0 {name=p28 lab=Q}
C {opin.sym} 3000 -80 0 0 {name=p29 lab=QB}
C {iopin.sym} 3000 -50 0 0 {name=p30 lab=VDD}
C {iopin.sym} 3000 -20 0 0 {name=p31 lab=VSS}
