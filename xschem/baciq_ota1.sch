v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {baciq_ota1: first-integrator OTA. Fully differential two-stage Miller OTA: NMOS input pair folded into PMOS cascodes (stage 1),
PMOS common source with NMOS sinks (stage 2), Miller capacitors with nulling resistors, switched-capacitor CMFB on both stages.
OUTP - OUTN = A (INP - INN). Inputs at VCMX = 0.80 V, outputs at VCMO = 0.25 V (0.14-0.36 V a side). IBN: 10 uA into the OTA.
P2 high: both CMFBs refresh their sampling capacitors; P1 high: the sampling capacitors join the loop (P1 is the hold phase).} -2800 -1500 0 0 0.3 0.3 {}
T {Why folded: a simple NMOS pair with PMOS loads gave 42 dB and lost its pair headroom at ss_hot (X - S = 0.12 V);
a telescopic NMOS cascode has no room at ss_cold (X = VDD - VSG6 = 0.47 V). Folded, the pair drains sit at VDD - 0.2 V.
Why two CMFBs: a passive SC CMFB is non-inverting, so it may only drive the output sinks M7 (a stage-1 device gives positive feedback);
stage 1 then needs its own CM control: a second SC CMFB on the M8 sinks sets X to the M6 replica level VXR.} -2800 -1350 0 0 0.25 0.25 {}
T {Bias (all from IBN, no loop): NMOS mirror unit 2u/1u = 3.3 uA; IBN diode 3 units.
MB1/MB2: 10 uA into VBP. MB3/MB4: 10 uA into a narrow PMOS diode, VBPC = VDD - 0.72 V at tt (M2 cascode gate).
MB5/MB6: 5 uA into a 0.5u/2u NMOS diode, VBNC = 0.62 V (M5, MTC cascode gates; M8, M0 at Vds = 0.2 V).
MB7/MB8: 10 uA into MB8, 1.6u/0.26u = 1/25 of M6: VXR = VDD - VSG(M6 at 25 x 10 uA), the stage-1 output CM target.} -2800 -1200 0 0 0.25 0.25 {}
T {Replicas (the CMFB references, so that the Castello offsets Vc - Vref stay a few mV over corners):
MR6/MR7C/MR7: 1/25 of one stage-2 side at gate VXR; VB7 = the M7 gate voltage that sinks the M6 current.
MR4/MR2/MR1C/MR1/MR5/MR8: 1/10 of one stage-1 side; XR = the M8 gate voltage that sinks I(M4) - I(M1).
MI1/MI2: P1B, P2B for the PMOS halves of the stage-1 CMFB switches (X sits at 0.44-0.81 V over corners).} -2800 -1050 0 0 0.25 0.25 {}
C {ipin.sym} -2800 -700 0 0 {name=p1 lab=INP}
C {ipin.sym} -2800 -670 0 0 {name=p2 lab=INN}
C {opin.sym} -2700 -640 0 0 {name=p3 lab=OUTP}
C {opin.sym} -2700 -610 0 0 {name=p4 lab=OUTN}
C {ipin.sym} -2800 -580 0 0 {name=p5 lab=VCMO}
C {ipin.sym} -2800 -550 0 0 {name=p6 lab=IBN}
C {ipin.sym} -2800 -520 0 0 {name=p7 lab=P1}
C {ipin.sym} -2800 -490 0 0 {name=p8 lab=P2}
C {iopin.sym} -2700 -460 0 0 {name=p9 lab=VDD}
C {iopin.sym} -2700 -430 0 0 {name=p10 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -2400 -800 0 0 {name=MB0 l=1u w=6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -2380 -830 0 0 {name=lMB0d lab=IBN}
C {lab_pin.sym} -2420 -800 0 0 {name=lMB0g lab=IBN}
C {lab_pin.sym} -2380 -770 0 0 {name=lMB0s lab=VSS}
C {lab_pin.sym} -2380 -800 0 0 {name=lMB0b lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -2140 -800 0 0 {name=MB1 l=1u w=6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -2120 -830 0 0 {name=lMB1d lab=VBP}
C {lab_pin.sym} -2160 -800 0 0 {name=lMB1g lab=IBN}
C {lab_pin.sym} -2120 -770 0 0 {name=lMB1s lab=VSS}
C {lab_pin.sym} -2120 -800 0 0 {name=lMB1b lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -2140 -950 0 0 {name=MB2 l=0.26u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -2120 -980 0 0 {name=lMB2s lab=VDD}
C {lab_pin.sym} -2160 -950 0 0 {name=lMB2g lab=VBP}
C {lab_pin.sym} -2120 -920 0 0 {name=lMB2d lab=VBP}
C {lab_pin.sym} -2120 -950 0 0 {name=lMB2b lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -1880 -800 0 0 {name=MB3 l=1u w=6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1860 -830 0 0 {name=lMB3d lab=VBPC}
C {lab_pin.sym} -1900 -800 0 0 {name=lMB3g lab=IBN}
C {lab_pin.sym} -1860 -770 0 0 {name=lMB3s lab=VSS}
C {lab_pin.sym} -1860 -800 0 0 {name=lMB3b lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -1880 -950 0 0 {name=MB4 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -1860 -980 0 0 {name=lMB4s lab=VDD}
C {lab_pin.sym} -1900 -950 0 0 {name=lMB4g lab=VBPC}
C {lab_pin.sym} -1860 -920 0 0 {name=lMB4d lab=VBPC}
C {lab_pin.sym} -1860 -950 0 0 {name=lMB4b lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -1620 -950 0 0 {name=MB5 l=0.26u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -1600 -980 0 0 {name=lMB5s lab=VDD}
C {lab_pin.sym} -1640 -950 0 0 {name=lMB5g lab=VBP}
C {lab_pin.sym} -1600 -920 0 0 {name=lMB5d lab=VBNC}
C {lab_pin.sym} -1600 -950 0 0 {name=lMB5b lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -1620 -800 0 0 {name=MB6 l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1600 -830 0 0 {name=lMB6d lab=VBNC}
C {lab_pin.sym} -1640 -800 0 0 {name=lMB6g lab=VBNC}
C {lab_pin.sym} -1600 -770 0 0 {name=lMB6s lab=VSS}
C {lab_pin.sym} -1600 -800 0 0 {name=lMB6b lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -1360 -800 0 0 {name=MB7 l=1u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1340 -830 0 0 {name=lMB7d lab=VXR}
C {lab_pin.sym} -1380 -800 0 0 {name=lMB7g lab=IBN}
C {lab_pin.sym} -1340 -770 0 0 {name=lMB7s lab=VSS}
C {lab_pin.sym} -1340 -800 0 0 {name=lMB7b lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -1360 -950 0 0 {name=MB8 l=0.26u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -1340 -980 0 0 {name=lMB8s lab=VDD}
C {lab_pin.sym} -1380 -950 0 0 {name=lMB8g lab=VXR}
C {lab_pin.sym} -1340 -920 0 0 {name=lMB8d lab=VXR}
C {lab_pin.sym} -1340 -950 0 0 {name=lMB8b lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -1100 -800 0 0 {name=MI1N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1080 -830 0 0 {name=lMI1Nd lab=P1B}
C {lab_pin.sym} -1120 -800 0 0 {name=lMI1Ng lab=P1}
C {lab_pin.sym} -1080 -770 0 0 {name=lMI1Ns lab=VSS}
C {lab_pin.sym} -1080 -800 0 0 {name=lMI1Nb lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -1100 -950 0 0 {name=MI1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -1080 -980 0 0 {name=lMI1Ps lab=VDD}
C {lab_pin.sym} -1120 -950 0 0 {name=lMI1Pg lab=P1}
C {lab_pin.sym} -1080 -920 0 0 {name=lMI1Pd lab=P1B}
C {lab_pin.sym} -1080 -950 0 0 {name=lMI1Pb lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -840 -800 0 0 {name=MI2N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -820 -830 0 0 {name=lMI2Nd lab=P2B}
C {lab_pin.sym} -860 -800 0 0 {name=lMI2Ng lab=P2}
C {lab_pin.sym} -820 -770 0 0 {name=lMI2Ns lab=VSS}
C {lab_pin.sym} -820 -800 0 0 {name=lMI2Nb lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -840 -950 0 0 {name=MI2P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -820 -980 0 0 {name=lMI2Ps lab=VDD}
C {lab_pin.sym} -860 -950 0 0 {name=lMI2Pg lab=P2}
C {lab_pin.sym} -820 -920 0 0 {name=lMI2Pd lab=P2B}
C {lab_pin.sym} -820 -950 0 0 {name=lMI2Pb lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -580 -950 0 0 {name=MR6 l=0.26u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -560 -980 0 0 {name=lMR6s lab=VDD}
C {lab_pin.sym} -600 -950 0 0 {name=lMR6g lab=VXR}
C {lab_pin.sym} -560 -920 0 0 {name=lMR6d lab=VB7}
C {lab_pin.sym} -560 -950 0 0 {name=lMR6b lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -580 -800 0 0 {name=MR7C l=0.26u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -560 -830 0 0 {name=lMR7Cd lab=VB7}
C {lab_pin.sym} -600 -800 0 0 {name=lMR7Cg lab=VBNC}
C {lab_pin.sym} -560 -770 0 0 {name=lMR7Cs lab=HR}
C {lab_pin.sym} -560 -800 0 0 {name=lMR7Cb lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -580 -650 0 0 {name=MR7 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -560 -680 0 0 {name=lMR7d lab=HR}
C {lab_pin.sym} -600 -650 0 0 {name=lMR7g lab=VB7}
C {lab_pin.sym} -560 -620 0 0 {name=lMR7s lab=VSS}
C {lab_pin.sym} -560 -650 0 0 {name=lMR7b lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -320 -1050 0 0 {name=MR4 l=0.26u w=4.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -300 -1080 0 0 {name=lMR4s lab=VDD}
C {lab_pin.sym} -340 -1050 0 0 {name=lMR4g lab=VBP}
C {lab_pin.sym} -300 -1020 0 0 {name=lMR4d lab=FR}
C {lab_pin.sym} -300 -1050 0 0 {name=lMR4b lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -320 -900 0 0 {name=MR2 l=0.26u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -300 -930 0 0 {name=lMR2s lab=FR}
C {lab_pin.sym} -340 -900 0 0 {name=lMR2g lab=VBPC}
C {lab_pin.sym} -300 -870 0 0 {name=lMR2d lab=XR}
C {lab_pin.sym} -300 -900 0 0 {name=lMR2b lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -320 -750 0 0 {name=MR5 l=0.26u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -300 -780 0 0 {name=lMR5d lab=XR}
C {lab_pin.sym} -340 -750 0 0 {name=lMR5g lab=VBNC}
C {lab_pin.sym} -300 -720 0 0 {name=lMR5s lab=GR}
C {lab_pin.sym} -300 -750 0 0 {name=lMR5b lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -320 -600 0 0 {name=MR8 l=0.5u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -300 -630 0 0 {name=lMR8d lab=GR}
C {lab_pin.sym} -340 -600 0 0 {name=lMR8g lab=XR}
C {lab_pin.sym} -300 -570 0 0 {name=lMR8s lab=VSS}
C {lab_pin.sym} -300 -600 0 0 {name=lMR8b lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -60 -900 0 0 {name=MR1C l=0.26u w=1.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -40 -930 0 0 {name=lMR1Cd lab=FR}
C {lab_pin.sym} -80 -900 0 0 {name=lMR1Cg lab=VBNC}
C {lab_pin.sym} -40 -870 0 0 {name=lMR1Cs lab=TR}
C {lab_pin.sym} -40 -900 0 0 {name=lMR1Cb lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -60 -750 0 0 {name=MR1 l=1u w=4.2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -40 -780 0 0 {name=lMR1d lab=TR}
C {lab_pin.sym} -80 -750 0 0 {name=lMR1g lab=IBN}
C {lab_pin.sym} -40 -720 0 0 {name=lMR1s lab=VSS}
C {lab_pin.sym} -40 -750 0 0 {name=lMR1b lab=VSS}
T {Stage 1. M0: 42 units, 129 uA tail at tt; MTC cascodes it (tail Vds 0.21 V; 0.14 V at ss_cold): without it the tail
conductance fed the summing-node CM into the high-impedance X nodes, a positive CM loop as strong as the stage-1 CMFB.
M1: 24u/0.5u, 65 uA, gm1 = 1.0 mS (gm/Id 16). M4: 44u/0.26u, 113 uA at Vsd = 0.2 V; the short L keeps the fold node F
light. M2: 24u/0.26u PMOS cascodes, M5: 8u/0.26u NMOS cascodes, M8: 12u/0.5u sinks under the stage-1 CMFB (VC1), 49 uA.
Stage-1 gain 45 dB at tt (X sees the cascoded M8 and M2 stacks); stage 2 adds 20 dB.} 300 -700 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -400 0 0 {name=M4A l=0.26u w=44u ng=13 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -430 0 0 {name=lM4As lab=VDD}
C {lab_pin.sym} 280 -400 0 0 {name=lM4Ag lab=VBP}
C {lab_pin.sym} 320 -370 0 0 {name=lM4Ad lab=FA}
C {lab_pin.sym} 320 -400 0 0 {name=lM4Ab lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -400 0 0 {name=M4B l=0.26u w=44u ng=13 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -430 0 0 {name=lM4Bs lab=VDD}
C {lab_pin.sym} 780 -400 0 0 {name=lM4Bg lab=VBP}
C {lab_pin.sym} 820 -370 0 0 {name=lM4Bd lab=FB}
C {lab_pin.sym} 820 -400 0 0 {name=lM4Bb lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -250 0 0 {name=M2A l=0.26u w=24u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -280 0 0 {name=lM2As lab=FA}
C {lab_pin.sym} 280 -250 0 0 {name=lM2Ag lab=VBPC}
C {lab_pin.sym} 320 -220 0 0 {name=lM2Ad lab=XA}
C {lab_pin.sym} 320 -250 0 0 {name=lM2Ab lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -250 0 0 {name=M2B l=0.26u w=24u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -280 0 0 {name=lM2Bs lab=FB}
C {lab_pin.sym} 780 -250 0 0 {name=lM2Bg lab=VBPC}
C {lab_pin.sym} 820 -220 0 0 {name=lM2Bd lab=XB}
C {lab_pin.sym} 820 -250 0 0 {name=lM2Bb lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 550 -250 0 0 {name=M1A l=0.5u w=24u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 570 -280 0 0 {name=lM1Ad lab=FA}
C {lab_pin.sym} 530 -250 0 0 {name=lM1Ag lab=INP}
C {lab_pin.sym} 570 -220 0 0 {name=lM1As lab=S}
C {lab_pin.sym} 570 -250 0 0 {name=lM1Ab lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1050 -250 0 0 {name=M1B l=0.5u w=24u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1070 -280 0 0 {name=lM1Bd lab=FB}
C {lab_pin.sym} 1030 -250 0 0 {name=lM1Bg lab=INN}
C {lab_pin.sym} 1070 -220 0 0 {name=lM1Bs lab=S}
C {lab_pin.sym} 1070 -250 0 0 {name=lM1Bb lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 550 -50 0 0 {name=MTC l=0.26u w=34u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 570 -80 0 0 {name=lMTCd lab=S}
C {lab_pin.sym} 530 -50 0 0 {name=lMTCg lab=VBNC}
C {lab_pin.sym} 570 -20 0 0 {name=lMTCs lab=T}
C {lab_pin.sym} 570 -50 0 0 {name=lMTCb lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 550 150 0 0 {name=M0 l=1u w=84u ng=42 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 570 120 0 0 {name=lM0d lab=T}
C {lab_pin.sym} 530 150 0 0 {name=lM0g lab=IBN}
C {lab_pin.sym} 570 180 0 0 {name=lM0s lab=VSS}
C {lab_pin.sym} 570 150 0 0 {name=lM0b lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -50 0 0 {name=M5A l=0.26u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -80 0 0 {name=lM5Ad lab=XA}
C {lab_pin.sym} 280 -50 0 0 {name=lM5Ag lab=VBNC}
C {lab_pin.sym} 320 -20 0 0 {name=lM5As lab=GA}
C {lab_pin.sym} 320 -50 0 0 {name=lM5Ab lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -50 0 0 {name=M5B l=0.26u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -80 0 0 {name=lM5Bd lab=XB}
C {lab_pin.sym} 780 -50 0 0 {name=lM5Bg lab=VBNC}
C {lab_pin.sym} 820 -20 0 0 {name=lM5Bs lab=GB}
C {lab_pin.sym} 820 -50 0 0 {name=lM5Bb lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 150 0 0 {name=M8A l=0.5u w=12u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 120 0 0 {name=lM8Ad lab=GA}
C {lab_pin.sym} 280 150 0 0 {name=lM8Ag lab=VC1}
C {lab_pin.sym} 320 180 0 0 {name=lM8As lab=VSS}
C {lab_pin.sym} 320 150 0 0 {name=lM8Ab lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 150 0 0 {name=M8B l=0.5u w=12u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 120 0 0 {name=lM8Bd lab=GB}
C {lab_pin.sym} 780 150 0 0 {name=lM8Bg lab=VC1}
C {lab_pin.sym} 820 180 0 0 {name=lM8Bs lab=VSS}
C {lab_pin.sym} 820 150 0 0 {name=lM8Bb lab=VSS}
T {Stage 2. M6: 40u/0.26u, 25 x the VXR replica: 270 uA a side at tt, gm6 = 2.3 mS. The Phi1 loop (feedback 0.9) crosses
at 250 MHz, where the feedback network's own switches already lag 20 deg; at 170 uA a side its margin fell by 6 deg.
M7: 50u/0.5u, all under the output CMFB (VC); 0.5u keeps the VC node light (Vdsat 0.12 V, saturated at the 0.14 V edge).
Cm = 440 fF (17.07 um square): GBW 270 MHz at tt, 206 MHz at ss_hot. Rz = MZ, an NMOS 3u/0.5u in triode between Cm's bottom plate
and the output, its gate ZG set by a replica: MZR (0.7u/0.5u, a diode) carries 15 uA (MPZ, 6u/0.26u off VBP, 1.5 x MB2) from ZG into
the same output, so MZ has MZR's gate-source voltage at every output level, and Rz = (beta_MZR/beta_MZ)/gm_MZR, about 0.23/gm_MZR: it
follows the mobility and threshold as gm does and not the supply. Rz at OUT = 0.25 V: 1.71 kOhm at tt, 1.59k ss_cold, 2.17k ss_hot,
1.86k ff_hot, 1.33k at ff 1.32 V -40 C; at the window's edge, 0.36 V, about 11% more at ss_cold and ss_hot, where MPZ has
0.1 V left. MZR's 15 uA into each output (M7 sinks it too) lifts the output common mode by 4-8 mV (settle bench). Gated from VDD instead, Rz fell to 0.93k at ff 1.32 V -40 C (Phi1 margin 53.4 deg there) and rose to 2.6k at ss_hot
(docs/notes/ota-phi1-rz-supply.md). At 6u, with half the overdrive, MZ settled the first stage more slowly at ss_hot. Rz above
about 2.2k (tt) pulls the Phi1 crossover out faster than its zero adds phase (the margin falls by 12 deg from 2.0k to 2.7k at tt).
A poly resistor here stopped the modulator run on 'timestep too small' (docs/notes/modulator-timestep-too-small.md). L = 0.5u, not
0.13u: at the same W/L the short device's higher threshold gave 2.6 times the Rz at ss_cold; MZR has MZ's length so that their
thresholds match.} 1400 -700 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -400 0 0 {name=M6A l=0.26u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -430 0 0 {name=lM6As lab=VDD}
C {lab_pin.sym} 1380 -400 0 0 {name=lM6Ag lab=XA}
C {lab_pin.sym} 1420 -370 0 0 {name=lM6Ad lab=OUTP}
C {lab_pin.sym} 1420 -400 0 0 {name=lM6Ab lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 -400 0 0 {name=M6B l=0.26u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 -430 0 0 {name=lM6Bs lab=VDD}
C {lab_pin.sym} 1880 -400 0 0 {name=lM6Bg lab=XB}
C {lab_pin.sym} 1920 -370 0 0 {name=lM6Bd lab=OUTN}
C {lab_pin.sym} 1920 -400 0 0 {name=lM6Bb lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 150 0 0 {name=M7A l=0.5u w=50u ng=25 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 120 0 0 {name=lM7Ad lab=OUTP}
C {lab_pin.sym} 1380 150 0 0 {name=lM7Ag lab=VC}
C {lab_pin.sym} 1420 180 0 0 {name=lM7As lab=VSS}
C {lab_pin.sym} 1420 150 0 0 {name=lM7Ab lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 150 0 0 {name=M7B l=0.5u w=50u ng=25 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 120 0 0 {name=lM7Bd lab=OUTN}
C {lab_pin.sym} 1880 150 0 0 {name=lM7Bg lab=VC}
C {lab_pin.sym} 1920 180 0 0 {name=lM7Bs lab=VSS}
C {lab_pin.sym} 1920 150 0 0 {name=lM7Bb lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -250 0 0 {name=MPZA l=0.26u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 -280 0 0 {name=lMPZAs lab=VDD}
C {lab_pin.sym} 1680 -250 0 0 {name=lMPZAg lab=VBP}
C {lab_pin.sym} 1720 -220 0 0 {name=lMPZAd lab=ZGA}
C {lab_pin.sym} 1720 -250 0 0 {name=lMPZAb lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 -150 0 0 {name=MZRA l=0.5u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 -180 0 0 {name=lMZRAd lab=ZGA}
C {lab_pin.sym} 1680 -150 0 0 {name=lMZRAg lab=ZGA}
C {lab_pin.sym} 1720 -120 0 0 {name=lMZRAs lab=OUTP}
C {lab_pin.sym} 1720 -150 0 0 {name=lMZRAb lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1580 -250 0 0 {name=MZA l=0.5u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1600 -280 0 0 {name=lMZAd lab=ZA}
C {lab_pin.sym} 1560 -250 0 0 {name=lMZAg lab=ZGA}
C {lab_pin.sym} 1600 -220 0 0 {name=lMZAs lab=OUTP}
C {lab_pin.sym} 1600 -250 0 0 {name=lMZAb lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1600 -50 0 0 {name=CMA model=cap_cmim w=17.07e-6 l=17.07e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 -80 0 0 {name=lCMAt lab=XA}
C {lab_pin.sym} 1600 -20 0 0 {name=lCMAb lab=ZA}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 -250 0 0 {name=MPZB l=0.26u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 -280 0 0 {name=lMPZBs lab=VDD}
C {lab_pin.sym} 2180 -250 0 0 {name=lMPZBg lab=VBP}
C {lab_pin.sym} 2220 -220 0 0 {name=lMPZBd lab=ZGB}
C {lab_pin.sym} 2220 -250 0 0 {name=lMPZBb lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 -150 0 0 {name=MZRB l=0.5u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 -180 0 0 {name=lMZRBd lab=ZGB}
C {lab_pin.sym} 2180 -150 0 0 {name=lMZRBg lab=ZGB}
C {lab_pin.sym} 2220 -120 0 0 {name=lMZRBs lab=OUTN}
C {lab_pin.sym} 2220 -150 0 0 {name=lMZRBb lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 -250 0 0 {name=MZB l=0.5u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2100 -280 0 0 {name=lMZBd lab=ZB}
C {lab_pin.sym} 2060 -250 0 0 {name=lMZBg lab=ZGB}
C {lab_pin.sym} 2100 -220 0 0 {name=lMZBs lab=OUTN}
C {lab_pin.sym} 2100 -250 0 0 {name=lMZBb lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 2100 -50 0 0 {name=CMB model=cap_cmim w=17.07e-6 l=17.07e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2100 -80 0 0 {name=lCMBt lab=XB}
C {lab_pin.sym} 2100 -20 0 0 {name=lCMBb lab=ZB}
T {Output CMFB (Castello): CC 75 fF (7.02 um) from each output to VC, the M7 gates; CS 40 fF (5.11 um) charged to VB7 - VCMO
in P2 and put across CC in P1. Steady state: VCM(out) = VCMO + (VC - VB7), a few mV with the replica VB7. Top plates (c0) on the
VC side. 75/40 fF: the DM load on the output stays near 0.1 pF; the CM loop (gain 2-4, M7 gates 0.27 pF on VC) keeps a PM above 120 deg.
Switches: NMOS 0.5u/0.13u (every plate sits at 0.25-0.5 V; tens of kOhm are enough for 40 fF in a 26 ns phase).} 2500 -700 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 2500 -400 0 0 {name=CCA model=cap_cmim w=7.02e-6 l=7.02e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2500 -430 0 0 {name=lCCAt lab=VC}
C {lab_pin.sym} 2500 -370 0 0 {name=lCCAb lab=OUTP}
C {sg13g2_pr/cap_cmim.sym} 2700 -400 0 0 {name=CCB model=cap_cmim w=7.02e-6 l=7.02e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2700 -430 0 0 {name=lCCBt lab=VC}
C {lab_pin.sym} 2700 -370 0 0 {name=lCCBb lab=OUTN}
C {sg13g2_pr/cap_cmim.sym} 2500 -100 0 0 {name=CSA model=cap_cmim w=5.11e-6 l=5.11e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2500 -130 0 0 {name=lCSAt lab=TA}
C {lab_pin.sym} 2500 -70 0 0 {name=lCSAb lab=BA}
C {sg13g2_pr/cap_cmim.sym} 2700 -100 0 0 {name=CSB model=cap_cmim w=5.11e-6 l=5.11e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2700 -130 0 0 {name=lCSBt lab=TB}
C {lab_pin.sym} 2700 -70 0 0 {name=lCSBb lab=BB}
C {sg13g2_pr/sg13_lv_nmos.sym} 2950 -400 0 0 {name=S1A l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2970 -430 0 0 {name=lS1Ad lab=TA}
C {lab_pin.sym} 2930 -400 0 0 {name=lS1Ag lab=P2}
C {lab_pin.sym} 2970 -370 0 0 {name=lS1As lab=VB7}
C {lab_pin.sym} 2970 -400 0 0 {name=lS1Ab lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2950 -250 0 0 {name=S2A l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2970 -280 0 0 {name=lS2Ad lab=TA}
C {lab_pin.sym} 2930 -250 0 0 {name=lS2Ag lab=P1}
C {lab_pin.sym} 2970 -220 0 0 {name=lS2As lab=VC}
C {lab_pin.sym} 2970 -250 0 0 {name=lS2Ab lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2950 -100 0 0 {name=S3A l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2970 -130 0 0 {name=lS3Ad lab=BA}
C {lab_pin.sym} 2930 -100 0 0 {name=lS3Ag lab=P2}
C {lab_pin.sym} 2970 -70 0 0 {name=lS3As lab=VCMO}
C {lab_pin.sym} 2970 -100 0 0 {name=lS3Ab lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2950 50 0 0 {name=S4A l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2970 20 0 0 {name=lS4Ad lab=BA}
C {lab_pin.sym} 2930 50 0 0 {name=lS4Ag lab=P1}
C {lab_pin.sym} 2970 80 0 0 {name=lS4As lab=OUTP}
C {lab_pin.sym} 2970 50 0 0 {name=lS4Ab lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 -400 0 0 {name=S1B l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 -430 0 0 {name=lS1Bd lab=TB}
C {lab_pin.sym} 3180 -400 0 0 {name=lS1Bg lab=P2}
C {lab_pin.sym} 3220 -370 0 0 {name=lS1Bs lab=VB7}
C {lab_pin.sym} 3220 -400 0 0 {name=lS1Bb lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 -250 0 0 {name=S2B l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 -280 0 0 {name=lS2Bd lab=TB}
C {lab_pin.sym} 3180 -250 0 0 {name=lS2Bg lab=P1}
C {lab_pin.sym} 3220 -220 0 0 {name=lS2Bs lab=VC}
C {lab_pin.sym} 3220 -250 0 0 {name=lS2Bb lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 -100 0 0 {name=S3B l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 -130 0 0 {name=lS3Bd lab=BB}
C {lab_pin.sym} 3180 -100 0 0 {name=lS3Bg lab=P2}
C {lab_pin.sym} 3220 -70 0 0 {name=lS3Bs lab=VCMO}
C {lab_pin.sym} 3220 -100 0 0 {name=lS3Bb lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 50 0 0 {name=S4B l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 20 0 0 {name=lS4Bd lab=BB}
C {lab_pin.sym} 3180 50 0 0 {name=lS4Bg lab=P1}
C {lab_pin.sym} 3220 80 0 0 {name=lS4Bs lab=OUTN}
C {lab_pin.sym} 3220 50 0 0 {name=lS4Bb lab=VSS}
T {Stage-1 CMFB (Castello on the X nodes): CC1 20 fF (3.60 um) from XA, XB to VC1, the M8 gates; CS1 10 fF (2.53 um) charged to
XR - VXR in P2, across CC1 in P1: VCM(X) = VXR + (VC1 - XR), so M6 runs at 25 x the VXR replica current. Small capacitors:
X carries the Miller node's DM load (CC1 + CS1 = 30 fF of about 130 fF). X-side switches are transmission gates (NMOS 0.5u,
PMOS 1u, P1B/P2B from MI1/MI2): X sits at 0.44 V (ss, 1.08 V, -40 C) to 0.81 V (ff, 1.32 V), across the NMOS/PMOS windows.} 3500 -700 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 3500 -400 0 0 {name=CC1A model=cap_cmim w=3.60e-6 l=3.60e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3500 -430 0 0 {name=lCC1At lab=VC1}
C {lab_pin.sym} 3500 -370 0 0 {name=lCC1Ab lab=XA}
C {sg13g2_pr/cap_cmim.sym} 3700 -400 0 0 {name=CC1B model=cap_cmim w=3.60e-6 l=3.60e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3700 -430 0 0 {name=lCC1Bt lab=VC1}
C {lab_pin.sym} 3700 -370 0 0 {name=lCC1Bb lab=XB}
C {sg13g2_pr/cap_cmim.sym} 3500 -100 0 0 {name=CS1A model=cap_cmim w=2.53e-6 l=2.53e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3500 -130 0 0 {name=lCS1At lab=UA}
C {lab_pin.sym} 3500 -70 0 0 {name=lCS1Ab lab=WA}
C {sg13g2_pr/cap_cmim.sym} 3700 -100 0 0 {name=CS1B model=cap_cmim w=2.53e-6 l=2.53e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3700 -130 0 0 {name=lCS1Bt lab=UB}
C {lab_pin.sym} 3700 -70 0 0 {name=lCS1Bb lab=WB}
C {sg13g2_pr/sg13_lv_nmos.sym} 3950 -400 0 0 {name=S5A l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3970 -430 0 0 {name=lS5Ad lab=UA}
C {lab_pin.sym} 3930 -400 0 0 {name=lS5Ag lab=P2}
C {lab_pin.sym} 3970 -370 0 0 {name=lS5As lab=XR}
C {lab_pin.sym} 3970 -400 0 0 {name=lS5Ab lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3950 -250 0 0 {name=S6A l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3970 -280 0 0 {name=lS6Ad lab=UA}
C {lab_pin.sym} 3930 -250 0 0 {name=lS6Ag lab=P1}
C {lab_pin.sym} 3970 -220 0 0 {name=lS6As lab=VC1}
C {lab_pin.sym} 3970 -250 0 0 {name=lS6Ab lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3950 -100 0 0 {name=S7AN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3970 -130 0 0 {name=lS7ANd lab=WA}
C {lab_pin.sym} 3930 -100 0 0 {name=lS7ANg lab=P2}
C {lab_pin.sym} 3970 -70 0 0 {name=lS7ANs lab=VXR}
C {lab_pin.sym} 3970 -100 0 0 {name=lS7ANb lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 -100 0 0 {name=S7AP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4220 -130 0 0 {name=lS7APs lab=WA}
C {lab_pin.sym} 4180 -100 0 0 {name=lS7APg lab=P2B}
C {lab_pin.sym} 4220 -70 0 0 {name=lS7APd lab=VXR}
C {lab_pin.sym} 4220 -100 0 0 {name=lS7APb lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3950 50 0 0 {name=S8AN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3970 20 0 0 {name=lS8ANd lab=WA}
C {lab_pin.sym} 3930 50 0 0 {name=lS8ANg lab=P1}
C {lab_pin.sym} 3970 80 0 0 {name=lS8ANs lab=XA}
C {lab_pin.sym} 3970 50 0 0 {name=lS8ANb lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 50 0 0 {name=S8AP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4220 20 0 0 {name=lS8APs lab=WA}
C {lab_pin.sym} 4180 50 0 0 {name=lS8APg lab=P1B}
C {lab_pin.sym} 4220 80 0 0 {name=lS8APd lab=XA}
C {lab_pin.sym} 4220 50 0 0 {name=lS8APb lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 4450 -400 0 0 {name=S5B l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4470 -430 0 0 {name=lS5Bd lab=UB}
C {lab_pin.sym} 4430 -400 0 0 {name=lS5Bg lab=P2}
C {lab_pin.sym} 4470 -370 0 0 {name=lS5Bs lab=XR}
C {lab_pin.sym} 4470 -400 0 0 {name=lS5Bb lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 4450 -250 0 0 {name=S6B l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4470 -280 0 0 {name=lS6Bd lab=UB}
C {lab_pin.sym} 4430 -250 0 0 {name=lS6Bg lab=P1}
C {lab_pin.sym} 4470 -220 0 0 {name=lS6Bs lab=VC1}
C {lab_pin.sym} 4470 -250 0 0 {name=lS6Bb lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 4450 -100 0 0 {name=S7BN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4470 -130 0 0 {name=lS7BNd lab=WB}
C {lab_pin.sym} 4430 -100 0 0 {name=lS7BNg lab=P2}
C {lab_pin.sym} 4470 -70 0 0 {name=lS7BNs lab=VXR}
C {lab_pin.sym} 4470 -100 0 0 {name=lS7BNb lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 4700 -100 0 0 {name=S7BP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4720 -130 0 0 {name=lS7BPs lab=WB}
C {lab_pin.sym} 4680 -100 0 0 {name=lS7BPg lab=P2B}
C {lab_pin.sym} 4720 -70 0 0 {name=lS7BPd lab=VXR}
C {lab_pin.sym} 4720 -100 0 0 {name=lS7BPb lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 4450 50 0 0 {name=S8BN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4470 20 0 0 {name=lS8BNd lab=WB}
C {lab_pin.sym} 4430 50 0 0 {name=lS8BNg lab=P1}
C {lab_pin.sym} 4470 80 0 0 {name=lS8BNs lab=XB}
C {lab_pin.sym} 4470 50 0 0 {name=lS8BNb lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 4700 50 0 0 {name=S8BP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4720 20 0 0 {name=lS8BPs lab=WB}
C {lab_pin.sym} 4680 50 0 0 {name=lS8BPg lab=P1B}
C {lab_pin.sym} 4720 80 0 0 {name=lS8BPd lab=XB}
C {lab_pin.sym} 4720 50 0 0 {name=lS8BPb lab=VDD}
