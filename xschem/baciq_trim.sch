v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {baciq_trim: binary trim array of the Q input capacitor (code 0-15 adds 0-15 units of 2.14 fF to 0.97 C_in, 0.43% of 0.5 pF a unit).} -240 -600 0 0 0.3 0.3 {}
T {A: the input capacitor's input-side plate (0.0-0.4 V); B: its summing-side plate (0.8 V). Tk = 1 (VDD) connects bit k; T0-T3 are static.} -240 -570 0 0 0.3 0.3 {}
T {Unit: the kit's smallest MIM, 1.14u x 1.145u (1.3053 um2; MIM.f asks 1.30 um2): 1.5 fF/um2 x 1.3053 um2 + 0.04 fF/um x 4.57 um = 2.14 fF (typ; +9/-9% wcs/bcs).} -240 -540 0 0 0.25 0.25 {}
T {Bit k is 2^k units, each its own instance (matched units, own mismatch draw); top plate (c0) on B, bottom plate on the switched node.} -240 -515 0 0 0.25 0.25 {}
T {Switch on the A side: the baciq_tg unit (NMOS 1u/0.13u, PMOS 2u/0.13u, m = 1 for every bit: static, so its resistance only} -240 -490 0 0 0.25 0.25 {}
T {adds 0.05 ns to the 2 ns input RC), drawn here in place so that this leaf carries no copy of the baciq_tg cell. Inverters 0.5u/1u give TkB.} -240 -465 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -400 0 0 {name=MPI0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -400 0 0 {name=l1 lab=T0}
C {lab_pin.sym} 20 -430 0 0 {name=l2 lab=VDD}
C {lab_pin.sym} 20 -400 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 20 -370 0 0 {name=l4 lab=t0b}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -280 0 0 {name=MNI0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 -280 0 0 {name=l5 lab=T0}
C {lab_pin.sym} 20 -310 0 0 {name=l6 lab=t0b}
C {lab_pin.sym} 20 -280 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 20 -250 0 0 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -120 0 0 {name=MSN0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 -120 0 0 {name=l9 lab=T0}
C {lab_pin.sym} 20 -150 0 0 {name=l10 lab=A}
C {lab_pin.sym} 20 -120 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 20 -90 0 0 {name=l12 lab=n0}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 -120 0 0 {name=MSP0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 140 -120 0 0 {name=l13 lab=t0b}
C {lab_pin.sym} 180 -150 0 0 {name=l14 lab=A}
C {lab_pin.sym} 180 -120 0 0 {name=l15 lab=VDD}
C {lab_pin.sym} 180 -90 0 0 {name=l16 lab=n0}
C {sg13g2_pr/cap_cmim.sym} 0 60 0 0 {name=C0_0 model=cap_cmim w=1.14e-6 l=1.145e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 30 0 0 {name=l17 lab=B}
C {lab_pin.sym} 0 90 0 0 {name=l18 lab=n0}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -400 0 0 {name=MPI1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 -400 0 0 {name=l19 lab=T1}
C {lab_pin.sym} 420 -430 0 0 {name=l20 lab=VDD}
C {lab_pin.sym} 420 -400 0 0 {name=l21 lab=VDD}
C {lab_pin.sym} 420 -370 0 0 {name=l22 lab=t1b}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -280 0 0 {name=MNI1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 -280 0 0 {name=l23 lab=T1}
C {lab_pin.sym} 420 -310 0 0 {name=l24 lab=t1b}
C {lab_pin.sym} 420 -280 0 0 {name=l25 lab=VSS}
C {lab_pin.sym} 420 -250 0 0 {name=l26 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -120 0 0 {name=MSN1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 -120 0 0 {name=l27 lab=T1}
C {lab_pin.sym} 420 -150 0 0 {name=l28 lab=A}
C {lab_pin.sym} 420 -120 0 0 {name=l29 lab=VSS}
C {lab_pin.sym} 420 -90 0 0 {name=l30 lab=n1}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -120 0 0 {name=MSP1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 -120 0 0 {name=l31 lab=t1b}
C {lab_pin.sym} 580 -150 0 0 {name=l32 lab=A}
C {lab_pin.sym} 580 -120 0 0 {name=l33 lab=VDD}
C {lab_pin.sym} 580 -90 0 0 {name=l34 lab=n1}
C {sg13g2_pr/cap_cmim.sym} 400 60 0 0 {name=C1_0 model=cap_cmim w=1.14e-6 l=1.145e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 30 0 0 {name=l35 lab=B}
C {lab_pin.sym} 400 90 0 0 {name=l36 lab=n1}
C {sg13g2_pr/cap_cmim.sym} 460 60 0 0 {name=C1_1 model=cap_cmim w=1.14e-6 l=1.145e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 460 30 0 0 {name=l37 lab=B}
C {lab_pin.sym} 460 90 0 0 {name=l38 lab=n1}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -400 0 0 {name=MPI2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 -400 0 0 {name=l39 lab=T2}
C {lab_pin.sym} 820 -430 0 0 {name=l40 lab=VDD}
C {lab_pin.sym} 820 -400 0 0 {name=l41 lab=VDD}
C {lab_pin.sym} 820 -370 0 0 {name=l42 lab=t2b}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -280 0 0 {name=MNI2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 -280 0 0 {name=l43 lab=T2}
C {lab_pin.sym} 820 -310 0 0 {name=l44 lab=t2b}
C {lab_pin.sym} 820 -280 0 0 {name=l45 lab=VSS}
C {lab_pin.sym} 820 -250 0 0 {name=l46 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -120 0 0 {name=MSN2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 -120 0 0 {name=l47 lab=T2}
C {lab_pin.sym} 820 -150 0 0 {name=l48 lab=A}
C {lab_pin.sym} 820 -120 0 0 {name=l49 lab=VSS}
C {lab_pin.sym} 820 -90 0 0 {name=l50 lab=n2}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 -120 0 0 {name=MSP2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 940 -120 0 0 {name=l51 lab=t2b}
C {lab_pin.sym} 980 -150 0 0 {name=l52 lab=A}
C {lab_pin.sym} 980 -120 0 0 {name=l53 lab=VDD}
C {lab_pin.sym} 980 -90 0 0 {name=l54 lab=n2}
C {sg13g2_pr/cap_cmim.sym} 800 60 0 0 {name=C2_0 model=cap_cmim w=1.14e-6 l=1.145e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 30 0 0 {name=l55 lab=B}
C {lab_pin.sym} 800 90 0 0 {name=l56 lab=n2}
C {sg13g2_pr/cap_cmim.sym} 860 60 0 0 {name=C2_1 model=cap_cmim w=1.14e-6 l=1.145e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 860 30 0 0 {name=l57 lab=B}
C {lab_pin.sym} 860 90 0 0 {name=l58 lab=n2}
C {sg13g2_pr/cap_cmim.sym} 920 60 0 0 {name=C2_2 model=cap_cmim w=1.14e-6 l=1.145e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 920 30 0 0 {name=l59 lab=B}
C {lab_pin.sym} 920 90 0 0 {name=l60 lab=n2}
C {sg13g2_pr/cap_cmim.sym} 980 60 0 0 {name=C2_3 model=cap_cmim w=1.14e-6 l=1.145e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 980 30 0 0 {name=l61 lab=B}
C {lab_pin.sym} 980 90 0 0 {name=l62 lab=n2}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -400 0 0 {name=MPI3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 -400 0 0 {name=l63 lab=T3}
C {lab_pin.sym} 1220 -430 0 0 {name=l64 lab=VDD}
C {lab_pin.sym} 1220 -400 0 0 {name=l65 lab=VDD}
C {lab_pin.sym} 1220 -370 0 0 {name=l66 lab=t3b}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -280 0 0 {name=MNI3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 -280 0 0 {name=l67 lab=T3}
C {lab_pin.sym} 1220 -310 0 0 {name=l68 lab=t3b}
C {lab_pin.sym} 1220 -280 0 0 {name=l69 lab=VSS}
C {lab_pin.sym} 1220 -250 0 0 {name=l70 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -120 0 0 {name=MSN3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 -120 0 0 {name=l71 lab=T3}
C {lab_pin.sym} 1220 -150 0 0 {name=l72 lab=A}
C {lab_pin.sym} 1220 -120 0 0 {name=l73 lab=VSS}
C {lab_pin.sym} 1220 -90 0 0 {name=l74 lab=n3}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 -120 0 0 {name=MSP3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1340 -120 0 0 {name=l75 lab=t3b}
C {lab_pin.sym} 1380 -150 0 0 {name=l76 lab=A}
C {lab_pin.sym} 1380 -120 0 0 {name=l77 lab=VDD}
C {lab_pin.sym} 1380 -90 0 0 {name=l78 lab=n3}
C {sg13g2_pr/cap_cmim.sym} 1200 60 0 0 {name=C3_0 model=cap_cmim w=1.14e-6 l=1.145e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 30 0 0 {name=l79 lab=B}
C {lab_pin.sym} 1200 90 0 0 {name=l80 lab=n3}
C {sg13g2_pr/cap_cmim.sym} 1260 60 0 0 {name=C3_1 model=cap_cmim w=1.14e-6 l=1.145e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1260 30 0 0 {name=l81 lab=B}
C {lab_pin.sym} 1260 90 0 0 {name=l82 lab=n3}
C {sg13g2_pr/cap_cmim.sym} 1320 60 0 0 {name=C3_2 model=cap_cmim w=1.14e-6 l=1.145e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1320 30 0 0 {name=l83 lab=B}
C {lab_pin.sym} 1320 90 0 0 {name=l84 lab=n3}
C {sg13g2_pr/cap_cmim.sym} 1380 60 0 0 {name=C3_3 model=cap_cmim w=1.14e-6 l=1.145e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1380 30 0 0 {name=l85 lab=B}
C {lab_pin.sym} 1380 90 0 0 {name=l86 lab=n3}
C {sg13g2_pr/cap_cmim.sym} 1440 60 0 0 {name=C3_4 model=cap_cmim w=1.14e-6 l=1.145e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1440 30 0 0 {name=l87 lab=B}
C {lab_pin.sym} 1440 90 0 0 {name=l88 lab=n3}
C {sg13g2_pr/cap_cmim.sym} 1500 60 0 0 {name=C3_5 model=cap_cmim w=1.14e-6 l=1.145e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1500 30 0 0 {name=l89 lab=B}
C {lab_pin.sym} 1500 90 0 0 {name=l90 lab=n3}
C {sg13g2_pr/cap_cmim.sym} 1560 60 0 0 {name=C3_6 model=cap_cmim w=1.14e-6 l=1.145e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1560 30 0 0 {name=l91 lab=B}
C {lab_pin.sym} 1560 90 0 0 {name=l92 lab=n3}
C {sg13g2_pr/cap_cmim.sym} 1620 60 0 0 {name=C3_7 model=cap_cmim w=1.14e-6 l=1.145e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1620 30 0 0 {name=l93 lab=B}
C {lab_pin.sym} 1620 90 0 0 {name=l94 lab=n3}
T {Measured on this schematic (AC, 1 MHz; no extraction; hand run): C(A-B) = code x 2.141 fF tt (2.337 wcs, 1.945 bcs), steps equal to 1 aF, under 1 aF at code 0.} -240 160 0 0 0.25 0.25 {}
T {Off level: MTOk (NMOS 0.5u/0.13u, gate TkB) holds an off bit's bottom plates on VSS, so an off unit is a capacitor from B to ground and takes no charge from A,} -240 185 0 0 0.25 0.25 {}
T {whatever couples to its node in the layout (1.5-2.2 kOhm over the corners: under 0.1 ns on the node's 20-40 fF, against a 30 ns phase). B carries the whole array, 32.1 fF tt, at every code.} -240 210 0 0 0.25 0.25 {}
T {On A: the switches' and ties' junctions, 9.3 fF at code 0; at code 15 the on units too, 57.6 fF (30.5 fF at code 8).} -240 235 0 0 0.25 0.25 {}
T {Drawn (layout/baciq_fe.py), each unit's top-plate strap over its own bottom plate adds about 0.25 fF: 0.45-0.49% steps extracted (bench trim_fe).} -240 260 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -280 0 0 {name=MTO0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 -280 0 0 {name=l200 lab=t0b}
C {lab_pin.sym} 320 -310 0 0 {name=l201 lab=n0}
C {lab_pin.sym} 320 -280 0 0 {name=l202 lab=VSS}
C {lab_pin.sym} 320 -250 0 0 {name=l203 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -280 0 0 {name=MTO1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 -280 0 0 {name=l204 lab=t1b}
C {lab_pin.sym} 720 -310 0 0 {name=l205 lab=n1}
C {lab_pin.sym} 720 -280 0 0 {name=l206 lab=VSS}
C {lab_pin.sym} 720 -250 0 0 {name=l207 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -280 0 0 {name=MTO2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1080 -280 0 0 {name=l208 lab=t2b}
C {lab_pin.sym} 1120 -310 0 0 {name=l209 lab=n2}
C {lab_pin.sym} 1120 -280 0 0 {name=l210 lab=VSS}
C {lab_pin.sym} 1120 -250 0 0 {name=l211 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -280 0 0 {name=MTO3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 -280 0 0 {name=l212 lab=t3b}
C {lab_pin.sym} 1520 -310 0 0 {name=l213 lab=n3}
C {lab_pin.sym} 1520 -280 0 0 {name=l214 lab=VSS}
C {lab_pin.sym} 1520 -250 0 0 {name=l215 lab=VSS}
C {ipin.sym} 1900 -120 0 0 {name=p1 lab=A}
C {iopin.sym} 1900 -90 0 0 {name=p2 lab=B}
C {ipin.sym} 1900 -60 0 0 {name=p3 lab=T0}
C {ipin.sym} 1900 -30 0 0 {name=p4 lab=T1}
C {ipin.sym} 1900 0 0 0 {name=p5 lab=T2}
C {ipin.sym} 1900 30 0 0 {name=p6 lab=T3}
C {iopin.sym} 1900 60 0 0 {name=p7 lab=VDD}
C {iopin.sym} 1900 90 0 0 {name=p8 lab=VSS}
