* Baciq drawn first stage, bench circuit, included by benches/settle_fe.sp: baciq_fe (both halves' stage 1, the
* input capacitors, trim arrays and input multiplexer) as one instance, with its real loads and sources. The cell is
* supplied by signoff (its extracted netlist under kind analog); this file instantiates it by name and holds no copy
* of it or of its children. Parameters: tx stretches the two Phi2 of the steps, nw is the number of warm-up periods.
* The including deck gives the start (the operating point's pins) and the .control.

.param vdd=1.2
.param tx=0 nw=3
* ust: the held input of the state-setting sample, ((x_max - b1) - b1) / a1 = (0.137 - 0.093) / 0.1806 = 0.244 V
.param ust=0.2442
.param tper=62.5n

* ---- supply, references and bias, each from a bench source through a source impedance
* VDD through the pad and bond wire's 0.5 Ohm (as benches/modulator.sp); the IP's 500 pF decoupling is in
* baciq_mod, not in this cell, and is left out: the OTAs see the pad's resistance alone (the harder case).
VDD vddsrc 0 {vdd}
RVDD vddsrc vdd 0.5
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
* OTA1's bias: 10 uA into each IBN diode from the on-chip supply, what baciq_bias's cascoded PMOS mirrors give
* OTA1 (IBN1A, IBN1B: 10.0 uA at tt, 9.9 uA at ss_cold, hand run noted in xschem/baciq_bias.sch)
IBNA vdd ibna 10u
IBNB vdd ibnb 10u
* the input pins at VCMI +- ust/2 through 200 Ohm a side (as benches/stage1.inc). The input plates see them (SMP)
* only in Phi1 of the last warm-up period; in the two samples they sit on VCMI (ICM), as in TEST = 11. ust sets the
* held state with the DAC: half A takes the Q pair crossed (x moves by -a1 uQ), half B the I pair straight
* (+a1 uI), so uQ = +ust and uI = -ust move both by -a1 ust = -0.044 V (a1 = 502 fF / 2.78 pF)
VINIP inipsrc 0 {0.2 - ust/2}
VININ ininsrc 0 {0.2 + ust/2}
VINQP inqpsrc 0 {0.2 + ust/2}
VINQN inqnsrc 0 {0.2 - ust/2}
RINIP inipsrc inip 200
RININ ininsrc inin 200
RINQP inqpsrc inqp 200
RINQN inqnsrc inqn 200

* ---- switch controls. Each pin is driven from a bench waveform through rd = 150 Ohm, about the effective output
* resistance of the clock generator's last inverters (10u/5u to 15u/7.5u, xschem/baciq_clkgen.sch) at 1.2 V. Pins
* with the same logic share a waveform node, each through its own rd. Timing, from the clock generator's
* figures (bench clkgen, schematic, the CI run of 0cfb2c7: build/signoff/baciq/spec/clkgen/*/run.log, README):
*   e = 0.325 ns, every edge 0 to 100% (10-90% 0.26 ns): edge_ns, the slowest output edge, 0.26 ns at ss_hot
*     (0.17 tt, 0.24 ss_cold, 0.15 ff_hot), used at every corner: a slower edge turns the switches on later;
*   in each sample, from its start (ramp starts; every ramp is e long, so widths and gaps hold at VDD/2), tt:
*     P1, P1E, RX on at 0.5 ns (as stage1.inc; P1EE and P1E lead P1 on by gate delays not measured);
*     P1 off at 31.30 ns: p1_width_ns 30.80;
*     P1E off 0.80 ns before P1: p1e_lead_ns; RX off 0.46 ns before P1E: p1ee_lead_ns;
*     P2 on 1.55 ns after P1 off: p1p2_gap_ns; P2 off 28.50 ns later: p2_width_ns (27.0 at ss_hot, the least,
*     still past the 25 ns read), then 1.65 ns to the next P1;
*     the holder's H off and the new feedback capacitor's H on: break_ns 0.38, placed in the middle of the
*     P1-P2 gap (float_count 0: the break lies inside it; where in it is not printed);
*     V, X, DS, I2 with P2 (they are P2-gated); V of the reset capacitor off with P1.
.param rd=150
.param e=0.325n
.param tp1on=0.5n tp1off=31.30n tp1eoff={tp1off-0.80n} trxoff={tp1off-0.80n-0.46n}
.param tp2on={tp1off+1.55n} tp2off={tp1off+1.55n+28.50n}
.param thoff={tp1off+(1.55n-0.38n)/2} thon={tp1off+(1.55n+0.38n)/2}
* ts = nw warm-up periods; sample 0 starts at ts, sample 1 at ts + tper + tx (Phi2 of sample 0 stretched by tx)
.param ts={nw*tper} s1={nw*tper+tper+tx} tl={(nw-1)*tper} npair={(nw-1)/2}
.param a0={ts+tp1on} b0={ts+tp1off} e0={ts+tp1eoff} r0={ts+trxoff} h0={ts+thoff} j0={ts+thon}
.param c0={ts+tp2on} d0={ts+tp2off+tx}
.param a1={s1+tp1on} b1={s1+tp1off} e1={s1+tp1eoff} r1={s1+trxoff} h1={s1+thoff} j1={s1+thon}
.param c1={s1+tp2on} d1={s1+tp2off+tx}
* The warm-up: nw periods of P1, P1E, P2 (a pulse train in series with the steps' PWL; tl is the last one's start).
* C1 and C2 trade places at every break, as the loop's exchange does, but the capacitor that leaves the feedback is
* reset (RX, V from P2 on) instead of transferring: each Phi2 starts on a capacitor fresh from reset (x = 0, and the
* summing nodes' common mode back at VCMX + output common mode - VCMO), and the OTA always has a feedback capacitor.
* C2 is the feedback capacitor in Phi1 of period 0, C1 in Phi2 of the even periods and the Phi1 after, C2 in Phi2 of
* the odd ones (nw odd). In the last period's Phi2 C1 joins fresh while DX (crossed DAC, -b1) and the input
* capacitors' charge of the held input set x = -(x_max - b1); C2 is reset from there until sample 0's break. DS and
* X off. npair counts the warm-up periods' pairs.
* Period 0 starts in Phi1: P1 and P1E are on from t = 0 (the head of each PWL below holds them on and ramps off
* while the pulse train's first edge ramps on, so that their sum stays at VDD), because the run's operating point
* is taken at t = 0 (settle_fe.sp): in Phi1 every sampling capacitor has both plates on driven nets (input plates
* on VCMI, summing-side plates on VCMX, DAC plates on the references, stage 2's capacitors on the outputs and VCMX,
* C1 on its reset nets) and each CMFB's sampling capacitor lies across its storing one; C2 holds, as in the loop.
VP1W wp1 wp1s PULSE(0 {vdd} {tp1on} {e} {e} {tp1off-tp1on-e} {tper} {nw})
VP1 wp1s 0 PWL(0 {vdd} {tp1on} {vdd} {tp1on+e} 0 {a0} 0 {a0+e} {vdd} {b0} {vdd} {b0+e} 0 {a1} 0 {a1+e} {vdd} {b1} {vdd} {b1+e} 0)
VP1BW wp1b wp1bs PULSE(0 {-vdd} {tp1on} {e} {e} {tp1off-tp1on-e} {tper} {nw})
VP1B wp1bs 0 PWL(0 0 {tp1on} 0 {tp1on+e} {vdd} {a0} {vdd} {a0+e} 0 {b0} 0 {b0+e} {vdd} {a1} {vdd} {a1+e} 0 {b1} 0 {b1+e} {vdd})
VP1EW wp1e wp1es PULSE(0 {vdd} {tp1on} {e} {e} {tp1eoff-tp1on-e} {tper} {nw})
VP1E wp1es 0 PWL(0 {vdd} {tp1on} {vdd} {tp1on+e} 0 {a0} 0 {a0+e} {vdd} {e0} {vdd} {e0+e} 0 {a1} 0 {a1+e} {vdd} {e1} {vdd} {e1+e} 0)
VP1EBW wp1eb wp1ebs PULSE(0 {-vdd} {tp1on} {e} {e} {tp1eoff-tp1on-e} {tper} {nw})
VP1EB wp1ebs 0 PWL(0 0 {tp1on} 0 {tp1on+e} {vdd} {a0} {vdd} {a0+e} 0 {e0} 0 {e0+e} {vdd} {a1} {vdd} {a1+e} 0 {e1} 0 {e1+e} {vdd})
VP2W wp2 wp2s PULSE(0 {vdd} {tp2on} {e} {e} {tp2off-tp2on-e} {tper} {nw})
VP2 wp2s 0 PWL(0 0 {c0} 0 {c0+e} {vdd} {d0} {vdd} {d0+e} 0 {c1} 0 {c1+e} {vdd} {d1} {vdd} {d1+e} 0)
VP2BW wp2b wp2bs PULSE(0 {-vdd} {tp2on} {e} {e} {tp2off-tp2on-e} {tper} {nw})
VP2B wp2bs 0 PWL(0 {vdd} {c0} {vdd} {c0+e} 0 {d0} 0 {d0+e} {vdd} {c1} {vdd} {c1+e} 0 {d1} 0 {d1+e} {vdd})
* H1 (and O1 of both halves: sigma = -1, no straight transfer): C1 from the break of each even warm-up period to the
* next break (the last one lasts to sample 0's break), and from sample 1's break on; H2 (O2): C2 from the start to
* period 0's break, from the break of each odd warm-up period to the next, and from sample 0's break to sample 1's
VH1W wh1 wh1s PULSE(0 {vdd} {thon} {e} {e} {tper+thoff-thon-e} {2*tper} {npair+1})
VH1 wh1s 0 PWL(0 0 {j1} 0 {j1+e} {vdd})
VH1BW wh1b wh1bs PULSE(0 {-vdd} {thon} {e} {e} {tper+thoff-thon-e} {2*tper} {npair+1})
VH1BS wh1bs 0 PWL(0 {vdd} {j1} {vdd} {j1+e} 0)
VH2W wh2 wh2s PULSE(0 {vdd} {tper+thon} {e} {e} {tper+thoff-thon-e} {2*tper} {npair})
VH2 wh2s 0 PWL(0 {vdd} {thoff} {vdd} {thoff+e} 0 {j0} 0 {j0+e} {vdd} {h1} {vdd} {h1+e} 0)
VH2BW wh2b wh2bs PULSE(0 {-vdd} {tper+thon} {e} {e} {tper+thoff-thon-e} {2*tper} {npair})
VH2BS wh2bs 0 PWL(0 0 {thoff} 0 {thoff+e} {vdd} {j0} {vdd} {j0+e} 0 {h1} 0 {h1+e} {vdd})
* V1: C1's output plate on VCMO while it is reset (Phi1 of period 0, from P2 of each odd warm-up period to the end
* of the next Phi1, Phi1 of sample 1) and transfers (Phi2 of sample 0)
VV1W wv1 wv1s PULSE(0 {vdd} {tper+tp2on} {e} {e} {tper+tp1off-tp2on-e} {2*tper} {npair})
VV1 wv1s 0 PWL(0 {vdd} {tp1off} {vdd} {tp1off+e} 0 {c0} 0 {c0+e} {vdd} {d0} {vdd} {d0+e} 0 {a1} 0 {a1+e} {vdd} {b1} {vdd} {b1+e} 0)
VV1BW wv1b wv1bs PULSE(0 {-vdd} {tper+tp2on} {e} {e} {tper+tp1off-tp2on-e} {2*tper} {npair})
VV1B wv1bs 0 PWL(0 0 {tp1off} 0 {tp1off+e} {vdd} {c0} {vdd} {c0+e} 0 {d0} 0 {d0+e} {vdd} {a1} {vdd} {a1+e} 0 {b1} 0 {b1+e} {vdd})
* V2: C2 reset from P2 of each even warm-up period to the end of the next Phi1 (the last one to sample 0's P1 off);
* transfer in Phi2 of sample 1
VV2W wv2 wv2s PULSE(0 {vdd} {tp2on} {e} {e} {tper+tp1off-tp2on-e} {2*tper} {npair+1})
VV2 wv2s 0 PWL(0 0 {c1} 0 {c1+e} {vdd} {d1} {vdd} {d1+e} 0)
VV2BW wv2b wv2bs PULSE(0 {-vdd} {tp2on} {e} {e} {tper+tp1off-tp2on-e} {2*tper} {npair+1})
VV2B wv2bs 0 PWL(0 {vdd} {c1} {vdd} {c1+e} 0 {d1} 0 {d1+e} {vdd})
* RX1, RX2: the summing plates on VCMX over the same resets, ending before P1E (C1 also in Phi1 of sample 1; C2's
* last one ends with sample 0's RX)
VRX1W wrx1 wrx1s PULSE(0 {vdd} {tper+tp2on} {e} {e} {tper+trxoff-tp2on-e} {2*tper} {npair})
VRX1 wrx1s 0 PWL(0 {vdd} {trxoff} {vdd} {trxoff+e} 0 {a1} 0 {a1+e} {vdd} {r1} {vdd} {r1+e} 0)
VRX1BW wrx1b wrx1bs PULSE(0 {-vdd} {tper+tp2on} {e} {e} {tper+trxoff-tp2on-e} {2*tper} {npair})
VRX1B wrx1bs 0 PWL(0 0 {trxoff} 0 {trxoff+e} {vdd} {a1} {vdd} {a1+e} 0 {r1} 0 {r1+e} {vdd})
VRX2 wrx2 0 PULSE(0 {vdd} {tp2on} {e} {e} {tper+trxoff-tp2on-e} {2*tper} {npair+1})
VRX2B wrx2b 0 PULSE({vdd} 0 {tp2on} {e} {e} {tper+trxoff-tp2on-e} {2*tper} {npair+1})
* crossed transfers (sigma = -1) in both halves: C1 in Phi2 of sample 0, C2 in Phi2 of sample 1
VX1 wx1 0 PWL(0 0 {c0} 0 {c0+e} {vdd} {d0} {vdd} {d0+e} 0)
VX1B wx1b 0 PWL(0 {vdd} {c0} {vdd} {c0+e} 0 {d0} 0 {d0+e} {vdd})
VX2 wx2 0 PWL(0 0 {c1} 0 {c1+e} {vdd} {d1} {vdd} {d1+e} 0)
VX2B wx2b 0 PWL(0 {vdd} {c1} {vdd} {c1+e} 0 {d1} 0 {d1+e} {vdd})
* DAC straight (+b1 with sigma = -1) in Phi2 of both samples, never crossed
VDS wds 0 PWL(0 0 {c0} 0 {c0+e} {vdd} {d0} {vdd} {d0+e} 0 {c1} 0 {c1+e} {vdd} {d1} {vdd} {d1+e} 0)
VDSB wdsb 0 PWL(0 {vdd} {c0} {vdd} {c0+e} 0 {d0} 0 {d0+e} {vdd} {c1} {vdd} {c1+e} 0 {d1} 0 {d1+e} {vdd})
* static levels: held switches and the trim word
VON won 0 {vdd}
* DX: the crossed DAC (-b1) in the last warm-up Phi2; SMP: the input plates on the pins in the last warm-up Phi1,
* ICM open from that period's start to its P2 (SMP closes after ICM has opened and opens with P1)
VDX wdx 0 PWL(0 0 {tl+tp2on} 0 {tl+tp2on+e} {vdd} {tl+tp2off} {vdd} {tl+tp2off+e} 0)
VDXB wdxb 0 PWL(0 {vdd} {tl+tp2on} {vdd} {tl+tp2on+e} 0 {tl+tp2off} 0 {tl+tp2off+e} {vdd})
VSMP wsmp 0 PWL(0 0 {tl+tp1on} 0 {tl+tp1on+e} {vdd} {tl+tp1off} {vdd} {tl+tp1off+e} 0)
VSMPB wsmpb 0 PWL(0 {vdd} {tl+tp1on} {vdd} {tl+tp1on+e} 0 {tl+tp1off} 0 {tl+tp1off+e} {vdd})
VICM wicm 0 PWL(0 {vdd} {tl} {vdd} {tl+e} 0 {tl+tp2on} 0 {tl+tp2on+e} {vdd})
VICMB wicmb 0 PWL(0 0 {tl} 0 {tl+e} {vdd} {tl+tp2on} {vdd} {tl+tp2on+e} 0)
VOFF woff 0 0

* the pins: each through its own driver resistance
RP1 wp1 p1 {rd}
RP1B wp1b p1b {rd}
RP1E wp1e p1e {rd}
RP1EB wp1eb p1eb {rd}
RP2 wp2 p2 {rd}
RP2B wp2b p2b {rd}
* input multiplexer as in TEST = 11 in the two samples: SMP = P1 !SH off; ICM = P2 | P1 SH held on (it opens only in
* the non-overlap gaps, while the summing-side plates are open too, which moves no charge); in the last warm-up
* period's Phi1 SMP samples the pins (wsmp, wicm above); SEL = 1 (half A plays Q, sigma = -1):
* I2B = P2 (C_inI straight into B, C_inQ crossed into A), I2A off
RSMP wsmp smp {rd}
RSMPB wsmpb smpb {rd}
RICM wicm icm {rd}
RICMB wicmb icmb {rd}
RI2A woff i2a {rd}
RI2AB won i2ab {rd}
RI2B wp2 i2b {rd}
RI2BB wp2b i2bb {rd}
RH1 wh1 h1 {rd}
RH1B wh1b h1b {rd}
RH2 wh2 h2 {rd}
RH2B wh2b h2b {rd}
RV1 wv1 v1 {rd}
RV1B wv1b v1b {rd}
RV2 wv2 v2 {rd}
RV2B wv2b v2b {rd}
RRX1 wrx1 rx1 {rd}
RRX1B wrx1b rx1b {rd}
RRX2 wrx2 rx2 {rd}
RRX2B wrx2b rx2b {rd}
* half A and half B take the same sequence: B's state steps as A's does, from its own C1 (see settle_fe.sp)
RO1A wh1 o1a {rd}
RO1AB wh1b o1ab {rd}
RX1A wx1 x1a {rd}
RX1AB wx1b x1ab {rd}
RO2A wh2 o2a {rd}
RO2AB wh2b o2ab {rd}
RX2A wx2 x2a {rd}
RX2AB wx2b x2ab {rd}
RDSA wds dsa {rd}
RDSAB wdsb dsab {rd}
RDXA wdx dxa {rd}
RDXAB wdxb dxab {rd}
RO1B wh1 o1b {rd}
RO1BB wh1b o1bb {rd}
RX1B wx1 x1b {rd}
RX1BB wx1b x1bb {rd}
RO2B wh2 o2b {rd}
RO2BB wh2b o2bb {rd}
RX2B wx2 x2b {rd}
RX2BB wx2b x2bb {rd}
RDSB wds dsb {rd}
RDSBB wdsb dsbb {rd}
RDXB wdx dxb {rd}
RDXBB wdxb dxbb {rd}
* trim word: code 8 (TRIM3 = 1), the I pair's fixed code, so that C_inQ = C_inI
RT3 won trim3 {rd}
RT2 woff trim2 {rd}
RT1 woff trim1 {rd}
RT0 woff trim0 {rd}

* ---- the drawn first stage
XFE vdd 0 inip inin inqp inqn vcmi vcmx vcmo vrefp vrefn ibna ibnb trim3 trim2 trim1 trim0
+ oa1p oa1n ob1p ob1n
+ p1 p1b p1e p1eb p2 p2b smp smpb icm icmb i2a i2ab i2b i2bb h1 h1b h2 h2b v1 v1b v2 v2b rx1 rx1b rx2 rx2b
+ o1a o1ab x1a x1ab o2a o2ab x2a x2ab dsa dsab dxa dxab
+ o1b o1bb x1b x1bb o2b o2bb x2b x2bb dsb dsbb dxb dxbb
+ baciq_fe

* ---- the next stage's load on each half's outputs, as stage1.inc loads them: stage 2's sampling capacitors
* C_a2 (15.27 um, 0.352 pF) on the outputs in Phi1, output plate to VCMO in Phi2, summing plate to VCMX in Phi1
* (spice/baciq_be.spice; its Phi2 switches to stage 2's summing nodes are left out). The switches are baciq_be's
* m = 4 transmission gates written as kit devices (NMOS 4 x 1u, PMOS 4 x 2u, L 0.13u), gated from the same pins
* (one driver feeds both stages, as in the modulator).
XCap ap2 ap1 cap_cmim w=15.27u l=15.27u
XNapo ap1 p1 oa1p 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=4
XPapo oa1p p1b ap1 vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=4
XNapv ap1 p2 vcmo 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=4
XPapv vcmo p2b ap1 vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=4
XNapx ap2 p1e vcmx 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=4
XPapx vcmx p1eb ap2 vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=4
XCan an2 an1 cap_cmim w=15.27u l=15.27u
XNano an1 p1 oa1n 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=4
XPano oa1n p1b an1 vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=4
XNanv an1 p2 vcmo 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=4
XPanv vcmo p2b an1 vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=4
XNanx an2 p1e vcmx 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=4
XPanx vcmx p1eb an2 vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=4
XCbp bp2 bp1 cap_cmim w=15.27u l=15.27u
XNbpo bp1 p1 ob1p 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=4
XPbpo ob1p p1b bp1 vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=4
XNbpv bp1 p2 vcmo 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=4
XPbpv vcmo p2b bp1 vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=4
XNbpx bp2 p1e vcmx 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=4
XPbpx vcmx p1eb bp2 vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=4
XCbn bn2 bn1 cap_cmim w=15.27u l=15.27u
XNbno bn1 p1 ob1n 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=4
XPbno ob1n p1b bn1 vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=4
XNbnv bn1 p2 vcmo 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=4
XPbnv vcmo p2b bn1 vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=4
XNbnx bn2 p1e vcmx 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=4
XPbnx vcmx p1eb bn2 vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=4
