v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {baciq_clkgen: clock generator of the modulator. P1 ~ CLK high, P2 ~ CLK low, non-overlapping. Phi1 ends in three steps: P1EE (inside)} -240 -440 0 0 0.3 0.3 {}
T {opens the reset switches, then P1E the samplers' summing sides, then P1 with the holder (H, O); the new feedback capacitor joins one RC cell later, before P2.} -240 -410 0 0 0.3 0.3 {}
T {Every select is retimed (DR3) and every switch control is gated by a phase, with its complement for the PMOS gates.} -240 -380 0 0 0.3 0.3 {}
T {Bench clkgen (schematic, tt ss_cold ss_hot ff_hot): non-overlap 1.32-2.58 ns, P1EE-gated switches off 0.57-1.17 ns before P1E, holder off to new H on 0.69-1.36 ns,} -240 -350 0 0 0.25 0.25 {}
T {H1/H2 and O1/O2 never both off outside the Phi1-Phi2 non-overlap, no overlap, phases >= 27.03 ns, select gap >= 1.52 ns, edges <= 0.27 ns, 93-124 uA.} -240 -330 0 0 0.25 0.25 {}
C {baciq_g_inv2.sym} 0 0 0 0 {name=xc0}
C {lab_pin.sym} -40 0 0 0 {name=l1 lab=CLK}
C {lab_pin.sym} 40 0 0 0 {name=l2 lab=ckb}
C {lab_pin.sym} 0 -40 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 0 40 0 0 {name=l4 lab=VSS}
C {baciq_g_inv2.sym} 0 120 0 0 {name=xc1}
C {lab_pin.sym} -40 120 0 0 {name=l5 lab=ckb}
C {lab_pin.sym} 40 120 0 0 {name=l6 lab=cki}
C {lab_pin.sym} 0 80 0 0 {name=l7 lab=VDD}
C {lab_pin.sym} 0 160 0 0 {name=l8 lab=VSS}
C {baciq_g_dlys.sym} 200 120 0 0 {name=xc2}
C {lab_pin.sym} 160 120 0 0 {name=l300 lab=cki}
C {lab_pin.sym} 240 120 0 0 {name=l301 lab=ckd}
C {lab_pin.sym} 200 80 0 0 {name=l302 lab=VDD}
C {lab_pin.sym} 200 160 0 0 {name=l303 lab=VSS}
C {baciq_g_inv4.sym} 0 240 0 0 {name=xck}
C {lab_pin.sym} -40 240 0 0 {name=l9 lab=ckb}
C {lab_pin.sym} 40 240 0 0 {name=l10 lab=CKC}
C {lab_pin.sym} 0 200 0 0 {name=l11 lab=VDD}
C {lab_pin.sym} 0 280 0 0 {name=l12 lab=VSS}
T {CLK input: two inverters of 2 units. CKC = CLK through two inverters (the last of 4 units for two comparators and 20 fF of wiring):} -240 -300 0 0 0.25 0.25 {}
T {the comparators fire 0.76-1.59 ns before P2 turns off.} -240 -280 0 0 0.25 0.25 {}
C {baciq_g_nor2.sym} 0 400 0 0 {name=xn1}
C {lab_pin.sym} -40 390 0 0 {name=l13 lab=ckb}
C {lab_pin.sym} -40 410 0 0 {name=l14 lab=d2}
C {lab_pin.sym} 40 400 0 0 {name=l15 lab=n1}
C {lab_pin.sym} 0 360 0 0 {name=l16 lab=VDD}
C {lab_pin.sym} 0 440 0 0 {name=l17 lab=VSS}
C {baciq_g_nor2.sym} 0 560 0 0 {name=xn2}
C {lab_pin.sym} -40 550 0 0 {name=l18 lab=ckd}
C {lab_pin.sym} -40 570 0 0 {name=l19 lab=d1}
C {lab_pin.sym} 40 560 0 0 {name=l20 lab=n2}
C {lab_pin.sym} 0 520 0 0 {name=l21 lab=VDD}
C {lab_pin.sym} 0 600 0 0 {name=l22 lab=VSS}
C {baciq_g_nor2.sym} 600 560 0 0 {name=xn3}
C {lab_pin.sym} 560 550 0 0 {name=l304 lab=ckd}
C {lab_pin.sym} 560 570 0 0 {name=l305 lab=d1a}
C {lab_pin.sym} 640 560 0 0 {name=l306 lab=p2h}
C {lab_pin.sym} 600 520 0 0 {name=l307 lab=VDD}
C {lab_pin.sym} 600 600 0 0 {name=l308 lab=VSS}
C {baciq_g_inv2.sym} 200 400 0 0 {name=xb1a}
C {lab_pin.sym} 160 400 0 0 {name=l23 lab=n1}
C {lab_pin.sym} 240 400 0 0 {name=l24 lab=n1b}
C {lab_pin.sym} 200 360 0 0 {name=l25 lab=VDD}
C {lab_pin.sym} 200 440 0 0 {name=l26 lab=VSS}
C {baciq_g_inv2.sym} 200 560 0 0 {name=xb2a}
C {lab_pin.sym} 160 560 0 0 {name=l27 lab=n2}
C {lab_pin.sym} 240 560 0 0 {name=l28 lab=n2b}
C {lab_pin.sym} 200 520 0 0 {name=l29 lab=VDD}
C {lab_pin.sym} 200 600 0 0 {name=l30 lab=VSS}
C {baciq_g_inv4.sym} 400 400 0 0 {name=xb1b}
C {lab_pin.sym} 360 400 0 0 {name=l31 lab=n1b}
C {lab_pin.sym} 440 400 0 0 {name=l32 lab=p1eei}
C {lab_pin.sym} 400 360 0 0 {name=l33 lab=VDD}
C {lab_pin.sym} 400 440 0 0 {name=l34 lab=VSS}
C {baciq_g_inv8.sym} 400 560 0 0 {name=xb2b}
C {lab_pin.sym} 360 560 0 0 {name=l35 lab=n2b}
C {lab_pin.sym} 440 560 0 0 {name=l36 lab=p2i}
C {lab_pin.sym} 400 520 0 0 {name=l37 lab=VDD}
C {lab_pin.sym} 400 600 0 0 {name=l38 lab=VSS}
C {baciq_g_dlys.sym} 600 300 0 0 {name=xe1}
C {lab_pin.sym} 560 300 0 0 {name=l39 lab=p1eei}
C {lab_pin.sym} 640 300 0 0 {name=l40 lab=p1eed}
C {lab_pin.sym} 600 260 0 0 {name=l41 lab=VDD}
C {lab_pin.sym} 600 340 0 0 {name=l42 lab=VSS}
C {baciq_g_nor2.sym} 600 420 0 0 {name=xe2}
C {lab_pin.sym} 560 410 0 0 {name=l43 lab=p1eei}
C {lab_pin.sym} 560 430 0 0 {name=l44 lab=p1eed}
C {lab_pin.sym} 640 420 0 0 {name=l45 lab=p1eni}
C {lab_pin.sym} 600 380 0 0 {name=l46 lab=VDD}
C {lab_pin.sym} 600 460 0 0 {name=l47 lab=VSS}
C {baciq_g_inv2.sym} 800 420 0 0 {name=xe3}
C {lab_pin.sym} 760 420 0 0 {name=l48 lab=p1eni}
C {lab_pin.sym} 840 420 0 0 {name=l49 lab=p1ei}
C {lab_pin.sym} 800 380 0 0 {name=l50 lab=VDD}
C {lab_pin.sym} 800 460 0 0 {name=l51 lab=VSS}
C {baciq_g_dlys.sym} 1000 300 0 0 {name=xf1}
C {lab_pin.sym} 960 300 0 0 {name=l52 lab=p1ei}
C {lab_pin.sym} 1040 300 0 0 {name=l53 lab=p1d}
C {lab_pin.sym} 1000 260 0 0 {name=l54 lab=VDD}
C {lab_pin.sym} 1000 340 0 0 {name=l55 lab=VSS}
C {baciq_g_nor2.sym} 1000 420 0 0 {name=xf2}
C {lab_pin.sym} 960 410 0 0 {name=l56 lab=p1ei}
C {lab_pin.sym} 960 430 0 0 {name=l57 lab=p1d}
C {lab_pin.sym} 1040 420 0 0 {name=l58 lab=p1xb}
C {lab_pin.sym} 1000 380 0 0 {name=l59 lab=VDD}
C {lab_pin.sym} 1000 460 0 0 {name=l60 lab=VSS}
C {baciq_g_inv4.sym} 1200 420 0 0 {name=xb1c}
C {lab_pin.sym} 1160 420 0 0 {name=l61 lab=p1xb}
C {lab_pin.sym} 1240 420 0 0 {name=l62 lab=p1i}
C {lab_pin.sym} 1200 380 0 0 {name=l63 lab=VDD}
C {lab_pin.sym} 1200 460 0 0 {name=l64 lab=VSS}
C {baciq_g_dly.sym} 1000 560 0 0 {name=xd1a}
C {lab_pin.sym} 960 560 0 0 {name=l65 lab=p1i}
C {lab_pin.sym} 1040 560 0 0 {name=l66 lab=d1a}
C {lab_pin.sym} 1000 520 0 0 {name=l67 lab=VDD}
C {lab_pin.sym} 1000 600 0 0 {name=l68 lab=VSS}
C {baciq_g_dly.sym} 1200 560 0 0 {name=xd1b}
C {lab_pin.sym} 1160 560 0 0 {name=l69 lab=d1a}
C {lab_pin.sym} 1240 560 0 0 {name=l70 lab=d1}
C {lab_pin.sym} 1200 520 0 0 {name=l71 lab=VDD}
C {lab_pin.sym} 1200 600 0 0 {name=l72 lab=VSS}
C {baciq_g_dly.sym} 1000 680 0 0 {name=xd2a}
C {lab_pin.sym} 960 680 0 0 {name=l73 lab=p2i}
C {lab_pin.sym} 1040 680 0 0 {name=l74 lab=d2a}
C {lab_pin.sym} 1000 640 0 0 {name=l75 lab=VDD}
C {lab_pin.sym} 1000 720 0 0 {name=l76 lab=VSS}
C {baciq_g_dly.sym} 1200 680 0 0 {name=xd2b}
C {lab_pin.sym} 1160 680 0 0 {name=l77 lab=d2a}
C {lab_pin.sym} 1240 680 0 0 {name=l78 lab=d2}
C {lab_pin.sym} 1200 640 0 0 {name=l79 lab=VDD}
C {lab_pin.sym} 1200 720 0 0 {name=l80 lab=VSS}
T {Non-overlap: n1 = !(ckb | d2) starts Phi1 (p1eei = P1EE) when CLK is high and P2 has been off for two RC delay cells (d2);} -240 760 0 0 0.25 0.25 {}
T {n2 = !(ckd | d1) starts P2 when CLK is low and P1 has been off for two cells (d1). CLK falling turns P1EE off at once; CLK rising turns} -240 780 0 0 0.25 0.25 {}
T {P2 off one short cell later (ckd = CLK delayed), which gives Phi2 back the time that the three-step end of Phi1 takes from it (P2 >= 26 ns).} -240 800 0 0 0.25 0.25 {}
T {End of Phi1 in three steps, each a short cell (baciq_g_dlys) later: P1E = P1EE | P1EE delayed (p1ei; p1eni = P1E'), P1 = P1E | P1E delayed (p1i).} -240 820 0 0 0.25 0.25 {}
T {All three rise together. The reset switches open at least 0.4 ns before the samplers' summing sides (P1E), and these open before P1, when} -240 840 0 0 0.25 0.25 {}
T {the holder leaves the output: P1E leads P1 by one short cell (about 0.5 ns ff_hot). Start of Phi2 in two steps: p2h = !(ckd | d1a), the early P2 of the hold} -240 860 0 0 0.25 0.25 {}
T {controls, rises one RC cell after P1 falls and a cell before P2 (n2), so the new feedback capacitor (H, O) joins inside the non-overlap, after the holder} -240 880 0 0 0.25 0.25 {}
T {has left (break before make) and before any switch of Phi2. (From p2i it joined 0.2 ns after P2: AOI222 and inverter ahead of its driver.) xn3: unit NOR2.} -240 900 0 0 0.25 0.25 {}
T {Buffers, by the gate width that each drives: p1eei (4 units, 14.5 um), p1ei (2 units, 8.5 um), p1i (4 units, 15 um), p2i (8 units, 53 um): fan-out 2.5-4.5.} -240 920 0 0 0.25 0.25 {}
C {baciq_g_latch.sym} 0 1100 0 0 {name=xls}
C {lab_pin.sym} -40 1090 0 0 {name=l81 lab=SEL}
C {lab_pin.sym} -40 1110 0 0 {name=l82 lab=P1}
C {lab_pin.sym} -40 1130 0 0 {name=l83 lab=P1B}
C {lab_pin.sym} 40 1090 0 0 {name=l84 lab=s}
C {lab_pin.sym} 40 1110 0 0 {name=l85 lab=sb}
C {lab_pin.sym} 0 1050 0 0 {name=l86 lab=VDD}
C {lab_pin.sym} 0 1150 0 0 {name=l87 lab=VSS}
C {baciq_g_latch.sym} 0 1250 0 0 {name=xle}
C {lab_pin.sym} -40 1240 0 0 {name=l88 lab=EXC}
C {lab_pin.sym} -40 1260 0 0 {name=l89 lab=P1}
C {lab_pin.sym} -40 1280 0 0 {name=l90 lab=P1B}
C {lab_pin.sym} 40 1240 0 0 {name=l91 lab=e2}
C {lab_pin.sym} 40 1260 0 0 {name=l92 lab=e2b}
C {lab_pin.sym} 0 1200 0 0 {name=l93 lab=VDD}
C {lab_pin.sym} 0 1300 0 0 {name=l94 lab=VSS}
C {baciq_g_latch.sym} 0 1400 0 0 {name=xlh}
C {lab_pin.sym} -40 1390 0 0 {name=l95 lab=SHORT}
C {lab_pin.sym} -40 1410 0 0 {name=l96 lab=P1}
C {lab_pin.sym} -40 1430 0 0 {name=l97 lab=P1B}
C {lab_pin.sym} 40 1390 0 0 {name=l98 lab=sh1}
C {lab_pin.sym} 40 1410 0 0 {name=l99 lab=sh1b}
C {lab_pin.sym} 0 1350 0 0 {name=l100 lab=VDD}
C {lab_pin.sym} 0 1450 0 0 {name=l101 lab=VSS}
C {baciq_g_latch.sym} 300 1250 0 0 {name=xle1}
C {lab_pin.sym} 260 1240 0 0 {name=l102 lab=e2}
C {lab_pin.sym} 260 1260 0 0 {name=l103 lab=P2}
C {lab_pin.sym} 260 1280 0 0 {name=l104 lab=P2B}
C {lab_pin.sym} 340 1240 0 0 {name=l105 lab=e1}
C {lab_pin.sym} 340 1260 0 0 {name=l106 lab=e1b}
C {lab_pin.sym} 300 1200 0 0 {name=l107 lab=VDD}
C {lab_pin.sym} 300 1300 0 0 {name=l108 lab=VSS}
C {baciq_g_latch.sym} 300 1400 0 0 {name=xlh2}
C {lab_pin.sym} 260 1390 0 0 {name=l109 lab=sh1}
C {lab_pin.sym} 260 1410 0 0 {name=l110 lab=P2}
C {lab_pin.sym} 260 1430 0 0 {name=l111 lab=P2B}
C {lab_pin.sym} 340 1390 0 0 {name=l112 lab=sh}
C {lab_pin.sym} 340 1410 0 0 {name=l113 lab=shb}
C {lab_pin.sym} 300 1350 0 0 {name=l114 lab=VDD}
C {lab_pin.sym} 300 1450 0 0 {name=l115 lab=VSS}
T {Retiming (DR3), clocked by the loaded phases themselves: SEL -> s and EXC -> e2 pass latches transparent while P1 is on; they gate only} -240 1500 0 0 0.25 0.25 {}
T {P2 terms (including the early P2 E2 term of H). e2 -> e1 passes a latch transparent while P2 is on and gates} -240 1520 0 0 0.25 0.25 {}
T {only P1 and P1EE terms (and H's E1 E2 term, which then changes nothing), so e1 in sample n is EXC of sample n-1.} -240 1540 0 0 0.25 0.25 {}
T {SHORT passes a P1 latch and then a P2 latch (sh): it gates SMP and the P1 term of ICM, which are P1 switches (sh1b is not used).} -240 1560 0 0 0.25 0.25 {}
C {baciq_g_aoi222.sym} 700 1150 0 0 {name=xgh1}
C {lab_pin.sym} 660 1100 0 0 {name=l116 lab=p1i}
C {lab_pin.sym} 660 1120 0 0 {name=l117 lab=e1}
C {lab_pin.sym} 660 1140 0 0 {name=l118 lab=p2h}
C {lab_pin.sym} 660 1160 0 0 {name=l119 lab=e2}
C {lab_pin.sym} 660 1180 0 0 {name=l120 lab=e1}
C {lab_pin.sym} 660 1200 0 0 {name=l121 lab=e2}
C {lab_pin.sym} 740 1150 0 0 {name=l122 lab=h1n}
C {lab_pin.sym} 700 1080 0 0 {name=l123 lab=VDD}
C {lab_pin.sym} 700 1220 0 0 {name=l124 lab=VSS}
C {baciq_g_inv2.sym} 900 1150 0 0 {name=xih1}
C {lab_pin.sym} 860 1150 0 0 {name=l125 lab=h1n}
C {lab_pin.sym} 940 1150 0 0 {name=l126 lab=h1i}
C {lab_pin.sym} 900 1110 0 0 {name=l127 lab=VDD}
C {lab_pin.sym} 900 1190 0 0 {name=l128 lab=VSS}
C {baciq_g_aoi222.sym} 700 1350 0 0 {name=xgh2}
C {lab_pin.sym} 660 1300 0 0 {name=l129 lab=p1i}
C {lab_pin.sym} 660 1320 0 0 {name=l130 lab=e1b}
C {lab_pin.sym} 660 1340 0 0 {name=l131 lab=p2h}
C {lab_pin.sym} 660 1360 0 0 {name=l132 lab=e2b}
C {lab_pin.sym} 660 1380 0 0 {name=l133 lab=e1b}
C {lab_pin.sym} 660 1400 0 0 {name=l134 lab=e2b}
C {lab_pin.sym} 740 1350 0 0 {name=l135 lab=h2n}
C {lab_pin.sym} 700 1280 0 0 {name=l136 lab=VDD}
C {lab_pin.sym} 700 1420 0 0 {name=l137 lab=VSS}
C {baciq_g_inv2.sym} 900 1350 0 0 {name=xih2}
C {lab_pin.sym} 860 1350 0 0 {name=l138 lab=h2n}
C {lab_pin.sym} 940 1350 0 0 {name=l139 lab=h2i}
C {lab_pin.sym} 900 1310 0 0 {name=l140 lab=VDD}
C {lab_pin.sym} 900 1390 0 0 {name=l141 lab=VSS}
T {Hold controls: h1i = P1 E1 | P2h E2 | E1 E2, h2i = P1 E1' | P2h E2' | E1' E2' (P2h = p2h, the early P2; AOI222 and an inverter of 2 units, which feeds} 560 1600 0 0 0.25 0.25 {}
T {the H driver and both halves' O drivers, 9 um of gates). The E1 E2 term covers the Phi2-Phi1 gap and the rise of P1, where P2 E2 hands over to P1 E1:
the feedback capacitor of Phi2 holds through the next Phi1 unbroken. At the Phi1-Phi2 boundary the holder leaves with P1, and the new one joins with p2h.} 560 1620 0 0 0.25 0.25 {}
C {baciq_g_drv2.sym} 1600 0 0 0 {name=xdp1}
C {lab_pin.sym} 1560 -30 0 0 {name=l142 lab=p1i}
C {lab_pin.sym} 1560 -10 0 0 {name=l143 lab=VDD}
C {lab_pin.sym} 1560 10 0 0 {name=l144 lab=VSS}
C {lab_pin.sym} 1560 30 0 0 {name=l145 lab=VSS}
C {lab_pin.sym} 1640 -10 0 0 {name=l146 lab=P1}
C {lab_pin.sym} 1640 10 0 0 {name=l147 lab=P1B}
C {lab_pin.sym} 1600 -50 0 0 {name=l148 lab=VDD}
C {lab_pin.sym} 1600 50 0 0 {name=l149 lab=VSS}
C {baciq_g_drv2.sym} 1600 150 0 0 {name=xdpe}
C {lab_pin.sym} 1560 120 0 0 {name=l150 lab=p1ei}
C {lab_pin.sym} 1560 140 0 0 {name=l151 lab=VDD}
C {lab_pin.sym} 1560 160 0 0 {name=l152 lab=VSS}
C {lab_pin.sym} 1560 180 0 0 {name=l153 lab=VSS}
C {lab_pin.sym} 1640 140 0 0 {name=l154 lab=P1E}
C {lab_pin.sym} 1640 160 0 0 {name=l155 lab=P1EB}
C {lab_pin.sym} 1600 100 0 0 {name=l156 lab=VDD}
C {lab_pin.sym} 1600 200 0 0 {name=l157 lab=VSS}
C {baciq_g_drv2.sym} 1600 300 0 0 {name=xdp2}
C {lab_pin.sym} 1560 270 0 0 {name=l158 lab=VSS}
C {lab_pin.sym} 1560 290 0 0 {name=l159 lab=VSS}
C {lab_pin.sym} 1560 310 0 0 {name=l160 lab=p2i}
C {lab_pin.sym} 1560 330 0 0 {name=l161 lab=VDD}
C {lab_pin.sym} 1640 290 0 0 {name=l162 lab=P2}
C {lab_pin.sym} 1640 310 0 0 {name=l163 lab=P2B}
C {lab_pin.sym} 1600 250 0 0 {name=l164 lab=VDD}
C {lab_pin.sym} 1600 350 0 0 {name=l165 lab=VSS}
C {baciq_g_drv1.sym} 1600 450 0 0 {name=xdsm}
C {lab_pin.sym} 1560 420 0 0 {name=l166 lab=p1i}
C {lab_pin.sym} 1560 440 0 0 {name=l167 lab=shb}
C {lab_pin.sym} 1560 460 0 0 {name=l168 lab=VSS}
C {lab_pin.sym} 1560 480 0 0 {name=l169 lab=VSS}
C {lab_pin.sym} 1640 440 0 0 {name=l170 lab=SMP}
C {lab_pin.sym} 1640 460 0 0 {name=l171 lab=SMPB}
C {lab_pin.sym} 1600 400 0 0 {name=l172 lab=VDD}
C {lab_pin.sym} 1600 500 0 0 {name=l173 lab=VSS}
C {baciq_g_drv1.sym} 1600 600 0 0 {name=xdic}
C {lab_pin.sym} 1560 570 0 0 {name=l174 lab=p1i}
C {lab_pin.sym} 1560 590 0 0 {name=l175 lab=sh}
C {lab_pin.sym} 1560 610 0 0 {name=l176 lab=p2i}
C {lab_pin.sym} 1560 630 0 0 {name=l177 lab=VDD}
C {lab_pin.sym} 1640 590 0 0 {name=l178 lab=ICM}
C {lab_pin.sym} 1640 610 0 0 {name=l179 lab=ICMB}
C {lab_pin.sym} 1600 550 0 0 {name=l180 lab=VDD}
C {lab_pin.sym} 1600 650 0 0 {name=l181 lab=VSS}
C {baciq_g_drv1.sym} 1600 750 0 0 {name=xdia}
C {lab_pin.sym} 1560 720 0 0 {name=l182 lab=VSS}
C {lab_pin.sym} 1560 740 0 0 {name=l183 lab=VSS}
C {lab_pin.sym} 1560 760 0 0 {name=l184 lab=p2i}
C {lab_pin.sym} 1560 780 0 0 {name=l185 lab=sb}
C {lab_pin.sym} 1640 740 0 0 {name=l186 lab=I2A}
C {lab_pin.sym} 1640 760 0 0 {name=l187 lab=I2AB}
C {lab_pin.sym} 1600 700 0 0 {name=l188 lab=VDD}
C {lab_pin.sym} 1600 800 0 0 {name=l189 lab=VSS}
C {baciq_g_drv1.sym} 1600 900 0 0 {name=xdib}
C {lab_pin.sym} 1560 870 0 0 {name=l190 lab=VSS}
C {lab_pin.sym} 1560 890 0 0 {name=l191 lab=VSS}
C {lab_pin.sym} 1560 910 0 0 {name=l192 lab=p2i}
C {lab_pin.sym} 1560 930 0 0 {name=l193 lab=s}
C {lab_pin.sym} 1640 890 0 0 {name=l194 lab=I2B}
C {lab_pin.sym} 1640 910 0 0 {name=l195 lab=I2BB}
C {lab_pin.sym} 1600 850 0 0 {name=l196 lab=VDD}
C {lab_pin.sym} 1600 950 0 0 {name=l197 lab=VSS}
C {baciq_g_drv2.sym} 1600 1050 0 0 {name=xdh1}
C {lab_pin.sym} 1560 1020 0 0 {name=l198 lab=h1i}
C {lab_pin.sym} 1560 1040 0 0 {name=l199 lab=VDD}
C {lab_pin.sym} 1560 1060 0 0 {name=l200 lab=VSS}
C {lab_pin.sym} 1560 1080 0 0 {name=l201 lab=VSS}
C {lab_pin.sym} 1640 1040 0 0 {name=l202 lab=H1}
C {lab_pin.sym} 1640 1060 0 0 {name=l203 lab=H1B}
C {lab_pin.sym} 1600 1000 0 0 {name=l204 lab=VDD}
C {lab_pin.sym} 1600 1100 0 0 {name=l205 lab=VSS}
C {baciq_g_drv2.sym} 1600 1200 0 0 {name=xdh2}
C {lab_pin.sym} 1560 1170 0 0 {name=l206 lab=h2i}
C {lab_pin.sym} 1560 1190 0 0 {name=l207 lab=VDD}
C {lab_pin.sym} 1560 1210 0 0 {name=l208 lab=VSS}
C {lab_pin.sym} 1560 1230 0 0 {name=l209 lab=VSS}
C {lab_pin.sym} 1640 1190 0 0 {name=l210 lab=H2}
C {lab_pin.sym} 1640 1210 0 0 {name=l211 lab=H2B}
C {lab_pin.sym} 1600 1150 0 0 {name=l212 lab=VDD}
C {lab_pin.sym} 1600 1250 0 0 {name=l213 lab=VSS}
C {baciq_g_drv2.sym} 1600 1350 0 0 {name=xdv1}
C {lab_pin.sym} 1560 1320 0 0 {name=l214 lab=p1i}
C {lab_pin.sym} 1560 1340 0 0 {name=l215 lab=e1b}
C {lab_pin.sym} 1560 1360 0 0 {name=l216 lab=p2i}
C {lab_pin.sym} 1560 1380 0 0 {name=l217 lab=e2b}
C {lab_pin.sym} 1640 1340 0 0 {name=l218 lab=V1}
C {lab_pin.sym} 1640 1360 0 0 {name=l219 lab=V1B}
C {lab_pin.sym} 1600 1300 0 0 {name=l220 lab=VDD}
C {lab_pin.sym} 1600 1400 0 0 {name=l221 lab=VSS}
C {baciq_g_drv2.sym} 1600 1500 0 0 {name=xdv2}
C {lab_pin.sym} 1560 1470 0 0 {name=l222 lab=p1i}
C {lab_pin.sym} 1560 1490 0 0 {name=l223 lab=e1}
C {lab_pin.sym} 1560 1510 0 0 {name=l224 lab=p2i}
C {lab_pin.sym} 1560 1530 0 0 {name=l225 lab=e2}
C {lab_pin.sym} 1640 1490 0 0 {name=l226 lab=V2}
C {lab_pin.sym} 1640 1510 0 0 {name=l227 lab=V2B}
C {lab_pin.sym} 1600 1450 0 0 {name=l228 lab=VDD}
C {lab_pin.sym} 1600 1550 0 0 {name=l229 lab=VSS}
C {baciq_g_drv1.sym} 1600 1650 0 0 {name=xdr1}
C {lab_pin.sym} 1560 1620 0 0 {name=l230 lab=p1eei}
C {lab_pin.sym} 1560 1640 0 0 {name=l231 lab=e1b}
C {lab_pin.sym} 1560 1660 0 0 {name=l232 lab=VSS}
C {lab_pin.sym} 1560 1680 0 0 {name=l233 lab=VSS}
C {lab_pin.sym} 1640 1640 0 0 {name=l234 lab=RX1}
C {lab_pin.sym} 1640 1660 0 0 {name=l235 lab=RX1B}
C {lab_pin.sym} 1600 1600 0 0 {name=l236 lab=VDD}
C {lab_pin.sym} 1600 1700 0 0 {name=l237 lab=VSS}
C {baciq_g_drv1.sym} 1600 1800 0 0 {name=xdr2}
C {lab_pin.sym} 1560 1770 0 0 {name=l238 lab=p1eei}
C {lab_pin.sym} 1560 1790 0 0 {name=l239 lab=e1}
C {lab_pin.sym} 1560 1810 0 0 {name=l240 lab=VSS}
C {lab_pin.sym} 1560 1830 0 0 {name=l241 lab=VSS}
C {lab_pin.sym} 1640 1790 0 0 {name=l242 lab=RX2}
C {lab_pin.sym} 1640 1810 0 0 {name=l243 lab=RX2B}
C {lab_pin.sym} 1600 1750 0 0 {name=l244 lab=VDD}
C {lab_pin.sym} 1600 1850 0 0 {name=l245 lab=VSS}
T {Shared outputs, Z = (A1 & A2) | (B1 & B2): P1 = P1, P1E = P1E, P2 = P2, SMP = P1 & !SH, ICM = P2 | (P1 & SH), I2A = P2 & !S, I2B = P2 & S,} 1300 -300 0 0 0.25 0.25 {}
T {H1 = h1i, H2 = h2i, V1 = (P2 & !E2) | (P1 & !E1), V2 = (P2 & E2) | (P1 & E1), RX1 = P1EE & !E1, RX2 = P1EE & E1.} 1300 -280 0 0 0.25 0.25 {}
T {Driver units from the loads (baciq_tg units, 20 fF wiring on each side), for edges under about 0.3 ns at ss_cold (hand runs of one driver:} 1300 -260 0 0 0.25 0.25 {}
T {one unit: 0.19 ns on 24 units, 0.25 ns on 32, 0.31 ns on 48; two units: 0.17 ns on 48, 0.24 ns on 72). P1, P2 (28 + CMFB gates + latches): 2} 1300 -240 0 0 0.25 0.25 {}
T {(one unit gave 0.32 ns in place at ss_cold); P1E, H1, H2, V1, V2 (72): 2; SMP, ICM (16): 1; I2A, I2B (32): 1; RX1, RX2 (24): 1. Every driver} 1300 -220 0 0 0.25 0.25 {}
T {has the same gate and buffers, so all outputs keep one delay (0.2 ns ff_hot to 0.5 ns ss_cold) from the internal phases.} 1300 -200 0 0 0.25 0.25 {}
T {Unused AND terms tied to VSS (or to VDD).} 1300 -180 0 0 0.25 0.25 {}
C {baciq_g_half.sym} 2100 300 0 0 {name=xha}
C {lab_pin.sym} 2000 140 0 0 {name=l246 lab=VDD}
C {lab_pin.sym} 2000 160 0 0 {name=l247 lab=VSS}
C {lab_pin.sym} 2000 200 0 0 {name=l248 lab=P1}
C {lab_pin.sym} 2000 220 0 0 {name=l249 lab=P1B}
C {lab_pin.sym} 2000 240 0 0 {name=l250 lab=h1i}
C {lab_pin.sym} 2000 260 0 0 {name=l251 lab=h2i}
C {lab_pin.sym} 2000 280 0 0 {name=l252 lab=p2i}
C {lab_pin.sym} 2000 320 0 0 {name=l253 lab=SIGA}
C {lab_pin.sym} 2000 340 0 0 {name=l254 lab=QA}
C {lab_pin.sym} 2000 380 0 0 {name=l255 lab=e2}
C {lab_pin.sym} 2000 400 0 0 {name=l256 lab=e2b}
C {lab_pin.sym} 2200 150 0 0 {name=l257 lab=O1A}
C {lab_pin.sym} 2200 170 0 0 {name=l258 lab=O1AB}
C {lab_pin.sym} 2200 190 0 0 {name=l259 lab=X1A}
C {lab_pin.sym} 2200 210 0 0 {name=l260 lab=X1AB}
C {lab_pin.sym} 2200 230 0 0 {name=l261 lab=O2A}
C {lab_pin.sym} 2200 250 0 0 {name=l262 lab=O2AB}
C {lab_pin.sym} 2200 270 0 0 {name=l263 lab=X2A}
C {lab_pin.sym} 2200 290 0 0 {name=l264 lab=X2AB}
C {lab_pin.sym} 2200 310 0 0 {name=l265 lab=SSA}
C {lab_pin.sym} 2200 330 0 0 {name=l266 lab=SSAB}
C {lab_pin.sym} 2200 350 0 0 {name=l267 lab=SXA}
C {lab_pin.sym} 2200 370 0 0 {name=l268 lab=SXAB}
C {lab_pin.sym} 2200 390 0 0 {name=l269 lab=DSA}
C {lab_pin.sym} 2200 410 0 0 {name=l270 lab=DSAB}
C {lab_pin.sym} 2200 430 0 0 {name=l271 lab=DXA}
C {lab_pin.sym} 2200 450 0 0 {name=l272 lab=DXAB}
C {baciq_g_half.sym} 2100 800 0 0 {name=xhb}
C {lab_pin.sym} 2000 640 0 0 {name=l273 lab=VDD}
C {lab_pin.sym} 2000 660 0 0 {name=l274 lab=VSS}
C {lab_pin.sym} 2000 700 0 0 {name=l275 lab=P1}
C {lab_pin.sym} 2000 720 0 0 {name=l276 lab=P1B}
C {lab_pin.sym} 2000 740 0 0 {name=l277 lab=h1i}
C {lab_pin.sym} 2000 760 0 0 {name=l278 lab=h2i}
C {lab_pin.sym} 2000 780 0 0 {name=l279 lab=p2i}
C {lab_pin.sym} 2000 820 0 0 {name=l280 lab=SIGB}
C {lab_pin.sym} 2000 840 0 0 {name=l281 lab=QB}
C {lab_pin.sym} 2000 880 0 0 {name=l282 lab=e2}
C {lab_pin.sym} 2000 900 0 0 {name=l283 lab=e2b}
C {lab_pin.sym} 2200 650 0 0 {name=l284 lab=O1B}
C {lab_pin.sym} 2200 670 0 0 {name=l285 lab=O1BB}
C {lab_pin.sym} 2200 690 0 0 {name=l286 lab=X1B}
C {lab_pin.sym} 2200 710 0 0 {name=l287 lab=X1BB}
C {lab_pin.sym} 2200 730 0 0 {name=l288 lab=O2B}
C {lab_pin.sym} 2200 750 0 0 {name=l289 lab=O2BB}
C {lab_pin.sym} 2200 770 0 0 {name=l290 lab=X2B}
C {lab_pin.sym} 2200 790 0 0 {name=l291 lab=X2BB}
C {lab_pin.sym} 2200 810 0 0 {name=l292 lab=SSB}
C {lab_pin.sym} 2200 830 0 0 {name=l293 lab=SSBB}
C {lab_pin.sym} 2200 850 0 0 {name=l294 lab=SXB}
C {lab_pin.sym} 2200 870 0 0 {name=l295 lab=SXBB}
C {lab_pin.sym} 2200 890 0 0 {name=l296 lab=DSB}
C {lab_pin.sym} 2200 910 0 0 {name=l297 lab=DSBB}
C {lab_pin.sym} 2200 930 0 0 {name=l298 lab=DXB}
C {lab_pin.sym} 2200 950 0 0 {name=l299 lab=DXBB}
T {Halves A and B: sign SIGA/SIGB and decision QA/QB, both retimed inside by P1 latches; their O drivers take h1i, h2i.} 1900 1000 0 0 0.25 0.25 {}
C {iopin.sym} 2600 -300 0 0 {name=p1 lab=VDD}
C {iopin.sym} 2600 -270 0 0 {name=p2 lab=VSS}
C {ipin.sym} 2600 -240 0 0 {name=p3 lab=CLK}
C {ipin.sym} 2600 -210 0 0 {name=p4 lab=SEL}
C {ipin.sym} 2600 -180 0 0 {name=p5 lab=SIGA}
C {ipin.sym} 2600 -150 0 0 {name=p6 lab=SIGB}
C {ipin.sym} 2600 -120 0 0 {name=p7 lab=EXC}
C {ipin.sym} 2600 -90 0 0 {name=p8 lab=SHORT}
C {ipin.sym} 2600 -60 0 0 {name=p9 lab=QA}
C {ipin.sym} 2600 -30 0 0 {name=p10 lab=QB}
C {opin.sym} 2600 0 0 0 {name=p11 lab=P1}
C {opin.sym} 2600 30 0 0 {name=p12 lab=P1B}
C {opin.sym} 2600 60 0 0 {name=p13 lab=P1E}
C {opin.sym} 2600 90 0 0 {name=p14 lab=P1EB}
C {opin.sym} 2600 120 0 0 {name=p15 lab=P2}
C {opin.sym} 2600 150 0 0 {name=p16 lab=P2B}
C {opin.sym} 2600 180 0 0 {name=p17 lab=SMP}
C {opin.sym} 2600 210 0 0 {name=p18 lab=SMPB}
C {opin.sym} 2600 240 0 0 {name=p19 lab=ICM}
C {opin.sym} 2600 270 0 0 {name=p20 lab=ICMB}
C {opin.sym} 2600 300 0 0 {name=p21 lab=I2A}
C {opin.sym} 2600 330 0 0 {name=p22 lab=I2AB}
C {opin.sym} 2600 360 0 0 {name=p23 lab=I2B}
C {opin.sym} 2600 390 0 0 {name=p24 lab=I2BB}
C {opin.sym} 2600 420 0 0 {name=p25 lab=H1}
C {opin.sym} 2600 450 0 0 {name=p26 lab=H1B}
C {opin.sym} 2600 480 0 0 {name=p27 lab=H2}
C {opin.sym} 2600 510 0 0 {name=p28 lab=H2B}
C {opin.sym} 2600 540 0 0 {name=p29 lab=V1}
C {opin.sym} 2600 570 0 0 {name=p30 lab=V1B}
C {opin.sym} 2600 600 0 0 {name=p31 lab=V2}
C {opin.sym} 2600 630 0 0 {name=p32 lab=V2B}
C {opin.sym} 2600 660 0 0 {name=p33 lab=RX1}
C {opin.sym} 2600 690 0 0 {name=p34 lab=RX1B}
C {opin.sym} 2600 720 0 0 {name=p35 lab=RX2}
C {opin.sym} 2600 750 0 0 {name=p36 lab=RX2B}
C {opin.sym} 2600 780 0 0 {name=p37 lab=O1A}
C {opin.sym} 2600 810 0 0 {name=p38 lab=O1AB}
C {opin.sym} 2600 840 0 0 {name=p39 lab=X1A}
C {opin.sym} 2600 870 0 0 {name=p40 lab=X1AB}
C {opin.sym} 2600 900 0 0 {name=p41 lab=O2A}
C {opin.sym} 2600 930 0 0 {name=p42 lab=O2AB}
C {opin.sym} 2600 960 0 0 {name=p43 lab=X2A}
C {opin.sym} 2600 990 0 0 {name=p44 lab=X2AB}
C {opin.sym} 2600 1020 0 0 {name=p45 lab=SSA}
C {opin.sym} 2600 1050 0 0 {name=p46 lab=SSAB}
C {opin.sym} 2600 1080 0 0 {name=p47 lab=SXA}
C {opin.sym} 2600 1110 0 0 {name=p48 lab=SXAB}
C {opin.sym} 2600 1140 0 0 {name=p49 lab=DSA}
C {opin.sym} 2600 1170 0 0 {name=p50 lab=DSAB}
C {opin.sym} 2600 1200 0 0 {name=p51 lab=DXA}
C {opin.sym} 2600 1230 0 0 {name=p52 lab=DXAB}
C {opin.sym} 2600 1260 0 0 {name=p53 lab=O1B}
C {opin.sym} 2600 1290 0 0 {name=p54 lab=O1BB}
C {opin.sym} 2600 1320 0 0 {name=p55 lab=X1B}
C {opin.sym} 2600 1350 0 0 {name=p56 lab=X1BB}
C {opin.sym} 2600 1380 0 0 {name=p57 lab=O2B}
C {opin.sym} 2600 1410 0 0 {name=p58 lab=O2BB}
C {opin.sym} 2600 1440 0 0 {name=p59 lab=X2B}
C {opin.sym} 2600 1470 0 0 {name=p60 lab=X2BB}
C {opin.sym} 2600 1500 0 0 {name=p61 lab=SSB}
C {opin.sym} 2600 1530 0 0 {name=p62 lab=SSBB}
C {opin.sym} 2600 1560 0 0 {name=p63 lab=SXB}
C {opin.sym} 2600 1590 0 0 {name=p64 lab=SXBB}
C {opin.sym} 2600 1620 0 0 {name=p65 lab=DSB}
C {opin.sym} 2600 1650 0 0 {name=p66 lab=DSBB}
C {opin.sym} 2600 1680 0 0 {name=p67 lab=DXB}
C {opin.sym} 2600 1710 0 0 {name=p68 lab=DXBB}
C {opin.sym} 2600 1740 0 0 {name=p69 lab=CKC}
