v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {baciq_g_aoi222: Y = !((A1 & A2) | (B1 & B2) | (C1 & C2)). Front gate of the clock generator's hold controls H1, H2.} -240 -400 0 0 0.3 0.3 {}
T {Pull-up: three parallel PMOS pairs in series (A, then B, then C next to Y); pull-down: three series NMOS pairs in parallel.} -240 -370 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -240 0 0 {name=MPA1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -240 0 0 {name=l1 lab=A1}
C {lab_pin.sym} 20 -270 0 0 {name=l2 lab=VDD}
C {lab_pin.sym} 20 -240 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 20 -210 0 0 {name=l4 lab=pu1}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 -240 0 0 {name=MPA2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 140 -240 0 0 {name=l5 lab=A2}
C {lab_pin.sym} 180 -270 0 0 {name=l6 lab=VDD}
C {lab_pin.sym} 180 -240 0 0 {name=l7 lab=VDD}
C {lab_pin.sym} 180 -210 0 0 {name=l8 lab=pu1}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -140 0 0 {name=MPB1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -140 0 0 {name=l9 lab=B1}
C {lab_pin.sym} 20 -170 0 0 {name=l10 lab=pu1}
C {lab_pin.sym} 20 -140 0 0 {name=l11 lab=VDD}
C {lab_pin.sym} 20 -110 0 0 {name=l12 lab=pu2}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 -140 0 0 {name=MPB2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 140 -140 0 0 {name=l13 lab=B2}
C {lab_pin.sym} 180 -170 0 0 {name=l14 lab=pu1}
C {lab_pin.sym} 180 -140 0 0 {name=l15 lab=VDD}
C {lab_pin.sym} 180 -110 0 0 {name=l16 lab=pu2}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -40 0 0 {name=MPC1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -40 0 0 {name=l17 lab=C1}
C {lab_pin.sym} 20 -70 0 0 {name=l18 lab=pu2}
C {lab_pin.sym} 20 -40 0 0 {name=l19 lab=VDD}
C {lab_pin.sym} 20 -10 0 0 {name=l20 lab=Y}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 -40 0 0 {name=MPC2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 140 -40 0 0 {name=l21 lab=C2}
C {lab_pin.sym} 180 -70 0 0 {name=l22 lab=pu2}
C {lab_pin.sym} 180 -40 0 0 {name=l23 lab=VDD}
C {lab_pin.sym} 180 -10 0 0 {name=l24 lab=Y}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 80 0 0 {name=MNA1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 80 0 0 {name=l25 lab=A1}
C {lab_pin.sym} 20 50 0 0 {name=l26 lab=Y}
C {lab_pin.sym} 20 80 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 20 110 0 0 {name=l28 lab=ka}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MNA2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 200 0 0 {name=l29 lab=A2}
C {lab_pin.sym} 20 170 0 0 {name=l30 lab=ka}
C {lab_pin.sym} 20 200 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 20 230 0 0 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 80 0 0 {name=MNB1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 140 80 0 0 {name=l33 lab=B1}
C {lab_pin.sym} 180 50 0 0 {name=l34 lab=Y}
C {lab_pin.sym} 180 80 0 0 {name=l35 lab=VSS}
C {lab_pin.sym} 180 110 0 0 {name=l36 lab=kb}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 200 0 0 {name=MNB2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 140 200 0 0 {name=l37 lab=B2}
C {lab_pin.sym} 180 170 0 0 {name=l38 lab=kb}
C {lab_pin.sym} 180 200 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 180 230 0 0 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 80 0 0 {name=MNC1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 300 80 0 0 {name=l41 lab=C1}
C {lab_pin.sym} 340 50 0 0 {name=l42 lab=Y}
C {lab_pin.sym} 340 80 0 0 {name=l43 lab=VSS}
C {lab_pin.sym} 340 110 0 0 {name=l44 lab=kc}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 200 0 0 {name=MNC2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 300 200 0 0 {name=l45 lab=C2}
C {lab_pin.sym} 340 170 0 0 {name=l46 lab=kc}
C {lab_pin.sym} 340 200 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 340 230 0 0 {name=l48 lab=VSS}
T {NMOS 1u/0.13u, two in series on each path: pulls down like the unit inverter's 0.5u. The hold controls turn on through this} 0 280 0 0 0.25 0.25 {}
T {pull-down (B1 = the early P2 next to Y, the latest input), so it is the fast side. PMOS 2u/0.13u, three in series: 0.67u, a little} 0 300 0 0 0.25 0.25 {}
T {weaker than the unit's 1u; it only turns the holder off when P1 falls. 3 fF an input; it drives one inverter of 2 units.} 0 320 0 0 0.25 0.25 {}
C {ipin.sym} 560 -90 0 0 {name=p1 lab=A1}
C {ipin.sym} 560 -60 0 0 {name=p2 lab=A2}
C {ipin.sym} 560 -30 0 0 {name=p3 lab=B1}
C {ipin.sym} 560 0 0 0 {name=p4 lab=B2}
C {ipin.sym} 560 30 0 0 {name=p5 lab=C1}
C {ipin.sym} 560 60 0 0 {name=p6 lab=C2}
C {opin.sym} 560 90 0 0 {name=p7 lab=Y}
C {iopin.sym} 560 120 0 0 {name=p8 lab=VDD}
C {iopin.sym} 560 150 0 0 {name=p9 lab=VSS}
