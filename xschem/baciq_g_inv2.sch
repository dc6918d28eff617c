v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {baciq_g_inv2: inverter of 2 units (the unit: NMOS 0.5u/0.13u, PMOS 1u/0.13u).} -240 -200 0 0 0.3 0.3 {}
T {PMOS twice the NMOS width: equal rise and fall (FO4 70 ps tt, 115 ps ss_cold).} -240 -170 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -60 0 0 {name=MP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -60 0 0 {name=l1 lab=A}
C {lab_pin.sym} 20 -90 0 0 {name=l2 lab=VDD}
C {lab_pin.sym} 20 -60 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 20 -30 0 0 {name=l4 lab=Y}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=MN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 60 0 0 {name=l5 lab=A}
C {lab_pin.sym} 20 30 0 0 {name=l6 lab=Y}
C {lab_pin.sym} 20 60 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 20 90 0 0 {name=l8 lab=VSS}
T {NMOS 1u/0.13u, PMOS 2u/0.13u.} 60 -20 0 0 0.25 0.25 {}
C {ipin.sym} 300 -60 0 0 {name=p1 lab=A}
C {opin.sym} 300 -30 0 0 {name=p2 lab=Y}
C {iopin.sym} 300 0 0 0 {name=p3 lab=VDD}
C {iopin.sym} 300 30 0 0 {name=p4 lab=VSS}
