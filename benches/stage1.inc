* Baciq first-stage block bench circuit, included by benches/settle.sp and benches/cubic.sp: one half's stage 1 with
* its real loads. OTA1, the exchange network and DAC1 (spice/baciq_stage.spice), the input capacitor pair with its
* input switches on the summing nodes, the stage-2 sampling capacitors on the outputs, and the other
* multiplexer's switch on each summing node. Parameters: tx stretches every Phi2 (settle), nw is the number of
* warm-up periods, u is the differential DC input sampled in sample 0 (cubic). The including deck gives the .ic and
* the .control.

.param vdd=1.2
.param xmax=0.23 b1v=0.093
.param tx=0 u=0 nw=8
.param tper=62.5n

.include ../spice/baciq_stage.spice

VDD vdd 0 {vdd}
VCMI vcmisrc 0 0.2
RCMI vcmisrc vcmi 10
VCMX vcmxsrc 0 0.8
RCMX vcmxsrc vcmx 10
VCMO vcmosrc 0 0.25
RCMO vcmosrc vcmo 10
VREFP vrefpsrc 0 0.8
RREFP vrefpsrc vrefp 10
VREFN vrefnsrc 0 0.4
RREFN vrefnsrc vrefn 10
IBIAS 0 ibias 10u
XBIAS vdd 0 ibias ibn ibnx1 ibnx2 ibnx3 baciq_bias
* the bias outputs that this bench does not use go into diode-connected loads, as an OTA's IBN would
XDX1 ibnx1 ibnx1 0 0 sg13_lv_nmos w=2u l=1u
XDX2 ibnx2 ibnx2 0 0 sg13_lv_nmos w=2u l=1u
XDX3 ibnx3 ibnx3 0 0 sg13_lv_nmos w=2u l=1u

