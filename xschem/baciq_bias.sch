v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {baciq_bias: four 10 uA currents out of BIAS into the OTAs' IBN pins, copied from the 10 uA bench current IBIAS
(which flows into the NMOS diode MN0; the IBIAS pin stays at one Vgs, 0.33-0.44 V over corners).
Wide-swing cascoded PMOS mirrors: MP0 takes its gate from the drain of its cascode MP0C (node E), so no stacked diode sits
between the rails (DR13: about 1.1 V at ss_cold). Every bias is fed forward from IBIAS: no self-biased loop, no start-up.} -900 -900 0 0 0.3 0.3 {}
T {MN0/MN1: 4u/2u, long for matching. MN1C (4u/0.5u) holds MN1's drain at the MN0 diode voltage: its gate VBNC comes from a
stacked replica (MNBB = MN0 at half current, MNBT = MN1C at half current), so Vds(MN1) tracks Vgs(MN0) at every corner
(an unmatched MN1 drain at E gave +8% at tt and +13% at ff). MN2/MPB: 5 uA into a narrow 1u/2u PMOS diode, VBPC = VDD - 0.8 V,
the cascode gates; MP0 drains then sit 0.2-0.3 V below VDD. MPB2: 5 uA into the VBNC stack.} -900 -720 0 0 0.25 0.25 {}
T {MP0..MP2B: 16u/1u (two 8u fingers), weak inversion, so that E = VDD - VSG stays 0.55 V at ss_cold, above NR + 0.1 V.
MPxC: 8u/0.5u cascodes. Outputs (hand run, OTA IBN diodes as loads): 10.0 uA at tt, 9.9 uA at ss_cold. 70 uA from VDD.} -900 -560 0 0 0.25 0.25 {}
C {ipin.sym} -900 -400 0 0 {name=p1 lab=IBIAS}
C {opin.sym} -800 -370 0 0 {name=p2 lab=IBN1A}
C {opin.sym} -800 -340 0 0 {name=p3 lab=IBN1B}
C {opin.sym} -800 -310 0 0 {name=p4 lab=IBN2A}
C {opin.sym} -800 -280 0 0 {name=p5 lab=IBN2B}
C {iopin.sym} -800 -250 0 0 {name=p6 lab=VDD}
C {iopin.sym} -800 -220 0 0 {name=p7 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -500 0 0 0 {name=MN0 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -480 -30 0 0 {name=lMN0d lab=IBIAS}
C {lab_pin.sym} -520 0 0 0 {name=lMN0g lab=IBIAS}
C {lab_pin.sym} -480 30 0 0 {name=lMN0s lab=VSS}
C {lab_pin.sym} -480 0 0 0 {name=lMN0b lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -250 0 0 0 {name=MN1 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -230 -30 0 0 {name=lMN1d lab=NR}
C {lab_pin.sym} -270 0 0 0 {name=lMN1g lab=IBIAS}
C {lab_pin.sym} -230 30 0 0 {name=lMN1s lab=VSS}
C {lab_pin.sym} -230 0 0 0 {name=lMN1b lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -250 -150 0 0 {name=MN1C l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -230 -180 0 0 {name=lMN1Cd lab=E}
C {lab_pin.sym} -270 -150 0 0 {name=lMN1Cg lab=VBNC}
C {lab_pin.sym} -230 -120 0 0 {name=lMN1Cs lab=NR}
C {lab_pin.sym} -230 -150 0 0 {name=lMN1Cb lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -250 -450 0 0 {name=MP0 l=1u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -230 -480 0 0 {name=lMP0s lab=VDD}
C {lab_pin.sym} -270 -450 0 0 {name=lMP0g lab=E}
C {lab_pin.sym} -230 -420 0 0 {name=lMP0d lab=PR}
C {lab_pin.sym} -230 -450 0 0 {name=lMP0b lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -250 -300 0 0 {name=MP0C l=0.5u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -230 -330 0 0 {name=lMP0Cs lab=PR}
C {lab_pin.sym} -270 -300 0 0 {name=lMP0Cg lab=VBPC}
C {lab_pin.sym} -230 -270 0 0 {name=lMP0Cd lab=E}
C {lab_pin.sym} -230 -300 0 0 {name=lMP0Cb lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN2 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=lMN2d lab=VBPC}
C {lab_pin.sym} -20 0 0 0 {name=lMN2g lab=IBIAS}
C {lab_pin.sym} 20 30 0 0 {name=lMN2s lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=lMN2b lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -450 0 0 {name=MPB l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -480 0 0 {name=lMPBs lab=VDD}
C {lab_pin.sym} -20 -450 0 0 {name=lMPBg lab=VBPC}
C {lab_pin.sym} 20 -420 0 0 {name=lMPBd lab=VBPC}
C {lab_pin.sym} 20 -450 0 0 {name=lMPBb lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 -450 0 0 {name=MPB2 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 270 -480 0 0 {name=lMPB2s lab=VDD}
C {lab_pin.sym} 230 -450 0 0 {name=lMPB2g lab=VBPC}
C {lab_pin.sym} 270 -420 0 0 {name=lMPB2d lab=VBNC}
C {lab_pin.sym} 270 -450 0 0 {name=lMPB2b lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 -150 0 0 {name=MNBT l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 270 -180 0 0 {name=lMNBTd lab=VBNC}
C {lab_pin.sym} 230 -150 0 0 {name=lMNBTg lab=VBNC}
C {lab_pin.sym} 270 -120 0 0 {name=lMNBTs lab=NB}
C {lab_pin.sym} 270 -150 0 0 {name=lMNBTb lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 0 0 0 {name=MNBB l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 270 -30 0 0 {name=lMNBBd lab=NB}
C {lab_pin.sym} 230 0 0 0 {name=lMNBBg lab=NB}
C {lab_pin.sym} 270 30 0 0 {name=lMNBBs lab=VSS}
C {lab_pin.sym} 270 0 0 0 {name=lMNBBb lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -450 0 0 {name=MP1A l=1u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -480 0 0 {name=lMP1As lab=VDD}
C {lab_pin.sym} 480 -450 0 0 {name=lMP1Ag lab=E}
C {lab_pin.sym} 520 -420 0 0 {name=lMP1Ad lab=P1A}
C {lab_pin.sym} 520 -450 0 0 {name=lMP1Ab lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -300 0 0 {name=MP1AC l=0.5u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -330 0 0 {name=lMP1ACs lab=P1A}
C {lab_pin.sym} 480 -300 0 0 {name=lMP1ACg lab=VBPC}
C {lab_pin.sym} 520 -270 0 0 {name=lMP1ACd lab=IBN1A}
C {lab_pin.sym} 520 -300 0 0 {name=lMP1ACb lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 -450 0 0 {name=MP1B l=1u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 770 -480 0 0 {name=lMP1Bs lab=VDD}
C {lab_pin.sym} 730 -450 0 0 {name=lMP1Bg lab=E}
C {lab_pin.sym} 770 -420 0 0 {name=lMP1Bd lab=P1B}
C {lab_pin.sym} 770 -450 0 0 {name=lMP1Bb lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 -300 0 0 {name=MP1BC l=0.5u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 770 -330 0 0 {name=lMP1BCs lab=P1B}
C {lab_pin.sym} 730 -300 0 0 {name=lMP1BCg lab=VBPC}
C {lab_pin.sym} 770 -270 0 0 {name=lMP1BCd lab=IBN1B}
C {lab_pin.sym} 770 -300 0 0 {name=lMP1BCb lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -450 0 0 {name=MP2A l=1u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -480 0 0 {name=lMP2As lab=VDD}
C {lab_pin.sym} 980 -450 0 0 {name=lMP2Ag lab=E}
C {lab_pin.sym} 1020 -420 0 0 {name=lMP2Ad lab=P2A}
C {lab_pin.sym} 1020 -450 0 0 {name=lMP2Ab lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -300 0 0 {name=MP2AC l=0.5u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -330 0 0 {name=lMP2ACs lab=P2A}
C {lab_pin.sym} 980 -300 0 0 {name=lMP2ACg lab=VBPC}
C {lab_pin.sym} 1020 -270 0 0 {name=lMP2ACd lab=IBN2A}
C {lab_pin.sym} 1020 -300 0 0 {name=lMP2ACb lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1250 -450 0 0 {name=MP2B l=1u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1270 -480 0 0 {name=lMP2Bs lab=VDD}
C {lab_pin.sym} 1230 -450 0 0 {name=lMP2Bg lab=E}
C {lab_pin.sym} 1270 -420 0 0 {name=lMP2Bd lab=P2B}
C {lab_pin.sym} 1270 -450 0 0 {name=lMP2Bb lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1250 -300 0 0 {name=MP2BC l=0.5u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1270 -330 0 0 {name=lMP2BCs lab=P2B}
C {lab_pin.sym} 1230 -300 0 0 {name=lMP2BCg lab=VBPC}
C {lab_pin.sym} 1270 -270 0 0 {name=lMP2BCd lab=IBN2B}
C {lab_pin.sym} 1270 -300 0 0 {name=lMP2BCb lab=VDD}
