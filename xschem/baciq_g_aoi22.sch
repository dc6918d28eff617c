v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {baciq_g_aoi22: Y = !((A1 & A2) | (B1 & B2)). Half the unit drive: it only drives the first stages of a switch driver.} -240 -340 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -180 0 0 {name=MPA1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -180 0 0 {name=l1 lab=A1}
C {lab_pin.sym} 20 -210 0 0 {name=l2 lab=VDD}
C {lab_pin.sym} 20 -180 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 20 -150 0 0 {name=l4 lab=pm}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 -180 0 0 {name=MPA2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 140 -180 0 0 {name=l5 lab=A2}
C {lab_pin.sym} 180 -210 0 0 {name=l6 lab=VDD}
C {lab_pin.sym} 180 -180 0 0 {name=l7 lab=VDD}
C {lab_pin.sym} 180 -150 0 0 {name=l8 lab=pm}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -60 0 0 {name=MPB1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -60 0 0 {name=l9 lab=B1}
C {lab_pin.sym} 20 -90 0 0 {name=l10 lab=pm}
C {lab_pin.sym} 20 -60 0 0 {name=l11 lab=VDD}
C {lab_pin.sym} 20 -30 0 0 {name=l12 lab=Y}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 -60 0 0 {name=MPB2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 140 -60 0 0 {name=l13 lab=B2}
C {lab_pin.sym} 180 -90 0 0 {name=l14 lab=pm}
C {lab_pin.sym} 180 -60 0 0 {name=l15 lab=VDD}
C {lab_pin.sym} 180 -30 0 0 {name=l16 lab=Y}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=MNA1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 60 0 0 {name=l17 lab=A1}
C {lab_pin.sym} 20 30 0 0 {name=l18 lab=Y}
C {lab_pin.sym} 20 60 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 20 90 0 0 {name=l20 lab=sa}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 180 0 0 {name=MNA2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 180 0 0 {name=l21 lab=A2}
C {lab_pin.sym} 20 150 0 0 {name=l22 lab=sa}
C {lab_pin.sym} 20 180 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 20 210 0 0 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 60 0 0 {name=MNB1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 140 60 0 0 {name=l25 lab=B1}
C {lab_pin.sym} 180 30 0 0 {name=l26 lab=Y}
C {lab_pin.sym} 180 60 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 180 90 0 0 {name=l28 lab=sb}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 180 0 0 {name=MNB2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 140 180 0 0 {name=l29 lab=B2}
C {lab_pin.sym} 180 150 0 0 {name=l30 lab=sb}
C {lab_pin.sym} 180 180 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 180 210 0 0 {name=l32 lab=VSS}
T {PMOS 1u/0.13u and NMOS 0.5u/0.13u, two in series on every path: an inverter of 0.25u/0.5u in drive, 2.2 fF an input.} 240 -120 0 0 0.25 0.25 {}
C {ipin.sym} 480 -90 0 0 {name=p1 lab=A1}
C {ipin.sym} 480 -60 0 0 {name=p2 lab=A2}
C {ipin.sym} 480 -30 0 0 {name=p3 lab=B1}
C {ipin.sym} 480 0 0 0 {name=p4 lab=B2}
C {opin.sym} 480 30 0 0 {name=p5 lab=Y}
C {iopin.sym} 480 60 0 0 {name=p6 lab=VDD}
C {iopin.sym} 480 90 0 0 {name=p7 lab=VSS}
