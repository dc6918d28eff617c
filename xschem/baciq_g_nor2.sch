v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {baciq_g_nor2: Y = !(A | B). Stacked PMOS at twice the unit width, so that it pulls up like the unit inverter.} -240 -340 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -180 0 0 {name=MPA l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -180 0 0 {name=l1 lab=A}
C {lab_pin.sym} 20 -210 0 0 {name=l2 lab=VDD}
C {lab_pin.sym} 20 -180 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 20 -150 0 0 {name=l4 lab=p1}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -60 0 0 {name=MPB l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -60 0 0 {name=l5 lab=B}
C {lab_pin.sym} 20 -90 0 0 {name=l6 lab=p1}
C {lab_pin.sym} 20 -60 0 0 {name=l7 lab=VDD}
C {lab_pin.sym} 20 -30 0 0 {name=l8 lab=Y}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=MNA l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 60 0 0 {name=l9 lab=A}
C {lab_pin.sym} 20 30 0 0 {name=l10 lab=Y}
C {lab_pin.sym} 20 60 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 20 90 0 0 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 60 0 0 {name=MNB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 140 60 0 0 {name=l13 lab=B}
C {lab_pin.sym} 180 30 0 0 {name=l14 lab=Y}
C {lab_pin.sym} 180 60 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 180 90 0 0 {name=l16 lab=VSS}
T {PMOS 2u/0.13u each (in series), NMOS 0.5u/0.13u each (parallel).} 220 -120 0 0 0.25 0.25 {}
C {ipin.sym} 400 -60 0 0 {name=p1 lab=A}
C {ipin.sym} 400 -30 0 0 {name=p2 lab=B}
C {opin.sym} 400 0 0 0 {name=p3 lab=Y}
C {iopin.sym} 400 30 0 0 {name=p4 lab=VDD}
C {iopin.sym} 400 60 0 0 {name=p5 lab=VSS}
