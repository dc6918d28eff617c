v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {baciq_g_dlys: short delay cell of the end of Phi1, Y = A delayed by an RC (rppd, cap_cmim) and four inversions.} -240 -220 0 0 0.3 0.3 {}
T {Delay (rise/fall, 3 fF load) 0.45/0.49 ns ff_hot, 0.59/0.65 ns tt, 0.91/0.98 ns ss_cold: two thirds of baciq_g_dly. P1EE to P1E and P1E to P1 each need it.} -240 -190 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -60 0 0 {name=MP1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -60 0 0 {name=l1 lab=A}
C {lab_pin.sym} 20 -90 0 0 {name=l2 lab=VDD}
C {lab_pin.sym} 20 -60 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 20 -30 0 0 {name=l4 lab=na}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=MN1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 60 0 0 {name=l5 lab=A}
C {lab_pin.sym} 20 30 0 0 {name=l6 lab=na}
C {lab_pin.sym} 20 60 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 20 90 0 0 {name=l8 lab=VSS}
T {Driver 1u/2u: its 2-4 kOhm stays small beside R.} -60 120 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 160 0 0 0 {name=R1 w=0.5e-6 l=22e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 160 -30 0 0 {name=l9 lab=na}
C {lab_pin.sym} 160 30 0 0 {name=l10 lab=nx}
C {sg13g2_pr/cap_cmim.sym} 280 0 0 0 {name=C1 model=cap_cmim w=5.2e-6 l=5.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 280 -30 0 0 {name=l11 lab=nx}
C {lab_pin.sym} 280 30 0 0 {name=l12 lab=VSS}
T {R 0.5u x 22u rppd: 11.3 kOhm (44 squares, folded in layout); C 5.2u x 5.2u MIM: 41 fF; RC 0.46 ns. Same C as baciq_g_dly, shorter R.} 120 -150 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -60 0 0 {name=MP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 -60 0 0 {name=l13 lab=nx}
C {lab_pin.sym} 420 -90 0 0 {name=l14 lab=VDD}
C {lab_pin.sym} 420 -60 0 0 {name=l15 lab=VDD}
C {lab_pin.sym} 420 -30 0 0 {name=l16 lab=ny}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 60 0 0 {name=MN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 60 0 0 {name=l17 lab=nx}
C {lab_pin.sym} 420 30 0 0 {name=l18 lab=ny}
C {lab_pin.sym} 420 60 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 420 90 0 0 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -60 0 0 {name=MP3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 -60 0 0 {name=l21 lab=ny}
C {lab_pin.sym} 580 -90 0 0 {name=l22 lab=VDD}
C {lab_pin.sym} 580 -60 0 0 {name=l23 lab=VDD}
C {lab_pin.sym} 580 -30 0 0 {name=l24 lab=nz}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 60 0 0 {name=MN3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 60 0 0 {name=l25 lab=ny}
C {lab_pin.sym} 580 30 0 0 {name=l26 lab=nz}
C {lab_pin.sym} 580 60 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 580 90 0 0 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 -60 0 0 {name=MP4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 700 -60 0 0 {name=l29 lab=nz}
C {lab_pin.sym} 740 -90 0 0 {name=l30 lab=VDD}
C {lab_pin.sym} 740 -60 0 0 {name=l31 lab=VDD}
C {lab_pin.sym} 740 -30 0 0 {name=l32 lab=Y}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 60 0 0 {name=MN4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 700 60 0 0 {name=l33 lab=nz}
C {lab_pin.sym} 740 30 0 0 {name=l34 lab=Y}
C {lab_pin.sym} 740 60 0 0 {name=l35 lab=VSS}
C {lab_pin.sym} 740 90 0 0 {name=l36 lab=VSS}
T {Three unit inverters square the slow RC edge (the first one switches near VDD/2).} 380 120 0 0 0.25 0.25 {}
C {ipin.sym} 900 -30 0 0 {name=p1 lab=A}
C {opin.sym} 900 0 0 0 {name=p2 lab=Y}
C {iopin.sym} 900 30 0 0 {name=p3 lab=VDD}
C {iopin.sym} 900 60 0 0 {name=p4 lab=VSS}
