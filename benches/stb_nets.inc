* Baciq ota_stb networks: the two OTAs' switched-capacitor networks as built, their reference sources and the DC
* servos, shared by benches/ota_stb.sp (loop gain in both phases) and benches/model_net.sp (the model's closed-loop
* response and noise). Each including deck gives the OTAs, the bias and the supplies; the header of ota_stb.sp
* says how the networks and servos are used.

* each network has its own reference sources, so that the four loops, injected in the same sweep, share no
* reference node (only the bias block and the switch-control supply VDD are common)
.subckt stb_refs VCMX VCMO VCMI VREFP VREFN
VCMX vcmx_s 0 0.8
RCMX vcmx_s VCMX 10
VCMO vcmo_s 0 0.25
RCMO vcmo_s VCMO 10
VCMI vcmi_s 0 0.2
RCMI vcmi_s VCMI 10
VRP vrefp_s 0 0.8
RRP vrefp_s VREFP 10
VRN vrefn_s 0 0.4
RRN vrefn_s VREFN 10
.ends

* OTA1 network, one side, with the capacitors and switches as built (spice/baciq_fe.spice, baciq_stage.spice,
* baciq_be.spice): Cf1 2.78 pF (43.0 um) from the output (m=12 switch) to the summing node (m=16 switch), closed in
* both phases (Phi2: feedback capacitor; Phi1: holding capacitor). In Phi2 the summing node also takes the transfer
* capacitor 2.78 pF (m=16 on the summing side, m=12 to VCMO), the input capacitor 0.5 pF (17.95 um; m=8 multiplexer
* switch, far plate at VCMI via m=4) and the DAC1 capacitor 0.323 pF (14.62 um; m=4 on the summing side, m=2 to
* VREFN or VREFP); in Phi1 those switches are open and leave their junctions. In Phi1 the output charges the stage-2
* sampling capacitor 0.352 pF (15.27 um, m=4 switch, far plate at VCMX). The other pair's reset switch (m=4, open)
* hangs on the output. Wiring: 50 fF on each summing node, 100 fF on each output (estimated wire loads).
.subckt stb_net1 OP ON SA SB E2 E2B E1 E1B VDD VCMX VCMO VCMI VREFP VREFN
XOSA OP FA1 VDD 0 VDD 0 baciq_tg m=12
XCFA FA1 FA2 cap_cmim w=43.0e-6 l=43.0e-6 m=1
XSSA FA2 SA VDD 0 VDD 0 baciq_tg m=16
XTSA SA TA1 E2 E2B VDD 0 baciq_tg m=16
XCTA TA1 TA2 cap_cmim w=43.0e-6 l=43.0e-6 m=1
XTFA TA2 VCMO VDD 0 VDD 0 baciq_tg m=12
XISA SA IA1 E2 E2B VDD 0 baciq_tg m=8
XCIA IA1 IA2 cap_cmim w=17.95e-6 l=17.95e-6 m=1
XIFA IA2 VCMI VDD 0 VDD 0 baciq_tg m=4
XDSA SA DA1 E2 E2B VDD 0 baciq_tg m=4
XCDA DA1 DA2 cap_cmim w=14.62e-6 l=14.62e-6 m=1
XDFA DA2 VREFN VDD 0 VDD 0 baciq_tg m=2
XSMA OP MA1 E1 E1B VDD 0 baciq_tg m=4
XCSA MA1 VCMX cap_cmim w=15.27e-6 l=15.27e-6 m=1
XRSA OP VCMO 0 VDD VDD 0 baciq_tg m=4
CWSA SA 0 50f
CWOA OP 0 100f
XOSB ON FB1 VDD 0 VDD 0 baciq_tg m=12
XCFB FB1 FB2 cap_cmim w=43.0e-6 l=43.0e-6 m=1
XSSB FB2 SB VDD 0 VDD 0 baciq_tg m=16
XTSB SB TB1 E2 E2B VDD 0 baciq_tg m=16
XCTB TB1 TB2 cap_cmim w=43.0e-6 l=43.0e-6 m=1
XTFB TB2 VCMO VDD 0 VDD 0 baciq_tg m=12
XISB SB IB1 E2 E2B VDD 0 baciq_tg m=8
XCIB IB1 IB2 cap_cmim w=17.95e-6 l=17.95e-6 m=1
XIFB IB2 VCMI VDD 0 VDD 0 baciq_tg m=4
XDSB SB DB1 E2 E2B VDD 0 baciq_tg m=4
XCDB DB1 DB2 cap_cmim w=14.62e-6 l=14.62e-6 m=1
XDFB DB2 VREFP VDD 0 VDD 0 baciq_tg m=2
XSMB ON MB1 E1 E1B VDD 0 baciq_tg m=4
XCSB MB1 VCMX cap_cmim w=15.27e-6 l=15.27e-6 m=1
XRSB ON VCMO 0 VDD VDD 0 baciq_tg m=4
CWSB SB 0 50f
CWOB ON 0 100f
.ends

