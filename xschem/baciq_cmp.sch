v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {baciq_cmp: StrongARM latch with a PMOS input pair (input common mode 0.25 V, 0.14-0.36 V a side) and an SR latch (NAND) that holds} -400 -500 0 0 0.3 0.3 {}
T {Q, QB through the reset. Evaluates while CLK is high (fires at its rising edge), resets while CLK is low. Q = 1 when V(INP) > V(INN).} -400 -470 0 0 0.3 0.3 {}
T {Bench cmp (schematic, 2026-12-20): 1.01 ns tt, 1.60 ns ss_cold, 1.62 ns ss_hot, 0.72 ns ff_hot at 1 mV; 6.3 uA tt (11.7 uA ff_hot) at 16 MHz. Bench cmpos (schematic, 8 samples):} -400 -440 0 0 0.25 0.25 {}
T {worst |offset| 4.2 mV tt, 3.9 ss_cold, 3.9 ss_hot, 6.0 ff_hot (sigma 3.0, 2.4, 2.7, 3.9 mV). Input capacitance 19 fF in reset, 54 fF decided (ac, scratch bench).} -400 -425 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -360 0 0 {name=MCP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -320 -360 0 0 {name=l1 lab=CLK}
C {lab_pin.sym} -280 -390 0 0 {name=l2 lab=VDD}
C {lab_pin.sym} -280 -360 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} -280 -330 0 0 {name=l4 lab=clkb}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 -240 0 0 {name=MCN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -320 -240 0 0 {name=l67 lab=CLK}
C {lab_pin.sym} -280 -270 0 0 {name=l68 lab=clkb}
C {lab_pin.sym} -280 -240 0 0 {name=l69 lab=VSS}
C {lab_pin.sym} -280 -210 0 0 {name=l70 lab=VSS}
T {clkb = !CLK (inverter 1u/2u): drives the tail and the four reset gates, about 8 fF.} -400 -180 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=MT l=0.26u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -300 0 0 {name=l5 lab=clkb}
C {lab_pin.sym} 20 -330 0 0 {name=l6 lab=VDD}
C {lab_pin.sym} 20 -300 0 0 {name=l7 lab=VDD}
C {lab_pin.sym} 20 -270 0 0 {name=l8 lab=tail}
T {Tail in two steps. MT 1u/0.26u, on while CLK is high, is weak: it holds the input pair near weak inversion while x1, x2 charge, so the pair's gm/I,} 60 -350 0 0 0.25 0.25 {}
T {and with it the gain ahead of the latch, stays high at ff_hot (a strong tail put the pair at 0.8-1.1 V source-gate and let the latch spread through).} 60 -335 0 0 0.25 0.25 {}
T {MS 8u/0.13u joins once x1 or x2 passes an NMOS threshold (MG1, MG2 0.5u/0.13u pull g2 low; MGP 0.5u/0.13u holds g2 at VDD in reset): the latch} 60 -320 0 0 0.25 0.25 {}
T {then regenerates on the full current, which keeps ss_cold in time. MS is common to both sides, so its spread and timing move no offset.} 60 -305 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 -180 0 0 {name=M1 l=0.26u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -120 -180 0 0 {name=l9 lab=INP}
C {lab_pin.sym} -80 -210 0 0 {name=l10 lab=tail}
C {lab_pin.sym} -80 -180 0 0 {name=l11 lab=VDD}
C {lab_pin.sym} -80 -150 0 0 {name=l12 lab=x1}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -180 0 0 {name=M2 l=0.26u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 -180 0 0 {name=l13 lab=INN}
C {lab_pin.sym} 220 -210 0 0 {name=l14 lab=tail}
C {lab_pin.sym} 220 -180 0 0 {name=l15 lab=VDD}
C {lab_pin.sym} 220 -150 0 0 {name=l16 lab=x2}
T {Input pair 8u/0.13u PMOS, bulk at VDD: gates at 0.14-0.36 V leave 0.7 V of source-gate voltage at 1.08 V;} 260 -230 0 0 0.25 0.25 {}
T {16u/0.26u: area for its threshold spread (2.2 mV um over sqrt(WL)) and a length well above the kit's 2 nm length spread; wider at the weak tail's current} 260 -210 0 0 0.25 0.25 {}
T {it runs at low overdrive (high gm/I), which divides the latch devices' spread. Larger areas cost input capacitance on OTA2's output.} 260 -195 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 -60 0 0 {name=M3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -120 -60 0 0 {name=l17 lab=y2}
C {lab_pin.sym} -80 -90 0 0 {name=l18 lab=x1}
C {lab_pin.sym} -80 -60 0 0 {name=l19 lab=VDD}
C {lab_pin.sym} -80 -30 0 0 {name=l20 lab=y1}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -60 0 0 {name=M4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 -60 0 0 {name=l21 lab=y1}
C {lab_pin.sym} 220 -90 0 0 {name=l22 lab=x2}
C {lab_pin.sym} 220 -60 0 0 {name=l23 lab=VDD}
C {lab_pin.sym} 220 -30 0 0 {name=l24 lab=y2}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 60 0 0 {name=M5 l=0.2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -120 60 0 0 {name=l25 lab=y2}
C {lab_pin.sym} -80 30 0 0 {name=l26 lab=y1}
C {lab_pin.sym} -80 60 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} -80 90 0 0 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 60 0 0 {name=M6 l=0.2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 60 0 0 {name=l29 lab=y1}
C {lab_pin.sym} 220 30 0 0 {name=l30 lab=y2}
C {lab_pin.sym} 220 60 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 220 90 0 0 {name=l32 lab=VSS}
T {Cross-coupled PMOS 2u/0.13u (small, for a short regeneration time constant) and NMOS 2u/0.2u (its Vth spread, seen at 0.3 of the input's, kept low);} -400 140 0 0 0.25 0.25 {}
T {y1, y2 start at VSS; the side with more input current (the lower gate) rises first and wins: INP > INN makes y2 high.} -400 160 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -180 0 0 {name=MR1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 -180 0 0 {name=l33 lab=clkb}
C {lab_pin.sym} 420 -210 0 0 {name=l34 lab=x1}
C {lab_pin.sym} 420 -180 0 0 {name=l35 lab=VSS}
C {lab_pin.sym} 420 -150 0 0 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 -180 0 0 {name=MR2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -180 0 0 {name=l37 lab=clkb}
C {lab_pin.sym} 580 -210 0 0 {name=l38 lab=x2}
C {lab_pin.sym} 580 -180 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 580 -150 0 0 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 60 0 0 {name=MR3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 60 0 0 {name=l41 lab=clkb}
C {lab_pin.sym} 420 30 0 0 {name=l42 lab=y1}
C {lab_pin.sym} 420 60 0 0 {name=l43 lab=VSS}
C {lab_pin.sym} 420 90 0 0 {name=l44 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 60 0 0 {name=MR4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 60 0 0 {name=l45 lab=clkb}
C {lab_pin.sym} 580 30 0 0 {name=l46 lab=y2}
C {lab_pin.sym} 580 60 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 580 90 0 0 {name=l48 lab=VSS}
T {Reset 0.5u/0.13u NMOS on x1, x2, y1, y2 while CLK is low: every internal node starts from VSS, no memory of the last decision.} 360 -270 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -160 0 0 {name=MB1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 -160 0 0 {name=l49 lab=y1}
C {lab_pin.sym} 820 -190 0 0 {name=l50 lab=VDD}
C {lab_pin.sym} 820 -160 0 0 {name=l51 lab=VDD}
C {lab_pin.sym} 820 -130 0 0 {name=l52 lab=s1b}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -40 0 0 {name=MB1N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 -40 0 0 {name=l53 lab=y1}
C {lab_pin.sym} 820 -70 0 0 {name=l54 lab=s1b}
C {lab_pin.sym} 820 -40 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} 820 -10 0 0 {name=l56 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 100 0 0 {name=MB2P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 100 0 0 {name=l57 lab=y2}
C {lab_pin.sym} 820 70 0 0 {name=l58 lab=VDD}
C {lab_pin.sym} 820 100 0 0 {name=l59 lab=VDD}
C {lab_pin.sym} 820 130 0 0 {name=l60 lab=s2b}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 220 0 0 {name=MB2N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 220 0 0 {name=l61 lab=y2}
C {lab_pin.sym} 820 190 0 0 {name=l62 lab=s2b}
C {lab_pin.sym} 820 220 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} 820 250 0 0 {name=l64 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -160 0 0 {name=ML1PA l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 -160 0 0 {name=l71 lab=s2b}
C {lab_pin.sym} 1020 -190 0 0 {name=l72 lab=VDD}
C {lab_pin.sym} 1020 -160 0 0 {name=l73 lab=VDD}
C {lab_pin.sym} 1020 -130 0 0 {name=l74 lab=Q}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 -160 0 0 {name=ML1PB l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1140 -160 0 0 {name=l75 lab=QB}
C {lab_pin.sym} 1180 -190 0 0 {name=l76 lab=VDD}
C {lab_pin.sym} 1180 -160 0 0 {name=l77 lab=VDD}
C {lab_pin.sym} 1180 -130 0 0 {name=l78 lab=Q}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -40 0 0 {name=ML1NA l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 -40 0 0 {name=l79 lab=s2b}
C {lab_pin.sym} 1020 -70 0 0 {name=l80 lab=Q}
C {lab_pin.sym} 1020 -40 0 0 {name=l81 lab=VSS}
C {lab_pin.sym} 1020 -10 0 0 {name=l82 lab=n1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 -40 0 0 {name=ML1NB l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 -40 0 0 {name=l83 lab=QB}
C {lab_pin.sym} 1180 -70 0 0 {name=l84 lab=n1}
C {lab_pin.sym} 1180 -40 0 0 {name=l85 lab=VSS}
C {lab_pin.sym} 1180 -10 0 0 {name=l86 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 100 0 0 {name=ML2PA l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 100 0 0 {name=l87 lab=s1b}
C {lab_pin.sym} 1020 70 0 0 {name=l88 lab=VDD}
C {lab_pin.sym} 1020 100 0 0 {name=l89 lab=VDD}
C {lab_pin.sym} 1020 130 0 0 {name=l90 lab=QB}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 100 0 0 {name=ML2PB l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1140 100 0 0 {name=l91 lab=Q}
C {lab_pin.sym} 1180 70 0 0 {name=l92 lab=VDD}
C {lab_pin.sym} 1180 100 0 0 {name=l93 lab=VDD}
C {lab_pin.sym} 1180 130 0 0 {name=l94 lab=QB}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 220 0 0 {name=ML2NA l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 220 0 0 {name=l95 lab=s1b}
C {lab_pin.sym} 1020 190 0 0 {name=l96 lab=QB}
C {lab_pin.sym} 1020 220 0 0 {name=l97 lab=VSS}
C {lab_pin.sym} 1020 250 0 0 {name=l98 lab=n2}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 220 0 0 {name=ML2NB l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 220 0 0 {name=l99 lab=Q}
C {lab_pin.sym} 1180 190 0 0 {name=l100 lab=n2}
C {lab_pin.sym} 1180 220 0 0 {name=l101 lab=VSS}
C {lab_pin.sym} 1180 250 0 0 {name=l102 lab=VSS}
T {Inverters 0.5u/1u buffer y1, y2: each side sees the same load whatever the latch holds (a NOR latch loading y1, y2 directly} 700 300 0 0 0.25 0.25 {}
T {gave a state-dependent Miller load and a 1 mV error at ff_hot). NAND latch (NMOS 1u in series, PMOS 1u): s2b low sets Q,} 700 320 0 0 0.25 0.25 {}
T {s1b low sets QB; both high hold. All devices drawn in this leaf, so that it carries no sub-block.} 700 340 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 -670 0 0 {name=MS l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 140 -670 0 0 {name=l103 lab=g2}
C {lab_pin.sym} 180 -700 0 0 {name=l104 lab=VDD}
C {lab_pin.sym} 180 -670 0 0 {name=l105 lab=VDD}
C {lab_pin.sym} 180 -640 0 0 {name=l106 lab=tail}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 -670 0 0 {name=MGP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -670 0 0 {name=l107 lab=CLK}
C {lab_pin.sym} 360 -700 0 0 {name=l108 lab=VDD}
C {lab_pin.sym} 360 -670 0 0 {name=l109 lab=VDD}
C {lab_pin.sym} 360 -640 0 0 {name=l110 lab=g2}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -670 0 0 {name=MG1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 -670 0 0 {name=l111 lab=x1}
C {lab_pin.sym} 520 -700 0 0 {name=l112 lab=g2}
C {lab_pin.sym} 520 -670 0 0 {name=l113 lab=VSS}
C {lab_pin.sym} 520 -640 0 0 {name=l114 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 -670 0 0 {name=MG2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 -670 0 0 {name=l115 lab=x2}
C {lab_pin.sym} 680 -700 0 0 {name=l116 lab=g2}
C {lab_pin.sym} 680 -670 0 0 {name=l117 lab=VSS}
C {lab_pin.sym} 680 -640 0 0 {name=l118 lab=VSS}
C {iopin.sym} 1400 -120 0 0 {name=p1 lab=VDD}
C {iopin.sym} 1400 -90 0 0 {name=p2 lab=VSS}
C {ipin.sym} 1400 -60 0 0 {name=p3 lab=INP}
C {ipin.sym} 1400 -30 0 0 {name=p4 lab=INN}
C {ipin.sym} 1400 0 0 0 {name=p5 lab=CLK}
C {opin.sym} 1400 30 0 0 {name=p6 lab=Q}
C {opin.sym} 1400 60 0 0 {name=p7 lab=QB}
