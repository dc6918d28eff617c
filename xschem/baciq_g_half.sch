v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {baciq_g_half: the switch controls of one half (A or B) of the modulator. G = retimed sign of the half (1: sigma = -1, charges cross),} -240 -260 0 0 0.3 0.3 {}
T {Q = retimed decision. O1 = H1 | (P2 & !E2 & !G), X1 = P2 & !E2 & G, O2 = H2 | (P2 & E2 & !G), X2 = P2 & E2 & G (H1, H2 from H1I, H2I),} -240 -230 0 0 0.3 0.3 {}
T {SS = P2 & !G, SX = P2 & G, DS = P2 & !(G ^ Q), DX = P2 & (G ^ Q); every output with its complement for the PMOS gates.} -240 -200 0 0 0.3 0.3 {}
C {baciq_g_latch.sym} 0 0 0 0 {name=xlg}
C {lab_pin.sym} -40 -10 0 0 {name=l1 lab=SIG}
C {lab_pin.sym} -40 10 0 0 {name=l2 lab=P1}
C {lab_pin.sym} -40 30 0 0 {name=l3 lab=P1B}
C {lab_pin.sym} 40 -10 0 0 {name=l4 lab=g}
C {lab_pin.sym} 40 10 0 0 {name=l5 lab=gb}
C {lab_pin.sym} 0 -50 0 0 {name=l6 lab=VDD}
C {lab_pin.sym} 0 50 0 0 {name=l7 lab=VSS}
C {baciq_g_latch.sym} 0 200 0 0 {name=xlq}
C {lab_pin.sym} -40 190 0 0 {name=l8 lab=QC}
C {lab_pin.sym} -40 210 0 0 {name=l9 lab=P1}
C {lab_pin.sym} -40 230 0 0 {name=l10 lab=P1B}
C {lab_pin.sym} 40 190 0 0 {name=l11 lab=q}
C {lab_pin.sym} 40 210 0 0 {name=l12 lab=qb}
C {lab_pin.sym} 0 150 0 0 {name=l13 lab=VDD}
C {lab_pin.sym} 0 250 0 0 {name=l14 lab=VSS}
T {Retiming (DR3): the sign and the decision pass latches transparent while the loaded P1 phase is on, so they change only while} -240 300 0 0 0.25 0.25 {}
T {every switch that they gate (all P2) is open, at least the non-overlap after P2 turns off. The decision latch also keeps a late} -240 320 0 0 0.25 0.25 {}
T {or early comparator from reaching the DAC switches during P2.} -240 340 0 0 0.25 0.25 {}
C {baciq_g_nor2.sym} 200 0 0 0 {name=xs1}
C {lab_pin.sym} 160 -10 0 0 {name=l15 lab=E2}
C {lab_pin.sym} 160 10 0 0 {name=l16 lab=g}
C {lab_pin.sym} 240 0 0 0 {name=l17 lab=so1n}
C {lab_pin.sym} 200 -40 0 0 {name=l18 lab=VDD}
C {lab_pin.sym} 200 40 0 0 {name=l19 lab=VSS}
C {baciq_g_nor2.sym} 200 100 0 0 {name=xs2}
C {lab_pin.sym} 160 90 0 0 {name=l20 lab=E2}
C {lab_pin.sym} 160 110 0 0 {name=l21 lab=gb}
C {lab_pin.sym} 240 100 0 0 {name=l22 lab=sx1}
C {lab_pin.sym} 200 60 0 0 {name=l23 lab=VDD}
C {lab_pin.sym} 200 140 0 0 {name=l24 lab=VSS}
C {baciq_g_nor2.sym} 200 200 0 0 {name=xs3}
C {lab_pin.sym} 160 190 0 0 {name=l25 lab=E2B}
C {lab_pin.sym} 160 210 0 0 {name=l26 lab=g}
C {lab_pin.sym} 240 200 0 0 {name=l27 lab=so2n}
C {lab_pin.sym} 200 160 0 0 {name=l28 lab=VDD}
C {lab_pin.sym} 200 240 0 0 {name=l29 lab=VSS}
C {baciq_g_nor2.sym} 200 300 0 0 {name=xs4}
C {lab_pin.sym} 160 290 0 0 {name=l30 lab=E2B}
C {lab_pin.sym} 160 310 0 0 {name=l31 lab=gb}
C {lab_pin.sym} 240 300 0 0 {name=l32 lab=sx2}
C {lab_pin.sym} 200 260 0 0 {name=l33 lab=VDD}
C {lab_pin.sym} 200 340 0 0 {name=l34 lab=VSS}
C {baciq_g_aoi22.sym} 200 430 0 0 {name=xs5}
C {lab_pin.sym} 160 400 0 0 {name=l35 lab=g}
C {lab_pin.sym} 160 420 0 0 {name=l36 lab=qb}
C {lab_pin.sym} 160 440 0 0 {name=l37 lab=gb}
C {lab_pin.sym} 160 460 0 0 {name=l38 lab=q}
C {lab_pin.sym} 240 430 0 0 {name=l39 lab=sds}
C {lab_pin.sym} 200 380 0 0 {name=l40 lab=VDD}
C {lab_pin.sym} 200 480 0 0 {name=l41 lab=VSS}
C {baciq_g_inv.sym} 360 430 0 0 {name=xs5b}
C {lab_pin.sym} 320 430 0 0 {name=l42 lab=sds}
C {lab_pin.sym} 400 430 0 0 {name=l43 lab=sxs}
C {lab_pin.sym} 360 390 0 0 {name=l44 lab=VDD}
C {lab_pin.sym} 360 470 0 0 {name=l45 lab=VSS}
T {Selects (unit gates): so1n = !E2 & !G, sx1 = !E2 & G, so2n = E2 & !G, sx2 = E2 & G (NOR2 of E2 or E2B with G or GB),} -240 520 0 0 0.25 0.25 {}
T {sds = !(G ^ Q), sxs = G ^ Q. They change only in Phi1 and gate only P2 terms.} -240 540 0 0 0.25 0.25 {}
C {baciq_g_drv2.sym} 600 0 0 0 {name=xdo1}
C {lab_pin.sym} 560 -30 0 0 {name=l46 lab=H1I}
C {lab_pin.sym} 560 -10 0 0 {name=l47 lab=VDD}
C {lab_pin.sym} 560 10 0 0 {name=l48 lab=P2I}
C {lab_pin.sym} 560 30 0 0 {name=l49 lab=so1n}
C {lab_pin.sym} 640 -10 0 0 {name=l50 lab=O1}
C {lab_pin.sym} 640 10 0 0 {name=l51 lab=O1B}
C {lab_pin.sym} 600 -50 0 0 {name=l52 lab=VDD}
C {lab_pin.sym} 600 50 0 0 {name=l53 lab=VSS}
C {baciq_g_drv2.sym} 600 150 0 0 {name=xdx1}
C {lab_pin.sym} 560 120 0 0 {name=l54 lab=VSS}
C {lab_pin.sym} 560 140 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} 560 160 0 0 {name=l56 lab=P2I}
C {lab_pin.sym} 560 180 0 0 {name=l57 lab=sx1}
C {lab_pin.sym} 640 140 0 0 {name=l58 lab=X1}
C {lab_pin.sym} 640 160 0 0 {name=l59 lab=X1B}
C {lab_pin.sym} 600 100 0 0 {name=l60 lab=VDD}
C {lab_pin.sym} 600 200 0 0 {name=l61 lab=VSS}
C {baciq_g_drv2.sym} 600 300 0 0 {name=xdo2}
C {lab_pin.sym} 560 270 0 0 {name=l62 lab=H2I}
C {lab_pin.sym} 560 290 0 0 {name=l63 lab=VDD}
C {lab_pin.sym} 560 310 0 0 {name=l64 lab=P2I}
C {lab_pin.sym} 560 330 0 0 {name=l65 lab=so2n}
C {lab_pin.sym} 640 290 0 0 {name=l66 lab=O2}
C {lab_pin.sym} 640 310 0 0 {name=l67 lab=O2B}
C {lab_pin.sym} 600 250 0 0 {name=l68 lab=VDD}
C {lab_pin.sym} 600 350 0 0 {name=l69 lab=VSS}
C {baciq_g_drv2.sym} 600 450 0 0 {name=xdx2}
C {lab_pin.sym} 560 420 0 0 {name=l70 lab=VSS}
C {lab_pin.sym} 560 440 0 0 {name=l71 lab=VSS}
C {lab_pin.sym} 560 460 0 0 {name=l72 lab=P2I}
C {lab_pin.sym} 560 480 0 0 {name=l73 lab=sx2}
C {lab_pin.sym} 640 440 0 0 {name=l74 lab=X2}
C {lab_pin.sym} 640 460 0 0 {name=l75 lab=X2B}
C {lab_pin.sym} 600 400 0 0 {name=l76 lab=VDD}
C {lab_pin.sym} 600 500 0 0 {name=l77 lab=VSS}
C {baciq_g_drv1.sym} 600 600 0 0 {name=xdss}
C {lab_pin.sym} 560 570 0 0 {name=l78 lab=VSS}
C {lab_pin.sym} 560 590 0 0 {name=l79 lab=VSS}
C {lab_pin.sym} 560 610 0 0 {name=l80 lab=P2I}
C {lab_pin.sym} 560 630 0 0 {name=l81 lab=gb}
C {lab_pin.sym} 640 590 0 0 {name=l82 lab=SS}
C {lab_pin.sym} 640 610 0 0 {name=l83 lab=SSB}
C {lab_pin.sym} 600 550 0 0 {name=l84 lab=VDD}
C {lab_pin.sym} 600 650 0 0 {name=l85 lab=VSS}
C {baciq_g_drv1.sym} 600 750 0 0 {name=xdsx}
C {lab_pin.sym} 560 720 0 0 {name=l86 lab=VSS}
C {lab_pin.sym} 560 740 0 0 {name=l87 lab=VSS}
C {lab_pin.sym} 560 760 0 0 {name=l88 lab=P2I}
C {lab_pin.sym} 560 780 0 0 {name=l89 lab=g}
C {lab_pin.sym} 640 740 0 0 {name=l90 lab=SX}
C {lab_pin.sym} 640 760 0 0 {name=l91 lab=SXB}
C {lab_pin.sym} 600 700 0 0 {name=l92 lab=VDD}
C {lab_pin.sym} 600 800 0 0 {name=l93 lab=VSS}
C {baciq_g_drv1.sym} 600 900 0 0 {name=xdds}
C {lab_pin.sym} 560 870 0 0 {name=l94 lab=VSS}
C {lab_pin.sym} 560 890 0 0 {name=l95 lab=VSS}
C {lab_pin.sym} 560 910 0 0 {name=l96 lab=P2I}
C {lab_pin.sym} 560 930 0 0 {name=l97 lab=sds}
C {lab_pin.sym} 640 890 0 0 {name=l98 lab=DS}
C {lab_pin.sym} 640 910 0 0 {name=l99 lab=DSB}
C {lab_pin.sym} 600 850 0 0 {name=l100 lab=VDD}
C {lab_pin.sym} 600 950 0 0 {name=l101 lab=VSS}
C {baciq_g_drv1.sym} 600 1050 0 0 {name=xddx}
C {lab_pin.sym} 560 1020 0 0 {name=l102 lab=VSS}
C {lab_pin.sym} 560 1040 0 0 {name=l103 lab=VSS}
C {lab_pin.sym} 560 1060 0 0 {name=l104 lab=P2I}
C {lab_pin.sym} 560 1080 0 0 {name=l105 lab=sxs}
C {lab_pin.sym} 640 1040 0 0 {name=l106 lab=DX}
C {lab_pin.sym} 640 1060 0 0 {name=l107 lab=DXB}
C {lab_pin.sym} 600 1000 0 0 {name=l108 lab=VDD}
C {lab_pin.sym} 600 1100 0 0 {name=l109 lab=VSS}
T {Drivers from the loads (baciq_tg units, 20 fF wiring on each side), for edges under about 0.3 ns at ss_cold: O1, X1, O2, X2 (48 units):} 700 -100 0 0 0.25 0.25 {}
T {two driver units (one unit would give 0.31 ns); SS, SX (8 units) and DS, DX (12 units): one unit.} 700 -80 0 0 0.25 0.25 {}
T {O1, O2 take the hold controls from the top level before their drivers (H1I, H2I), through the same AOI22 and buffers as H1, H2:} 700 -60 0 0 0.25 0.25 {}
T {a capacitor's summing plate joins and leaves its node with its output plate. Unused AND terms tied to VSS (or to VDD beside H1I, H2I).} 700 -40 0 0 0.25 0.25 {}
C {iopin.sym} 1000 100 0 0 {name=p1 lab=VDD}
C {iopin.sym} 1000 130 0 0 {name=p2 lab=VSS}
C {ipin.sym} 1000 160 0 0 {name=p3 lab=P1}
C {ipin.sym} 1000 190 0 0 {name=p4 lab=P1B}
C {ipin.sym} 1000 220 0 0 {name=p5 lab=H1I}
C {ipin.sym} 1000 250 0 0 {name=p6 lab=H2I}
C {ipin.sym} 1000 280 0 0 {name=p7 lab=P2I}
C {ipin.sym} 1000 310 0 0 {name=p8 lab=SIG}
C {ipin.sym} 1000 340 0 0 {name=p9 lab=QC}
C {ipin.sym} 1000 370 0 0 {name=p10 lab=E2}
C {ipin.sym} 1000 400 0 0 {name=p11 lab=E2B}
C {opin.sym} 1000 460 0 0 {name=p13 lab=O1}
C {opin.sym} 1000 490 0 0 {name=p14 lab=O1B}
C {opin.sym} 1000 520 0 0 {name=p15 lab=X1}
C {opin.sym} 1000 550 0 0 {name=p16 lab=X1B}
C {opin.sym} 1000 580 0 0 {name=p17 lab=O2}
C {opin.sym} 1000 610 0 0 {name=p18 lab=O2B}
C {opin.sym} 1000 640 0 0 {name=p19 lab=X2}
C {opin.sym} 1000 670 0 0 {name=p20 lab=X2B}
C {opin.sym} 1000 700 0 0 {name=p21 lab=SS}
C {opin.sym} 1000 730 0 0 {name=p22 lab=SSB}
C {opin.sym} 1000 760 0 0 {name=p23 lab=SX}
C {opin.sym} 1000 790 0 0 {name=p24 lab=SXB}
C {opin.sym} 1000 820 0 0 {name=p25 lab=DS}
C {opin.sym} 1000 850 0 0 {name=p26 lab=DSB}
C {opin.sym} 1000 880 0 0 {name=p27 lab=DX}
C {opin.sym} 1000 910 0 0 {name=p28 lab=DXB}