* OTA2 network, one side, as built (spice/baciq_be.spice with baciq_stage.spice): Cf2 0.5 pF (m=6 output side, m=8
* summing side), closed in both phases. In Phi2 the summing node takes the transfer capacitor 0.5 pF (m=8, far plate
* to VCMO via m=6), the sampling capacitor C_a2 0.352 pF (15.27 um; m=4, far plate at VCMO via m=4) and the DAC2
* capacitor 82 fF (7.34 um; m=2, far plate at VREFN or VREFP via m=1). Wiring 20 fF on each summing node, 30 fF on
* each output; the comparator's input is 54 fF on each output (its decided state, the larger of its two: baciq_cmp,
* .ac at tt, schematic, 2026-12-20; 19 fF in reset).
.subckt stb_net2 OP ON SA SB E2 E2B E1 E1B VDD VCMX VCMO VCMI VREFP VREFN
XOSA OP FA1 VDD 0 VDD 0 baciq_tg m=6
XCFA FA1 FA2 cap_cmim w=18.2e-6 l=18.2e-6 m=1
XSSA FA2 SA VDD 0 VDD 0 baciq_tg m=8
XTSA SA TA1 E2 E2B VDD 0 baciq_tg m=8
XCTA TA1 TA2 cap_cmim w=18.2e-6 l=18.2e-6 m=1
XTFA TA2 VCMO VDD 0 VDD 0 baciq_tg m=6
XISA SA IA1 E2 E2B VDD 0 baciq_tg m=4
XCIA IA1 IA2 cap_cmim w=15.27e-6 l=15.27e-6 m=1
XIFA IA2 VCMO VDD 0 VDD 0 baciq_tg m=4
XDSA SA DA1 E2 E2B VDD 0 baciq_tg m=2
XCDA DA1 DA2 cap_cmim w=7.34e-6 l=7.34e-6 m=1
XDFA DA2 VREFN VDD 0 VDD 0 baciq_tg m=1
CWSA SA 0 20f
CWOA OP 0 30f
CCPA OP 0 54f
XOSB ON FB1 VDD 0 VDD 0 baciq_tg m=6
XCFB FB1 FB2 cap_cmim w=18.2e-6 l=18.2e-6 m=1
XSSB FB2 SB VDD 0 VDD 0 baciq_tg m=8
XTSB SB TB1 E2 E2B VDD 0 baciq_tg m=8
XCTB TB1 TB2 cap_cmim w=18.2e-6 l=18.2e-6 m=1
XTFB TB2 VCMO VDD 0 VDD 0 baciq_tg m=6
XISB SB IB1 E2 E2B VDD 0 baciq_tg m=4
XCIB IB1 IB2 cap_cmim w=15.27e-6 l=15.27e-6 m=1
XIFB IB2 VCMO VDD 0 VDD 0 baciq_tg m=4
XDSB SB DB1 E2 E2B VDD 0 baciq_tg m=2
XCDB DB1 DB2 cap_cmim w=7.34e-6 l=7.34e-6 m=1
XDFB DB2 VREFP VDD 0 VDD 0 baciq_tg m=1
CWSB SB 0 20f
CWOB ON 0 30f
CCPB ON 0 54f
.ends

* ---- DC servos (see the header): DM and summing nodes, output CMFB charge state, stage-1 CMFB charge state
.subckt stb_servo SP SN OP ON VCMX VODT VCMO VC VB7 VC1 XR XA XB VXR
ESP esp 0 vol='V(VCMX) - 0.5*(V(OP)-V(ON)-V(VODT))'
RSPF esp espf 1meg
CSPF espf 0 1u
RSPS espf SP 10meg
ESN esn 0 vol='V(VCMX) + 0.5*(V(OP)-V(ON)-V(VODT))'
RSNF esn esnf 1meg
CSNF esnf 0 1u
RSNS esnf SN 10meg
ESC esc 0 vol='V(VB7) + 0.5*(V(OP)+V(ON)) - V(VCMO)'
RSCF esc escf 1meg
CSCF escf 0 1u
RSCS escf VC 10meg
ES1 es1 0 vol='V(XR) + 0.5*(V(XA)+V(XB)) - V(VXR)'
RS1F es1 es1f 1meg
CS1F es1f 0 1u
RS1S es1f VC1 10meg
.ends
