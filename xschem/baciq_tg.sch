v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {baciq_tg: unit transmission gate. Instances scale it with m (m = 8 on a 2 pF summing-node capacitor).
Every switched node sits in a window (architecture section 5): NMOS at or below 0.4 V, PMOS at or above 0.7 V,
so one of the two devices carries each node; the other adds only its junction and cancels part of the charge.} -240 -260 0 0 0.3 0.3 {}
T {NMOS 1u/0.13u: minimum length for the least channel charge; 1.3 kOhm at 0.2 V, 2.9 kOhm at 0.4 V (ss, 1.08 V, -40 C).} -240 160 0 0 0.25 0.25 {}
T {PMOS 2u/0.13u: twice the NMOS width for its lower mobility; about 3 kOhm at 0.8 V (ss, 1.08 V, -40 C).} -240 190 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=EN}
C {lab_pin.sym} 20 -30 0 0 {name=l2 lab=A}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=B}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=MP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 0 0 0 {name=l5 lab=ENB}
C {lab_pin.sym} 220 -30 0 0 {name=l6 lab=A}
C {lab_pin.sym} 220 30 0 0 {name=l7 lab=B}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=VDD}
C {iopin.sym} 400 -60 0 0 {name=p1 lab=A}
C {iopin.sym} 400 -30 0 0 {name=p2 lab=B}
C {ipin.sym} 400 0 0 0 {name=p3 lab=EN}
C {ipin.sym} 400 30 0 0 {name=p4 lab=ENB}
C {iopin.sym} 400 60 0 0 {name=p5 lab=VDD}
C {iopin.sym} 400 90 0 0 {name=p6 lab=VSS}
