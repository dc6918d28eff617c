v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {baciq_g_half: the switch controls of one half (A or B). G = retimed sign (1: sigma = -1, charges cross), Q = retimed} -240 -200 0 0 0.3 0.3 {}
T {decision. O1 = H1 | P2 !E2 !G, X1 = P2 !E2 G, O2 = H2 | P2 E2 !G, X2 = P2 E2 G, SS = P2 !G, SX = P2 G, DS = P2 !(G ^ Q),} -240 -170 0 0 0.3 0.3 {}
T {DX = P2 (G ^ Q). Each output is one complex gate from the phase P2 (rail P2I) and the retimed selects, driving NAMEB (the PMOS} -240 -140 0 0 0.3 0.3 {}
T {gates), and one inverter from NAMEB to NAME (the NMOS gates): two stages after P2.} -240 -110 0 0 0.3 0.3 {}
T {Retiming (DR3): the sign and the decision pass latches transparent while the loaded P1 is on, so they change only} -240 -20 0 0 0.22 0.22 {}
T {while every switch that they gate (all P2) is open, the non-overlap and a latch delay after P2 turns off.} -240 2 0 0 0.22 0.22 {}
C {baciq_g_latchb.sym} 100 154 0 0 {name=xlg}
C {lab_pin.sym} 60 144 0 0 {name=l1 lab=SIG}
C {lab_pin.sym} 60 164 0 0 {name=l2 lab=P1}
C {lab_pin.sym} 60 184 0 0 {name=l3 lab=P1B}
C {lab_pin.sym} 140 144 0 0 {name=l4 lab=g}
C {lab_pin.sym} 140 164 0 0 {name=l5 lab=gn}
C {lab_pin.sym} 100 104 0 0 {name=l6 lab=VDD}
C {lab_pin.sym} 100 204 0 0 {name=l7 lab=VSS}
C {baciq_g_latch.sym} 600 154 0 0 {name=xlq}
C {lab_pin.sym} 560 144 0 0 {name=l8 lab=QC}
C {lab_pin.sym} 560 164 0 0 {name=l9 lab=P1}
C {lab_pin.sym} 560 184 0 0 {name=l10 lab=P1B}
C {lab_pin.sym} 640 144 0 0 {name=l11 lab=q}
C {lab_pin.sym} 640 164 0 0 {name=l12 lab=qn}
C {lab_pin.sym} 600 104 0 0 {name=l13 lab=VDD}
C {lab_pin.sym} 600 204 0 0 {name=l14 lab=VSS}
T {gx = G XOR Q: two transmission gates (NMOS 1u, PMOS 2u) pass qn while G = 1 and q while G = 0; gxn = !gx} -240 634 0 0 0.22 0.22 {}
T {(2u/1u). They change once a sample inside P1, while both latches are open, and drive two NAND inputs.} -240 656 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 748 0 0 {name=MXTN1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 748 0 0 {name=l15 lab=g}
C {lab_pin.sym} 20 718 0 0 {name=l16 lab=qn}
C {lab_pin.sym} 20 778 0 0 {name=l17 lab=gx}
C {lab_pin.sym} 20 748 0 0 {name=l18 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 748 0 0 {name=MXTP1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 140 748 0 0 {name=l19 lab=gn}
C {lab_pin.sym} 180 718 0 0 {name=l20 lab=qn}
C {lab_pin.sym} 180 778 0 0 {name=l21 lab=gx}
C {lab_pin.sym} 180 748 0 0 {name=l22 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 748 0 0 {name=MXTN2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 300 748 0 0 {name=l23 lab=gn}
C {lab_pin.sym} 340 718 0 0 {name=l24 lab=q}
C {lab_pin.sym} 340 778 0 0 {name=l25 lab=gx}
C {lab_pin.sym} 340 748 0 0 {name=l26 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 748 0 0 {name=MXTP2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 460 748 0 0 {name=l27 lab=g}
C {lab_pin.sym} 500 718 0 0 {name=l28 lab=q}
C {lab_pin.sym} 500 778 0 0 {name=l29 lab=gx}
C {lab_pin.sym} 500 748 0 0 {name=l30 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 748 0 0 {name=MXIP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 748 0 0 {name=l31 lab=gx}
C {lab_pin.sym} 660 718 0 0 {name=l32 lab=VDD}
C {lab_pin.sym} 660 778 0 0 {name=l33 lab=gxn}
C {lab_pin.sym} 660 748 0 0 {name=l34 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 748 0 0 {name=MXIN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 748 0 0 {name=l35 lab=gx}
C {lab_pin.sym} 820 718 0 0 {name=l36 lab=gxn}
C {lab_pin.sym} 820 778 0 0 {name=l37 lab=VSS}
C {lab_pin.sym} 820 748 0 0 {name=l38 lab=VSS}
T {O1B = !(H1 | SS E2N) (SS = P2 !G): O1B carries 279 fF (48 PMOS 2u and wiring): AOI21, NMOS 4.5u (H1) and 10.5u (two in series), PMOS 18.5u (H1, in series) and 18.5u with the drive of a 9.3u/4.7u inverter; O1 = !O1B (150 fF, 48 NMOS 1u): 7u/3.5u.} -240 888 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 980 0 0 {name=MO1PA l=0.13u w=18.5u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 980 0 0 {name=l39 lab=H1}
C {lab_pin.sym} 20 950 0 0 {name=l40 lab=VDD}
C {lab_pin.sym} 20 1010 0 0 {name=l41 lab=mo1k}
C {lab_pin.sym} 20 980 0 0 {name=l42 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 980 0 0 {name=MO1PB1 l=0.13u w=18.5u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 140 980 0 0 {name=l43 lab=SS}
C {lab_pin.sym} 180 950 0 0 {name=l44 lab=mo1k}
C {lab_pin.sym} 180 1010 0 0 {name=l45 lab=O1B}
C {lab_pin.sym} 180 980 0 0 {name=l46 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 980 0 0 {name=MO1PB2 l=0.13u w=18.5u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 300 980 0 0 {name=l47 lab=E2N}
C {lab_pin.sym} 340 950 0 0 {name=l48 lab=mo1k}
C {lab_pin.sym} 340 1010 0 0 {name=l49 lab=O1B}
C {lab_pin.sym} 340 980 0 0 {name=l50 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 980 0 0 {name=MO1NA l=0.13u w=4.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 460 980 0 0 {name=l51 lab=H1}
C {lab_pin.sym} 500 950 0 0 {name=l52 lab=O1B}
C {lab_pin.sym} 500 1010 0 0 {name=l53 lab=VSS}
C {lab_pin.sym} 500 980 0 0 {name=l54 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 980 0 0 {name=MO1NB1 l=0.13u w=10.5u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 980 0 0 {name=l55 lab=SS}
C {lab_pin.sym} 660 950 0 0 {name=l56 lab=O1B}
C {lab_pin.sym} 660 1010 0 0 {name=l57 lab=mo1m}
C {lab_pin.sym} 660 980 0 0 {name=l58 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 980 0 0 {name=MO1NB2 l=0.13u w=10.5u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 980 0 0 {name=l59 lab=E2N}
C {lab_pin.sym} 820 950 0 0 {name=l60 lab=mo1m}
C {lab_pin.sym} 820 1010 0 0 {name=l61 lab=VSS}
C {lab_pin.sym} 820 980 0 0 {name=l62 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 980 0 0 {name=MO1ZP l=0.13u w=7u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 940 980 0 0 {name=l63 lab=O1B}
C {lab_pin.sym} 980 950 0 0 {name=l64 lab=VDD}
C {lab_pin.sym} 980 1010 0 0 {name=l65 lab=O1}
C {lab_pin.sym} 980 980 0 0 {name=l66 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 980 0 0 {name=MO1ZN l=0.13u w=3.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 980 0 0 {name=l67 lab=O1B}
C {lab_pin.sym} 1140 950 0 0 {name=l68 lab=O1}
C {lab_pin.sym} 1140 1010 0 0 {name=l69 lab=VSS}
C {lab_pin.sym} 1140 980 0 0 {name=l70 lab=VSS}
T {X1B = !(P2 E2N G): X1B carries 279 fF (48 PMOS 2u and wiring): NAND3, PMOS 9.5u, NMOS 16u in series, with the drive of a 9.3u/4.7u inverter; X1 = !X1B (150 fF, 48 NMOS 1u): 7u/3.5u.} -240 1120 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1212 0 0 {name=MX1PA l=0.13u w=9.5u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 1212 0 0 {name=l71 lab=P2I}
C {lab_pin.sym} 20 1182 0 0 {name=l72 lab=VDD}
C {lab_pin.sym} 20 1242 0 0 {name=l73 lab=X1B}
C {lab_pin.sym} 20 1212 0 0 {name=l74 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 1212 0 0 {name=MX1PB l=0.13u w=9.5u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 140 1212 0 0 {name=l75 lab=E2N}
C {lab_pin.sym} 180 1182 0 0 {name=l76 lab=VDD}
C {lab_pin.sym} 180 1242 0 0 {name=l77 lab=X1B}
C {lab_pin.sym} 180 1212 0 0 {name=l78 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 1212 0 0 {name=MX1PC l=0.13u w=9.5u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 300 1212 0 0 {name=l79 lab=g}
C {lab_pin.sym} 340 1182 0 0 {name=l80 lab=VDD}
C {lab_pin.sym} 340 1242 0 0 {name=l81 lab=X1B}
C {lab_pin.sym} 340 1212 0 0 {name=l82 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 1212 0 0 {name=MX1NA l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 460 1212 0 0 {name=l83 lab=P2I}
C {lab_pin.sym} 500 1182 0 0 {name=l84 lab=X1B}
C {lab_pin.sym} 500 1242 0 0 {name=l85 lab=mx1m1}
C {lab_pin.sym} 500 1212 0 0 {name=l86 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 1212 0 0 {name=MX1NB l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1212 0 0 {name=l87 lab=E2N}
C {lab_pin.sym} 660 1182 0 0 {name=l88 lab=mx1m1}
C {lab_pin.sym} 660 1242 0 0 {name=l89 lab=mx1m2}
C {lab_pin.sym} 660 1212 0 0 {name=l90 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1212 0 0 {name=MX1NC l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 1212 0 0 {name=l91 lab=g}
C {lab_pin.sym} 820 1182 0 0 {name=l92 lab=mx1m2}
C {lab_pin.sym} 820 1242 0 0 {name=l93 lab=VSS}
C {lab_pin.sym} 820 1212 0 0 {name=l94 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 1212 0 0 {name=MX1ZP l=0.13u w=7u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 940 1212 0 0 {name=l95 lab=X1B}
C {lab_pin.sym} 980 1182 0 0 {name=l96 lab=VDD}
C {lab_pin.sym} 980 1242 0 0 {name=l97 lab=X1}
C {lab_pin.sym} 980 1212 0 0 {name=l98 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 1212 0 0 {name=MX1ZN l=0.13u w=3.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 1212 0 0 {name=l99 lab=X1B}
C {lab_pin.sym} 1140 1182 0 0 {name=l100 lab=X1}
C {lab_pin.sym} 1140 1242 0 0 {name=l101 lab=VSS}
C {lab_pin.sym} 1140 1212 0 0 {name=l102 lab=VSS}
T {O2B = !(H2 | SS E2), sized as O1.} -240 1352 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1444 0 0 {name=MO2PA l=0.13u w=18.5u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 1444 0 0 {name=l103 lab=H2}
C {lab_pin.sym} 20 1414 0 0 {name=l104 lab=VDD}
C {lab_pin.sym} 20 1474 0 0 {name=l105 lab=mo2k}
C {lab_pin.sym} 20 1444 0 0 {name=l106 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 1444 0 0 {name=MO2PB1 l=0.13u w=18.5u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 140 1444 0 0 {name=l107 lab=SS}
C {lab_pin.sym} 180 1414 0 0 {name=l108 lab=mo2k}
C {lab_pin.sym} 180 1474 0 0 {name=l109 lab=O2B}
C {lab_pin.sym} 180 1444 0 0 {name=l110 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 1444 0 0 {name=MO2PB2 l=0.13u w=18.5u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 300 1444 0 0 {name=l111 lab=E2}
C {lab_pin.sym} 340 1414 0 0 {name=l112 lab=mo2k}
C {lab_pin.sym} 340 1474 0 0 {name=l113 lab=O2B}
C {lab_pin.sym} 340 1444 0 0 {name=l114 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 1444 0 0 {name=MO2NA l=0.13u w=4.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 460 1444 0 0 {name=l115 lab=H2}
C {lab_pin.sym} 500 1414 0 0 {name=l116 lab=O2B}
C {lab_pin.sym} 500 1474 0 0 {name=l117 lab=VSS}
C {lab_pin.sym} 500 1444 0 0 {name=l118 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 1444 0 0 {name=MO2NB1 l=0.13u w=10.5u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1444 0 0 {name=l119 lab=SS}
C {lab_pin.sym} 660 1414 0 0 {name=l120 lab=O2B}
C {lab_pin.sym} 660 1474 0 0 {name=l121 lab=mo2m}
C {lab_pin.sym} 660 1444 0 0 {name=l122 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1444 0 0 {name=MO2NB2 l=0.13u w=10.5u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 1444 0 0 {name=l123 lab=E2}
C {lab_pin.sym} 820 1414 0 0 {name=l124 lab=mo2m}
C {lab_pin.sym} 820 1474 0 0 {name=l125 lab=VSS}
C {lab_pin.sym} 820 1444 0 0 {name=l126 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 1444 0 0 {name=MO2ZP l=0.13u w=7u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 940 1444 0 0 {name=l127 lab=O2B}
C {lab_pin.sym} 980 1414 0 0 {name=l128 lab=VDD}
C {lab_pin.sym} 980 1474 0 0 {name=l129 lab=O2}
C {lab_pin.sym} 980 1444 0 0 {name=l130 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 1444 0 0 {name=MO2ZN l=0.13u w=3.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 1444 0 0 {name=l131 lab=O2B}
C {lab_pin.sym} 1140 1414 0 0 {name=l132 lab=O2}
C {lab_pin.sym} 1140 1474 0 0 {name=l133 lab=VSS}
C {lab_pin.sym} 1140 1444 0 0 {name=l134 lab=VSS}
T {X2B = !(P2 E2 G), sized as X1.} -240 1584 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1676 0 0 {name=MX2PA l=0.13u w=9.5u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 1676 0 0 {name=l135 lab=P2I}
C {lab_pin.sym} 20 1646 0 0 {name=l136 lab=VDD}
C {lab_pin.sym} 20 1706 0 0 {name=l137 lab=X2B}
C {lab_pin.sym} 20 1676 0 0 {name=l138 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 1676 0 0 {name=MX2PB l=0.13u w=9.5u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 140 1676 0 0 {name=l139 lab=E2}
C {lab_pin.sym} 180 1646 0 0 {name=l140 lab=VDD}
C {lab_pin.sym} 180 1706 0 0 {name=l141 lab=X2B}
C {lab_pin.sym} 180 1676 0 0 {name=l142 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 1676 0 0 {name=MX2PC l=0.13u w=9.5u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 300 1676 0 0 {name=l143 lab=g}
C {lab_pin.sym} 340 1646 0 0 {name=l144 lab=VDD}
C {lab_pin.sym} 340 1706 0 0 {name=l145 lab=X2B}
C {lab_pin.sym} 340 1676 0 0 {name=l146 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 1676 0 0 {name=MX2NA l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 460 1676 0 0 {name=l147 lab=P2I}
C {lab_pin.sym} 500 1646 0 0 {name=l148 lab=X2B}
C {lab_pin.sym} 500 1706 0 0 {name=l149 lab=mx2m1}
C {lab_pin.sym} 500 1676 0 0 {name=l150 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 1676 0 0 {name=MX2NB l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1676 0 0 {name=l151 lab=E2}
C {lab_pin.sym} 660 1646 0 0 {name=l152 lab=mx2m1}
C {lab_pin.sym} 660 1706 0 0 {name=l153 lab=mx2m2}
C {lab_pin.sym} 660 1676 0 0 {name=l154 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1676 0 0 {name=MX2NC l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 1676 0 0 {name=l155 lab=g}
C {lab_pin.sym} 820 1646 0 0 {name=l156 lab=mx2m2}
C {lab_pin.sym} 820 1706 0 0 {name=l157 lab=VSS}
C {lab_pin.sym} 820 1676 0 0 {name=l158 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 1676 0 0 {name=MX2ZP l=0.13u w=7u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 940 1676 0 0 {name=l159 lab=X2B}
C {lab_pin.sym} 980 1646 0 0 {name=l160 lab=VDD}
C {lab_pin.sym} 980 1706 0 0 {name=l161 lab=X2}
C {lab_pin.sym} 980 1676 0 0 {name=l162 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 1676 0 0 {name=MX2ZN l=0.13u w=3.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 1676 0 0 {name=l163 lab=X2B}
C {lab_pin.sym} 1140 1646 0 0 {name=l164 lab=X2}
C {lab_pin.sym} 1140 1706 0 0 {name=l165 lab=VSS}
C {lab_pin.sym} 1140 1676 0 0 {name=l166 lab=VSS}
T {SSB = !(P2 GN), SXB = !(P2 G): NAND2, PMOS 3u, NMOS 3.5u in series; SS = !SSB carries 8 NMOS 1u, the wiring and the} -240 1816 0 0 0.22 0.22 {}
T {two O gates (about 198 fF): 9.5u/4.5u; SX = !SXB (8 NMOS 1u and wiring) as SS for equal timing.} -240 1838 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1930 0 0 {name=MSSPA l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 1930 0 0 {name=l167 lab=P2I}
C {lab_pin.sym} 20 1900 0 0 {name=l168 lab=VDD}
C {lab_pin.sym} 20 1960 0 0 {name=l169 lab=SSB}
C {lab_pin.sym} 20 1930 0 0 {name=l170 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 1930 0 0 {name=MSSPB l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 140 1930 0 0 {name=l171 lab=gn}
C {lab_pin.sym} 180 1900 0 0 {name=l172 lab=VDD}
C {lab_pin.sym} 180 1960 0 0 {name=l173 lab=SSB}
C {lab_pin.sym} 180 1930 0 0 {name=l174 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 1930 0 0 {name=MSSNA l=0.13u w=3.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 300 1930 0 0 {name=l175 lab=P2I}
C {lab_pin.sym} 340 1900 0 0 {name=l176 lab=SSB}
C {lab_pin.sym} 340 1960 0 0 {name=l177 lab=mssm}
C {lab_pin.sym} 340 1930 0 0 {name=l178 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 1930 0 0 {name=MSSNB l=0.13u w=3.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 460 1930 0 0 {name=l179 lab=gn}
C {lab_pin.sym} 500 1900 0 0 {name=l180 lab=mssm}
C {lab_pin.sym} 500 1960 0 0 {name=l181 lab=VSS}
C {lab_pin.sym} 500 1930 0 0 {name=l182 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 1930 0 0 {name=MSSZP l=0.13u w=9.5u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1930 0 0 {name=l183 lab=SSB}
C {lab_pin.sym} 660 1900 0 0 {name=l184 lab=VDD}
C {lab_pin.sym} 660 1960 0 0 {name=l185 lab=SS}
C {lab_pin.sym} 660 1930 0 0 {name=l186 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1930 0 0 {name=MSSZN l=0.13u w=4.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 1930 0 0 {name=l187 lab=SSB}
C {lab_pin.sym} 820 1900 0 0 {name=l188 lab=SS}
C {lab_pin.sym} 820 1960 0 0 {name=l189 lab=VSS}
C {lab_pin.sym} 820 1930 0 0 {name=l190 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 1930 0 0 {name=MSXPA l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 940 1930 0 0 {name=l191 lab=P2I}
C {lab_pin.sym} 980 1900 0 0 {name=l192 lab=VDD}
C {lab_pin.sym} 980 1960 0 0 {name=l193 lab=SXB}
C {lab_pin.sym} 980 1930 0 0 {name=l194 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 1930 0 0 {name=MSXPB l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 1930 0 0 {name=l195 lab=g}
C {lab_pin.sym} 1140 1900 0 0 {name=l196 lab=VDD}
C {lab_pin.sym} 1140 1960 0 0 {name=l197 lab=SXB}
C {lab_pin.sym} 1140 1930 0 0 {name=l198 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 1930 0 0 {name=MSXNA l=0.13u w=3.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 1930 0 0 {name=l199 lab=P2I}
C {lab_pin.sym} 1300 1900 0 0 {name=l200 lab=SXB}
C {lab_pin.sym} 1300 1960 0 0 {name=l201 lab=msxm}
C {lab_pin.sym} 1300 1930 0 0 {name=l202 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 1930 0 0 {name=MSXNB l=0.13u w=3.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1930 0 0 {name=l203 lab=g}
C {lab_pin.sym} 1460 1900 0 0 {name=l204 lab=msxm}
C {lab_pin.sym} 1460 1960 0 0 {name=l205 lab=VSS}
C {lab_pin.sym} 1460 1930 0 0 {name=l206 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1930 0 0 {name=MSXZP l=0.13u w=9.5u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 1930 0 0 {name=l207 lab=SXB}
C {lab_pin.sym} 1620 1900 0 0 {name=l208 lab=VDD}
C {lab_pin.sym} 1620 1960 0 0 {name=l209 lab=SX}
C {lab_pin.sym} 1620 1930 0 0 {name=l210 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 1930 0 0 {name=MSXZN l=0.13u w=4.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1740 1930 0 0 {name=l211 lab=SXB}
C {lab_pin.sym} 1780 1900 0 0 {name=l212 lab=SX}
C {lab_pin.sym} 1780 1960 0 0 {name=l213 lab=VSS}
C {lab_pin.sym} 1780 1930 0 0 {name=l214 lab=VSS}
T {DSB = !(P2 GXN), DXB = !(P2 GX): DSB carries 85 fF (12 PMOS 2u and wiring): NAND2, PMOS 3u, NMOS 3.5u in series, with the drive of a 2.9u/1.4u inverter; DS = !DSB (52 fF, 12 NMOS 1u): 2.5u/1.5u.} -240 2070 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2162 0 0 {name=MDSPA l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 2162 0 0 {name=l215 lab=P2I}
C {lab_pin.sym} 20 2132 0 0 {name=l216 lab=VDD}
C {lab_pin.sym} 20 2192 0 0 {name=l217 lab=DSB}
C {lab_pin.sym} 20 2162 0 0 {name=l218 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 2162 0 0 {name=MDSPB l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 140 2162 0 0 {name=l219 lab=gxn}
C {lab_pin.sym} 180 2132 0 0 {name=l220 lab=VDD}
C {lab_pin.sym} 180 2192 0 0 {name=l221 lab=DSB}
C {lab_pin.sym} 180 2162 0 0 {name=l222 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 2162 0 0 {name=MDSNA l=0.13u w=3.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 300 2162 0 0 {name=l223 lab=P2I}
C {lab_pin.sym} 340 2132 0 0 {name=l224 lab=DSB}
C {lab_pin.sym} 340 2192 0 0 {name=l225 lab=mdsm}
C {lab_pin.sym} 340 2162 0 0 {name=l226 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 2162 0 0 {name=MDSNB l=0.13u w=3.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 460 2162 0 0 {name=l227 lab=gxn}
C {lab_pin.sym} 500 2132 0 0 {name=l228 lab=mdsm}
C {lab_pin.sym} 500 2192 0 0 {name=l229 lab=VSS}
C {lab_pin.sym} 500 2162 0 0 {name=l230 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 2162 0 0 {name=MDSZP l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 2162 0 0 {name=l231 lab=DSB}
C {lab_pin.sym} 660 2132 0 0 {name=l232 lab=VDD}
C {lab_pin.sym} 660 2192 0 0 {name=l233 lab=DS}
C {lab_pin.sym} 660 2162 0 0 {name=l234 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 2162 0 0 {name=MDSZN l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 2162 0 0 {name=l235 lab=DSB}
C {lab_pin.sym} 820 2132 0 0 {name=l236 lab=DS}
C {lab_pin.sym} 820 2192 0 0 {name=l237 lab=VSS}
C {lab_pin.sym} 820 2162 0 0 {name=l238 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 2162 0 0 {name=MDXPA l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 940 2162 0 0 {name=l239 lab=P2I}
C {lab_pin.sym} 980 2132 0 0 {name=l240 lab=VDD}
C {lab_pin.sym} 980 2192 0 0 {name=l241 lab=DXB}
C {lab_pin.sym} 980 2162 0 0 {name=l242 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 2162 0 0 {name=MDXPB l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 2162 0 0 {name=l243 lab=gx}
C {lab_pin.sym} 1140 2132 0 0 {name=l244 lab=VDD}
C {lab_pin.sym} 1140 2192 0 0 {name=l245 lab=DXB}
C {lab_pin.sym} 1140 2162 0 0 {name=l246 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 2162 0 0 {name=MDXNA l=0.13u w=3.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 2162 0 0 {name=l247 lab=P2I}
C {lab_pin.sym} 1300 2132 0 0 {name=l248 lab=DXB}
C {lab_pin.sym} 1300 2192 0 0 {name=l249 lab=mdxm}
C {lab_pin.sym} 1300 2162 0 0 {name=l250 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 2162 0 0 {name=MDXNB l=0.13u w=3.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 2162 0 0 {name=l251 lab=gx}
C {lab_pin.sym} 1460 2132 0 0 {name=l252 lab=mdxm}
C {lab_pin.sym} 1460 2192 0 0 {name=l253 lab=VSS}
C {lab_pin.sym} 1460 2162 0 0 {name=l254 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 2162 0 0 {name=MDXZP l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 2162 0 0 {name=l255 lab=DXB}
C {lab_pin.sym} 1620 2132 0 0 {name=l256 lab=VDD}
C {lab_pin.sym} 1620 2192 0 0 {name=l257 lab=DX}
C {lab_pin.sym} 1620 2162 0 0 {name=l258 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 2162 0 0 {name=MDXZN l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1740 2162 0 0 {name=l259 lab=DXB}
C {lab_pin.sym} 1780 2132 0 0 {name=l260 lab=DX}
C {lab_pin.sym} 1780 2192 0 0 {name=l261 lab=VSS}
C {lab_pin.sym} 1780 2162 0 0 {name=l262 lab=VSS}
C {iopin.sym} 3000 -200 0 0 {name=p263 lab=VDD}
C {iopin.sym} 3000 -170 0 0 {name=p264 lab=VSS}
C {ipin.sym} 3000 -140 0 0 {name=p265 lab=P1}
C {ipin.sym} 3000 -110 0 0 {name=p266 lab=P1B}
C {ipin.sym} 3000 -80 0 0 {name=p267 lab=P2I}
C {ipin.sym} 3000 -50 0 0 {name=p268 lab=H1}
C {ipin.sym} 3000 -20 0 0 {name=p269 lab=H2}
C {ipin.sym} 3000 10 0 0 {name=p270 lab=SIG}
C {ipin.sym} 3000 40 0 0 {name=p271 lab=QC}
C {ipin.sym} 3000 70 0 0 {name=p272 lab=E2}
C {ipin.sym} 3000 100 0 0 {name=p273 lab=E2N}
C {opin.sym} 3000 130 0 0 {name=p274 lab=O1}
C {opin.sym} 3000 160 0 0 {name=p275 lab=O1B}
C {opin.sym} 3000 190 0 0 {name=p276 lab=X1}
C {opin.sym} 3000 220 0 0 {name=p277 lab=X1B}
C {opin.sym} 3000 250 0 0 {name=p278 lab=O2}
C {opin.sym} 3000 280 0 0 {name=p279 lab=O2B}
C {opin.sym} 3000 310 0 0 {name=p280 lab=X2}
C {opin.sym} 3000 340 0 0 {name=p281 lab=X2B}
C {opin.sym} 3000 370 0 0 {name=p282 lab=SS}
C {opin.sym} 3000 400 0 0 {name=p283 lab=SSB}
C {opin.sym} 3000 430 0 0 {name=p284 lab=SX}
C {opin.sym} 3000 460 0 0 {name=p285 lab=SXB}
C {opin.sym} 3000 490 0 0 {name=p286 lab=DS}
C {opin.sym} 3000 520 0 0 {name=p287 lab=DSB}
C {opin.sym} 3000 550 0 0 {name=p288 lab=DX}
C {opin.sym} 3000 580 0 0 {name=p289 lab=DXB}
