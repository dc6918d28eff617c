v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {baciq_g_latch: D latch, transparent while G = 1 (GB its complement). The clock generator retimes every select with it.} -240 -220 0 0 0.3 0.3 {}
T {Input gate: unit transmission gate on the storage node x; the keeper (weak inverter 0.3u/0.6u and its gate) closes while G = 0.} -240 -190 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -60 0 0 {name=MTP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -60 0 0 {name=l1 lab=GB}
C {lab_pin.sym} 20 -90 0 0 {name=l2 lab=D}
C {lab_pin.sym} 20 -60 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 20 -30 0 0 {name=l4 lab=x}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=MTN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 60 0 0 {name=l5 lab=G}
C {lab_pin.sym} 20 30 0 0 {name=l6 lab=D}
C {lab_pin.sym} 20 60 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 20 90 0 0 {name=l8 lab=x}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 -60 0 0 {name=MP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 140 -60 0 0 {name=l9 lab=x}
C {lab_pin.sym} 180 -90 0 0 {name=l10 lab=VDD}
C {lab_pin.sym} 180 -60 0 0 {name=l11 lab=VDD}
C {lab_pin.sym} 180 -30 0 0 {name=l12 lab=xb}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 60 0 0 {name=MN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 140 60 0 0 {name=l13 lab=x}
C {lab_pin.sym} 180 30 0 0 {name=l14 lab=xb}
C {lab_pin.sym} 180 60 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 180 90 0 0 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 -60 0 0 {name=MP2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 300 -60 0 0 {name=l17 lab=xb}
C {lab_pin.sym} 340 -90 0 0 {name=l18 lab=VDD}
C {lab_pin.sym} 340 -60 0 0 {name=l19 lab=VDD}
C {lab_pin.sym} 340 -30 0 0 {name=l20 lab=fx}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 60 0 0 {name=MN2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 300 60 0 0 {name=l21 lab=xb}
C {lab_pin.sym} 340 30 0 0 {name=l22 lab=fx}
C {lab_pin.sym} 340 60 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 340 90 0 0 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 -60 0 0 {name=MFP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 460 -60 0 0 {name=l25 lab=G}
C {lab_pin.sym} 500 -90 0 0 {name=l26 lab=fx}
C {lab_pin.sym} 500 -60 0 0 {name=l27 lab=VDD}
C {lab_pin.sym} 500 -30 0 0 {name=l28 lab=x}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 60 0 0 {name=MFN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 460 60 0 0 {name=l29 lab=GB}
C {lab_pin.sym} 500 30 0 0 {name=l30 lab=fx}
C {lab_pin.sym} 500 60 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 500 90 0 0 {name=l32 lab=x}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 -60 0 0 {name=MP3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -60 0 0 {name=l33 lab=x}
C {lab_pin.sym} 660 -90 0 0 {name=l34 lab=VDD}
C {lab_pin.sym} 660 -60 0 0 {name=l35 lab=VDD}
C {lab_pin.sym} 660 -30 0 0 {name=l36 lab=QB}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 60 0 0 {name=MN3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 60 0 0 {name=l37 lab=x}
C {lab_pin.sym} 660 30 0 0 {name=l38 lab=QB}
C {lab_pin.sym} 660 60 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 660 90 0 0 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -60 0 0 {name=MP4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 -60 0 0 {name=l41 lab=xb}
C {lab_pin.sym} 820 -90 0 0 {name=l42 lab=VDD}
C {lab_pin.sym} 820 -60 0 0 {name=l43 lab=VDD}
C {lab_pin.sym} 820 -30 0 0 {name=l44 lab=Q}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 60 0 0 {name=MN4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 60 0 0 {name=l45 lab=xb}
C {lab_pin.sym} 820 30 0 0 {name=l46 lab=Q}
C {lab_pin.sym} 820 60 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 820 90 0 0 {name=l48 lab=VSS}
T {Outputs: QB = !x and Q = !xb, unit inverters, so the storage node carries no outside load.} 0 160 0 0 0.25 0.25 {}
C {ipin.sym} 1000 -90 0 0 {name=p1 lab=D}
C {ipin.sym} 1000 -60 0 0 {name=p2 lab=G}
C {ipin.sym} 1000 -30 0 0 {name=p3 lab=GB}
C {opin.sym} 1000 0 0 0 {name=p4 lab=Q}
C {opin.sym} 1000 30 0 0 {name=p5 lab=QB}
C {iopin.sym} 1000 60 0 0 {name=p6 lab=VDD}
C {iopin.sym} 1000 90 0 0 {name=p7 lab=VSS}
