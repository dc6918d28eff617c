v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {baciq_g_drv2: switch driver, 2 units. Z = (A1 & A2) | (B1 & B2) for the NMOS gates of the switches, ZB = !Z for their PMOS gates.} -240 -340 0 0 0.3 0.3 {}
T {Every device is the unit's (below) with m = 2. Edges (10-90%, ss_cold) on baciq_tg units plus 20 fF a side: 0.17 ns on 48, 0.24 ns on 72.} -240 -310 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -180 0 0 {name=MPA1 l=0.13u w=1u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -180 0 0 {name=l1 lab=A1}
C {lab_pin.sym} 20 -210 0 0 {name=l2 lab=VDD}
C {lab_pin.sym} 20 -180 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 20 -150 0 0 {name=l4 lab=pm}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 -180 0 0 {name=MPA2 l=0.13u w=1u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 140 -180 0 0 {name=l5 lab=A2}
C {lab_pin.sym} 180 -210 0 0 {name=l6 lab=VDD}
C {lab_pin.sym} 180 -180 0 0 {name=l7 lab=VDD}
C {lab_pin.sym} 180 -150 0 0 {name=l8 lab=pm}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -60 0 0 {name=MPB1 l=0.13u w=1u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -60 0 0 {name=l9 lab=B1}
C {lab_pin.sym} 20 -90 0 0 {name=l10 lab=pm}
C {lab_pin.sym} 20 -60 0 0 {name=l11 lab=VDD}
C {lab_pin.sym} 20 -30 0 0 {name=l12 lab=nd}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 -60 0 0 {name=MPB2 l=0.13u w=1u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 140 -60 0 0 {name=l13 lab=B2}
C {lab_pin.sym} 180 -90 0 0 {name=l14 lab=pm}
C {lab_pin.sym} 180 -60 0 0 {name=l15 lab=VDD}
C {lab_pin.sym} 180 -30 0 0 {name=l16 lab=nd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=MNA1 l=0.13u w=0.5u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 60 0 0 {name=l17 lab=A1}
C {lab_pin.sym} 20 30 0 0 {name=l18 lab=nd}
C {lab_pin.sym} 20 60 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 20 90 0 0 {name=l20 lab=sa}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 180 0 0 {name=MNA2 l=0.13u w=0.5u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 180 0 0 {name=l21 lab=A2}
C {lab_pin.sym} 20 150 0 0 {name=l22 lab=sa}
C {lab_pin.sym} 20 180 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 20 210 0 0 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 60 0 0 {name=MNB1 l=0.13u w=0.5u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 140 60 0 0 {name=l25 lab=B1}
C {lab_pin.sym} 180 30 0 0 {name=l26 lab=nd}
C {lab_pin.sym} 180 60 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 180 90 0 0 {name=l28 lab=sb}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 180 0 0 {name=MNB2 l=0.13u w=0.5u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 140 180 0 0 {name=l29 lab=B2}
C {lab_pin.sym} 180 150 0 0 {name=l30 lab=sb}
C {lab_pin.sym} 180 180 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 180 210 0 0 {name=l32 lab=VSS}
T {Gate: AOI22 at half the unit drive (NMOS 0.5u, PMOS 1u, two in series), nd = !Z; every output has the same gate, so all see one delay.} -240 260 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 -60 0 0 {name=MPa l=0.13u w=1u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 300 -60 0 0 {name=l33 lab=nd}
C {lab_pin.sym} 340 -90 0 0 {name=l34 lab=VDD}
C {lab_pin.sym} 340 -60 0 0 {name=l35 lab=VDD}
C {lab_pin.sym} 340 -30 0 0 {name=l36 lab=na}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 60 0 0 {name=MNa l=0.13u w=0.5u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 300 60 0 0 {name=l37 lab=nd}
C {lab_pin.sym} 340 30 0 0 {name=l38 lab=na}
C {lab_pin.sym} 340 60 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 340 90 0 0 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 -60 0 0 {name=MPb l=0.13u w=1u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 460 -60 0 0 {name=l41 lab=na}
C {lab_pin.sym} 500 -90 0 0 {name=l42 lab=VDD}
C {lab_pin.sym} 500 -60 0 0 {name=l43 lab=VDD}
C {lab_pin.sym} 500 -30 0 0 {name=l44 lab=nb}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 60 0 0 {name=MNb l=0.13u w=0.5u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 460 60 0 0 {name=l45 lab=na}
C {lab_pin.sym} 500 30 0 0 {name=l46 lab=nb}
C {lab_pin.sym} 500 60 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 500 90 0 0 {name=l48 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 -60 0 0 {name=MPz l=0.13u w=3u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -60 0 0 {name=l49 lab=nb}
C {lab_pin.sym} 660 -90 0 0 {name=l50 lab=VDD}
C {lab_pin.sym} 660 -60 0 0 {name=l51 lab=VDD}
C {lab_pin.sym} 660 -30 0 0 {name=l52 lab=Z}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 60 0 0 {name=MNz l=0.13u w=1.5u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 60 0 0 {name=l53 lab=nb}
C {lab_pin.sym} 660 30 0 0 {name=l54 lab=Z}
C {lab_pin.sym} 660 60 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} 660 90 0 0 {name=l56 lab=VSS}
T {Z path, three stages: 0.5u/1u, 0.5u/1u, 1.5u/3u (unit sizes, before m).} 300 120 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -60 0 0 {name=MPc l=0.13u w=1.5u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 -60 0 0 {name=l57 lab=nd}
C {lab_pin.sym} 820 -90 0 0 {name=l58 lab=VDD}
C {lab_pin.sym} 820 -60 0 0 {name=l59 lab=VDD}
C {lab_pin.sym} 820 -30 0 0 {name=l60 lab=nc}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 60 0 0 {name=MNc l=0.13u w=0.75u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 60 0 0 {name=l61 lab=nd}
C {lab_pin.sym} 820 30 0 0 {name=l62 lab=nc}
C {lab_pin.sym} 820 60 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} 820 90 0 0 {name=l64 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 -60 0 0 {name=MPzb l=0.13u w=4u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 940 -60 0 0 {name=l65 lab=nc}
C {lab_pin.sym} 980 -90 0 0 {name=l66 lab=VDD}
C {lab_pin.sym} 980 -60 0 0 {name=l67 lab=VDD}
C {lab_pin.sym} 980 -30 0 0 {name=l68 lab=ZB}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 60 0 0 {name=MNzb l=0.13u w=2u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 940 60 0 0 {name=l69 lab=nc}
C {lab_pin.sym} 980 30 0 0 {name=l70 lab=ZB}
C {lab_pin.sym} 980 60 0 0 {name=l71 lab=VSS}
C {lab_pin.sym} 980 90 0 0 {name=l72 lab=VSS}
T {ZB path, two stages with higher fanout: 0.75u/1.5u, 2u/4u (PMOS gates: 1.5 times the load of Z); ZB leads Z by about one gate delay.} 300 160 0 0 0.25 0.25 {}
C {ipin.sym} 1140 -90 0 0 {name=p1 lab=A1}
C {ipin.sym} 1140 -60 0 0 {name=p2 lab=A2}
C {ipin.sym} 1140 -30 0 0 {name=p3 lab=B1}
C {ipin.sym} 1140 0 0 0 {name=p4 lab=B2}
C {opin.sym} 1140 30 0 0 {name=p5 lab=Z}
C {opin.sym} 1140 60 0 0 {name=p6 lab=ZB}
C {iopin.sym} 1140 90 0 0 {name=p7 lab=VDD}
C {iopin.sym} 1140 120 0 0 {name=p8 lab=VSS}