* ---- switch controls, each a bench source with 0.2 ns edges, in the order that the clock generator gives them.
* Phi1 of sample k: k*T + 0.5 ns to k*T + 30.75 ns (P1E falls 0.5 ns earlier); Phi2: k*T + 31.75 ns to k*T + 62 ns.
* Every Phi2 and what follows is delayed by tx each time it is stretched. First, for ts = nw clock periods, the
* phases run (so that the OTA's switched-capacitor CMFB settles) while C1 holds the initial state and C2 stays in
* reset; sample 0 of the steps starts at ts. The phases are a warm-up pulse train of nw pulses in series with the
* step samples' own PWL.
.param e=0.2n ts={nw*tper}
.param b0={ts+30.75n} e0={ts+30.25n} c0={ts+31.75n} d0={ts+62n+tx}
.param a1={ts+63n+tx} e1={ts+92.75n+tx} b1={ts+93.25n+tx} c1={ts+94.25n+tx} d1={ts+125n+2*tx}
.param a2={ts+125.5n+2*tx} e2={ts+155.25n+2*tx} b2={ts+155.75n+2*tx}
* P1: Phi1 of samples 0, 1, 2; P1E the same, ending 0.5 ns earlier
VP1W p1 p1s PULSE(0 {vdd} 0.5n {e} {e} 30.05n {tper} {nw})
VP1 p1s 0 PWL(0 0 {ts+0.5n} 0 {ts+0.5n+e} {vdd} {b0} {vdd} {b0+e} 0 {a1} 0 {a1+e} {vdd} {b1} {vdd} {b1+e} 0 {a2} 0 {a2+e} {vdd} {b2} {vdd} {b2+e} 0)
VP1BW p1b p1bs PULSE(0 {-vdd} 0.5n {e} {e} 30.05n {tper} {nw})
VP1B p1bs 0 PWL(0 {vdd} {ts+0.5n} {vdd} {ts+0.5n+e} 0 {b0} 0 {b0+e} {vdd} {a1} {vdd} {a1+e} 0 {b1} 0 {b1+e} {vdd} {a2} {vdd} {a2+e} 0 {b2} 0 {b2+e} {vdd})
VP1EW p1e p1es PULSE(0 {vdd} 0.5n {e} {e} 29.55n {tper} {nw})
VP1E p1es 0 PWL(0 0 {ts+0.5n} 0 {ts+0.5n+e} {vdd} {e0} {vdd} {e0+e} 0 {a1} 0 {a1+e} {vdd} {e1} {vdd} {e1+e} 0 {a2} 0 {a2+e} {vdd} {e2} {vdd} {e2+e} 0)
VP1EBW p1eb p1ebs PULSE(0 {-vdd} 0.5n {e} {e} 29.55n {tper} {nw})
VP1EB p1ebs 0 PWL(0 {vdd} {ts+0.5n} {vdd} {ts+0.5n+e} 0 {e0} 0 {e0+e} {vdd} {a1} {vdd} {a1+e} 0 {e1} 0 {e1+e} {vdd} {a2} {vdd} {a2+e} 0 {e2} 0 {e2+e} {vdd})
* P2: Phi2 of samples 0 and 1
VP2W p2 p2s PULSE(0 {vdd} 31.75n {e} {e} 30.05n {tper} {nw})
VP2 p2s 0 PWL(0 0 {c0} 0 {c0+e} {vdd} {d0} {vdd} {d0+e} 0 {c1} 0 {c1+e} {vdd} {d1} {vdd} {d1+e} 0)
VP2BW p2b p2bs PULSE(0 {-vdd} 31.75n {e} {e} 30.05n {tper} {nw})
VP2B p2bs 0 PWL(0 {vdd} {c0} {vdd} {c0+e} 0 {d0} 0 {d0+e} {vdd} {c1} {vdd} {c1+e} 0 {d1} 0 {d1+e} {vdd})
* H1 = O1 (sigma = -1, so no straight transfer): C1 holds until the end of sample 0's Phi1, and is the feedback
* capacitor from sample 1's Phi2 on (through the next Phi1: it is never broken between Phi2 and Phi1);
* H2 = O2: C2 from sample 0's Phi2 to the end of sample 1's Phi1
VH1 h1 0 PWL(0 {vdd} {b0} {vdd} {b0+e} 0 {c1} 0 {c1+e} {vdd})
VH1B h1b 0 PWL(0 0 {b0} 0 {b0+e} {vdd} {c1} {vdd} {c1+e} 0)
VH2 h2 0 PWL(0 0 {c0} 0 {c0+e} {vdd} {b1} {vdd} {b1+e} 0)
VH2B h2b 0 PWL(0 {vdd} {c0} {vdd} {c0+e} 0 {b1} 0 {b1+e} {vdd})
* V1: C1's output plate on VCMO while it transfers (Phi2 of sample 0) and while it is reset (Phi1 of sample 1)
VV1 v1 0 PWL(0 0 {c0} 0 {c0+e} {vdd} {d0} {vdd} {d0+e} 0 {a1} 0 {a1+e} {vdd} {b1} {vdd} {b1+e} 0)
VV1B v1b 0 PWL(0 {vdd} {c0} {vdd} {c0+e} 0 {d0} 0 {d0+e} {vdd} {a1} {vdd} {a1+e} 0 {b1} 0 {b1+e} {vdd})
* V2: C2 reset until the end of sample 0's Phi1 and in sample 2, transfer in Phi2 of sample 1
VV2 v2 0 PWL(0 {vdd} {b0} {vdd} {b0+e} 0 {c1} 0 {c1+e} {vdd} {d1} {vdd} {d1+e} 0 {a2} 0 {a2+e} {vdd} {b2} {vdd} {b2+e} 0)
VV2B v2b 0 PWL(0 0 {b0} 0 {b0+e} {vdd} {c1} {vdd} {c1+e} 0 {d1} 0 {d1+e} {vdd} {a2} {vdd} {a2+e} 0 {b2} 0 {b2+e} {vdd})
* RX1, RX2: the summing plates' reset to VCMX on the early phase (C1 in sample 1, C2 until sample 0's P1E falls and
* in sample 2)
VRX1 rx1 0 PWL(0 0 {a1} 0 {a1+e} {vdd} {e1} {vdd} {e1+e} 0)
VRX1B rx1b 0 PWL(0 {vdd} {a1} {vdd} {a1+e} 0 {e1} 0 {e1+e} {vdd})
VRX2 rx2 0 PWL(0 {vdd} {e0} {vdd} {e0+e} 0 {a2} 0 {a2+e} {vdd} {e2} {vdd} {e2+e} 0)
VRX2B rx2b 0 PWL(0 0 {e0} 0 {e0+e} {vdd} {a2} {vdd} {a2+e} 0 {e2} 0 {e2+e} {vdd})
* crossed transfers (sigma = -1): C1 in Phi2 of sample 0, C2 in Phi2 of sample 1
VX1 x1 0 PWL(0 0 {c0} 0 {c0+e} {vdd} {d0} {vdd} {d0+e} 0)
VX1B x1b 0 PWL(0 {vdd} {c0} {vdd} {c0+e} 0 {d0} 0 {d0+e} {vdd})
VX2 x2 0 PWL(0 0 {c1} 0 {c1+e} {vdd} {d1} {vdd} {d1+e} 0)
VX2B x2b 0 PWL(0 {vdd} {c1} {vdd} {c1+e} 0 {d1} 0 {d1+e} {vdd})
* DAC straight (+b1 with sigma = -1) in the Phi2 of both samples, never crossed
VDS ds 0 PWL(0 0 {c0} 0 {c0+e} {vdd} {d0} {vdd} {d0+e} 0 {c1} 0 {c1+e} {vdd} {d1} {vdd} {d1+e} 0)
VDSB dsb 0 PWL(0 {vdd} {c0} {vdd} {c0+e} 0 {d0} 0 {d0+e} {vdd} {c1} {vdd} {c1+e} 0 {d1} 0 {d1+e} {vdd})
* the input plates' switches: SMP in sample 0's Phi1, ICM otherwise (off from ts until sample 0's Phi2)
VSMP smp 0 PWL(0 0 {ts+0.5n} 0 {ts+0.5n+e} {vdd} {b0} {vdd} {b0+e} 0)
VSMPB smpb 0 PWL(0 {vdd} {ts+0.5n} {vdd} {ts+0.5n+e} 0 {b0} 0 {b0+e} {vdd})
VICM icm 0 PWL(0 {vdd} {ts} {vdd} {ts+e} 0 {c0} 0 {c0+e} {vdd})
VICMB icmb 0 PWL(0 0 {ts} 0 {ts+e} {vdd} {c0} {vdd} {c0+e} 0)
VON swon 0 {vdd}
VOFF swoff 0 0

* ---- one half's stage 1
XOTA vdd 0 sp sn op on vcmo ibn p1 p2 baciq_ota1
XST vdd 0 sp sn op on vcmx vcmo vrefp vrefn
+ p1 p1b p2 p2b p1e p1eb h1 h1b h2 h2b v1 v1b v2 v2b rx1 rx1b rx2 rx2b h1 h1b x1 x1b h2 h2b x2 x2b ds dsb swoff swon
+ baciq_stage cf_w=43.0 cd_w=14.62 mfs=16 mfo=12 mfr=4 mds=4 mdr=2 cws=10f
* input capacitors (inputs at VCMI: both input-side switches of the multiplexer closed), multiplexed into this half
XCip ip2 ip1 cap_cmim w=17.95u l=17.95u
XCin in2 in1 cap_cmim w=17.95u l=17.95u
* the input plates: on the input (SMP) in sample 0's Phi1 only, on VCMI (ICM) otherwise, as the multiplexed
* input capacitors are; the warm-up periods move no input charge. The input is a differential DC level u (0 in
* the settle bench, as in TEST = 11) from 200 Ohm a side, common mode VCMI.
XSip ip1 inp smp smpb vdd 0 baciq_tg m=4
XSin in1 inn smp smpb vdd 0 baciq_tg m=4
XMip ip1 vcmi icm icmb vdd 0 baciq_tg m=4
XMin in1 vcmi icm icmb vdd 0 baciq_tg m=4
VINP inpsrc 0 {0.2 + u/2}
VINN innsrc 0 {0.2 - u/2}
RINP inpsrc inp 200
RINN innsrc inn 200
XVip ip2 vcmx p1e p1eb vdd 0 baciq_tg m=8
XVin in2 vcmx p1e p1eb vdd 0 baciq_tg m=8
XAip ip2 sn p2 p2b vdd 0 baciq_tg m=8
XAin in2 sp p2 p2b vdd 0 baciq_tg m=8
* the Q pair's multiplexer switch of the other role also hangs on each summing node (open here)
XCqp qp2 vcmx cap_cmim w=17.95u l=17.95u
XCqn qn2 vcmx cap_cmim w=17.95u l=17.95u
XBqp qp2 sp swoff swon vdd 0 baciq_tg m=8
XBqn qn2 sn swoff swon vdd 0 baciq_tg m=8
* the stage-2 sampling capacitors load the outputs in Phi1
XCap ap2 ap1 cap_cmim w=15.27u l=15.27u
XCan an2 an1 cap_cmim w=15.27u l=15.27u
XTapo ap1 op p1 p1b vdd 0 baciq_tg m=4
XTano an1 on p1 p1b vdd 0 baciq_tg m=4
XTapv ap1 vcmo p2 p2b vdd 0 baciq_tg m=4
XTanv an1 vcmo p2 p2b vdd 0 baciq_tg m=4
XTapx ap2 vcmx p1e p1eb vdd 0 baciq_tg m=4
XTanx an2 vcmx p1e p1eb vdd 0 baciq_tg m=4
