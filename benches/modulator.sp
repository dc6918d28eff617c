Baciq transistor modulator: 288 cycles at 16 MHz, coherent -6 dBFS complex tone at 4.125 MHz, last 256 analysed
* The whole circuit as transistors: every analog leaf, the clock generator and the synthesised sequencer (kit
* standard cells). Sample n starts at CLK's rising edge t_n = 10 ns + n * 62.5 ns (n = 0..287); the sequencer
* registers OUTI(n), OUTQ(n) on the falling edge inside sample n. The post-processing (python3 -m
* baciq.post_modulator) reads streams.txt at t_n + T, analyses n = 32..287 (256 samples, tone at bin 66, band bins
* 60-68, periodic Hann window) and prints sndr_db and tone_dbfs.
* Sources are the bench's, each through a source impedance (the supply through the pad's 0.5 Ohm). The input is a
* complex tone I = 0.2 cos(wt), Q = 0.2 sin(wt) volts differential (-6 dBFS of the 0.4 V full scale) from a 200 Ohm
* source a side (a mixer's output), common mode VCMI. Common-mode nodes start from .ic at their targets
* (design-review DR14): the OTAs' outputs and summing nodes, and their CMFB control nodes.

.param vdd=1.2
.param tper=62.5n t0=10n ftone=4.125meg acm=0.1
* The test modes (make testmodes) set these: the TEST word's levels, and DC differential inputs on I and Q (V)
.param test1v=0 test0v=0 dci=0 dcq=0
.param tstop={t0 + 289*tper}

.include ../spice/baciq_mod.spice
* The leaves (build/xschem) and the kit's standard cells are supplied by signoff; `signoff sim` runs this deck.

* ---- supply (measured) and bench references, each through a source impedance
* VDD through the pad and bond wire's 0.5 Ohm from the bench source; the IP's own decoupling (500 pF of MOS
* capacitance in spice/baciq_mod.spice) holds the on-chip supply. The bond wire's inductance (about 1 nH) is left
* out: with the 500 pF it rings at about 225 MHz after every clock edge (Q about 3), which the run would have to
* resolve at every edge for no figure that this bench reads. power_mw is this source's current over the analysed
* samples.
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
IBIAS 0 ibias 10u

* ---- clock: 100 ps edges, 50% at t0 + n*tper (rising) and t0 + (n + 1/2)*tper (falling), through 50 Ohm
VCLK clksrc 0 PULSE(0 {vdd} {t0 - 50p} 100p 100p {tper/2 - 100p} {tper})
RCLK clksrc clk 50
* reset released in the Phi2 of sample 0; TEST = 00 (normal swapping) unless test1v/test0v say otherwise; trim code 8
VRST rstsrc 0 PWL(0 0 30n 0 30.1n {vdd})
RRST rstsrc rstn 1k
VT1 test1 0 {test1v}
VT0 test0 0 {test0v}
VTR3 trim3 0 {vdd}
VTR2 trim2 0 0
VTR1 trim1 0 0
VTR0 trim0 0 0

* ---- the complex input tone through 200 Ohm a side
VIP iipsrc 0 SIN({0.2 + dci/2} {acm} {ftone} 0 0 90)
VIN iinsrc 0 SIN({0.2 - dci/2} {-acm} {ftone} 0 0 90)
VQP iqpsrc 0 SIN({0.2 + dcq/2} {acm} {ftone} 0 0 0)
VQN iqnsrc 0 SIN({0.2 - dcq/2} {-acm} {ftone} 0 0 0)
RIP iipsrc inip 200
RIN iinsrc inin 200
RQP iqpsrc inqp 200
RQN iqnsrc inqn 200

XMOD vdd 0 inip inin inqp inqn vcmi vcmx vcmo vrefp vrefn ibias clk rstn test1 test0
+ trim3 trim2 trim1 trim0 outi outq baciq_mod
* the outputs drive a bench load (an output buffer's input)
CLI outi 0 10f
CLQ outq 0 10f

* The run starts from these node voltages (uic), not from a DC operating point. A clocked circuit of latches, charge-
* held plates and CMFB nodes has no well-posed operating point: ngspice reached one only by gmin or source stepping
* (singular-matrix warnings at floating capacitor plates and at the transistors' internal noise nodes), failed it at
* ss_cold, and the runs that started from it stopped on 'timestep too small' a nanosecond after a later clock edge
* (docs/notes/modulator-timestep-too-small.md). Given: the OTA outputs and summing nodes, and the OTAs' switched-
* capacitor CMFB control nodes (output sinks VC, first-stage sinks VC1), which are held only by charge (design-review
* DR14). Every other node starts at 0 V: the supply charges the decoupling through the pad's 0.5 Ohm in the first
* nanoseconds (0.25 ns time constant) and the logic settles, with the sequencer in reset for the first 30 ns and 32
* cycles before the analysed samples.
.ic v(xmod.oa1p)=0.25 v(xmod.oa1n)=0.25 v(xmod.ob1p)=0.25 v(xmod.ob1n)=0.25
+ v(xmod.xbe.oa2p)=0.25 v(xmod.xbe.oa2n)=0.25 v(xmod.xbe.ob2p)=0.25 v(xmod.xbe.ob2n)=0.25
+ v(xmod.xfe.sap)=0.8 v(xmod.xfe.san)=0.8 v(xmod.xfe.sbp)=0.8 v(xmod.xfe.sbn)=0.8
+ v(xmod.xbe.sap2)=0.8 v(xmod.xbe.san2)=0.8 v(xmod.xbe.sbp2)=0.8 v(xmod.xbe.sbn2)=0.8
+ v(xmod.xfe.xotaa.vc)=0.41 v(xmod.xfe.xotab.vc)=0.41 v(xmod.xbe.xotaa.vc)=0.41 v(xmod.xbe.xotab.vc)=0.41
+ v(xmod.xfe.xotaa.vc1)=0.39 v(xmod.xfe.xotab.vc1)=0.39 v(xmod.xbe.xotaa.vc1)=0.37 v(xmod.xbe.xotab.vc1)=0.37

* Every capacitor plate that its switches can leave floating starts at its level (summing plates at VCMX, output
* plates at VCMO, DAC reference plates at the references, input plates and the trim units' switched plates at
* VCMI). These are the cap_cmim instances' outer nodes: the kit's cap_cmim puts its capacitor behind a 55 mOhm
* series resistor on an inner node, which uic starts at 0 V, so each capacitor starts with that plate at 0 V and
* its charge settles through the resistor in picoseconds; the 32 cycles before the analysed samples are there for
* the start to settle (this start was found on the drawn first stage's settle bench, docs/notes/settle-fe-warm-up.md).
.ic v(xmod.xfe.xsta.c1sa)=0.8 v(xmod.xfe.xsta.c1oa)=0.25 v(xmod.xfe.xsta.c1sb)=0.8 v(xmod.xfe.xsta.c1ob)=0.25
+ v(xmod.xfe.xsta.c2sa)=0.8 v(xmod.xfe.xsta.c2oa)=0.25 v(xmod.xfe.xsta.c2sb)=0.8 v(xmod.xfe.xsta.c2ob)=0.25
+ v(xmod.xfe.xsta.dp2)=0.8 v(xmod.xfe.xsta.dn2)=0.8 v(xmod.xfe.xsta.dp1)=0.4 v(xmod.xfe.xsta.dn1)=0.8
+ v(xmod.xfe.xstb.c1sa)=0.8 v(xmod.xfe.xstb.c1oa)=0.25 v(xmod.xfe.xstb.c1sb)=0.8 v(xmod.xfe.xstb.c1ob)=0.25
+ v(xmod.xfe.xstb.c2sa)=0.8 v(xmod.xfe.xstb.c2oa)=0.25 v(xmod.xfe.xstb.c2sb)=0.8 v(xmod.xfe.xstb.c2ob)=0.25
+ v(xmod.xfe.xstb.dp2)=0.8 v(xmod.xfe.xstb.dn2)=0.8 v(xmod.xfe.xstb.dp1)=0.4 v(xmod.xfe.xstb.dn1)=0.8
+ v(xmod.xbe.xsta.c1sa)=0.8 v(xmod.xbe.xsta.c1oa)=0.25 v(xmod.xbe.xsta.c1sb)=0.8 v(xmod.xbe.xsta.c1ob)=0.25
+ v(xmod.xbe.xsta.c2sa)=0.8 v(xmod.xbe.xsta.c2oa)=0.25 v(xmod.xbe.xsta.c2sb)=0.8 v(xmod.xbe.xsta.c2ob)=0.25
+ v(xmod.xbe.xsta.dp2)=0.8 v(xmod.xbe.xsta.dn2)=0.8 v(xmod.xbe.xsta.dp1)=0.4 v(xmod.xbe.xsta.dn1)=0.8
+ v(xmod.xbe.xstb.c1sa)=0.8 v(xmod.xbe.xstb.c1oa)=0.25 v(xmod.xbe.xstb.c1sb)=0.8 v(xmod.xbe.xstb.c1ob)=0.25
+ v(xmod.xbe.xstb.c2sa)=0.8 v(xmod.xbe.xstb.c2oa)=0.25 v(xmod.xbe.xstb.c2sb)=0.8 v(xmod.xbe.xstb.c2ob)=0.25
+ v(xmod.xbe.xstb.dp2)=0.8 v(xmod.xbe.xstb.dn2)=0.8 v(xmod.xbe.xstb.dp1)=0.4 v(xmod.xbe.xstb.dn1)=0.8
+ v(xmod.xfe.ip1)=0.2 v(xmod.xfe.ip2)=0.8 v(xmod.xfe.xkip.n0)=0.2 v(xmod.xfe.xkip.n1)=0.2 v(xmod.xfe.xkip.n2)=0.2
+ v(xmod.xfe.xkip.n3)=0.2 v(xmod.xfe.in1)=0.2 v(xmod.xfe.in2)=0.8 v(xmod.xfe.xkin.n0)=0.2 v(xmod.xfe.xkin.n1)=0.2
+ v(xmod.xfe.xkin.n2)=0.2 v(xmod.xfe.xkin.n3)=0.2 v(xmod.xfe.qp1)=0.2 v(xmod.xfe.qp2)=0.8 v(xmod.xfe.xkqp.n0)=0.2
+ v(xmod.xfe.xkqp.n1)=0.2 v(xmod.xfe.xkqp.n2)=0.2 v(xmod.xfe.xkqp.n3)=0.2 v(xmod.xfe.qn1)=0.2 v(xmod.xfe.qn2)=0.8
+ v(xmod.xfe.xkqn.n0)=0.2 v(xmod.xfe.xkqn.n1)=0.2 v(xmod.xfe.xkqn.n2)=0.2 v(xmod.xfe.xkqn.n3)=0.2
+ v(xmod.xbe.ap1)=0.25 v(xmod.xbe.ap2)=0.8 v(xmod.xbe.an1)=0.25 v(xmod.xbe.an2)=0.8 v(xmod.xbe.bp1)=0.25
+ v(xmod.xbe.bp2)=0.8 v(xmod.xbe.bn1)=0.25 v(xmod.xbe.bn2)=0.8

* Step guard: bench elements that no node of the circuit sees. ngspice cannot recover from a failed Newton attempt
* in this circuit: its transient loop retries a failed time point with ever smaller steps but starts each retry from
* the failed attempt's last iterate, not from the last accepted solution, and the kit's PSP transistors are OSDI
* devices, which take their terminal voltages from that iterate (ngspice's built-in devices predict theirs from the
* accepted points instead); so the first failed attempt ends the run ('timestep too small'). The attempts that failed
* were steps of 0.2 to 1 ns across an edge that the truncation-error control had not foreseen: the start of Phi1
* after the clock generator's slow non-overlap ramp, a comparator regenerating from a small input, and the clock's
* own rising edge, whose first step after the clock source's breakpoint ngspice takes as a tenth of the step before
* it: 0.2 ns, the whole edge, after a 2 ns step (docs/notes/modulator-timestep-too-small.md). ngspice has no maximum
* step for a part of the period, so BSG drives CSG with a 2 GHz sine gated by VSGW, a pulse from 1 ns before to
* 4.5 ns after each clock edge (the windows in which the clock generator, the comparators and the sequencer switch):
* VSGW's corners are breakpoints, so the window opens with a short step, and the truncation-error control of CSG's
* charge holds the step under about 105 ps inside it (the failed steps were 0.2 ns or more) and leaves it free in
* between; over the first 150 ns at tt it took 23% more Newton iterations than the deck without it. No figure reads
* sg or sgw.
VSGW sgw 0 PULSE(0 1 {t0 - 1n} 20p 20p {5.5n - 20p} {tper/2})
BSG sg 0 V={v(sgw)*sin(2*pi*2g*time)}
CSG sg 0 1p

* KLU: the default sparse solver spent most of a run refactoring this matrix (docs/notes/modulator-run-time.md);
* a 2 ns maximum step, which the truncation-error control shortens at every edge. Trapezoidal integration and
* reltol 2e-3 here (the other benches keep gear and 1e-4): device evaluation of about 1,200 PSP transistors is 90% of
* the run; reltol 2e-3 took 29% fewer Newton iterations than 1e-3 over two cycles at tt (docs/notes/modulator-run-
* time.md; `make modulator-reltol` runs the deck at 1e-4 for the check).
* chgtol = 1e-15 C, a tenth of ngspice's default: the truncation-error control bounds each device's charge error by
* the larger of reltol times its charge and chgtol, and the comparators' and latches' internal nodes hold only a few
* fF: at the default 1e-14 C the control did not see them, let the step grow to a nanosecond while a comparator
* regenerated slowly from a small input, and Newton then had to cross the whole regeneration in one step and failed
* at every smaller step (the 'timestep too small' stops, a few ns after CLK rises when the comparators fire:
* docs/notes/modulator-timestep-too-small.md).
.option klu method=trap reltol=2e-3 chgtol=1e-15
.tran 0.1n {tstop} 0 2n uic
.save v(outi) v(outq) i(VDD) i(VREFP) i(VREFN) i(VCMX) i(VCMO) i(VCMI) v(ibias)

* supply power over the analysed samples (VDD only); reference and bias currents beside it
.meas tran ivdd avg i(VDD) from={t0 + 32*tper} to={t0 + 288*tper}
.meas tran power_mw param='-ivdd*vdd*1000'
.meas tran irefp avg i(VREFP) from={t0 + 32*tper} to={t0 + 288*tper}
.meas tran irefn avg i(VREFN) from={t0 + 32*tper} to={t0 + 288*tper}
.meas tran vbias avg v(ibias) from={t0 + 32*tper} to={t0 + 288*tper}
.meas tran irefp_ua param='-irefp*1e6'
.meas tran irefn_ua param='-irefn*1e6'
.meas tran pbias_uw param='vbias*10u*1e6'

.control
set num_threads=1
run
wrdata streams.txt v(outi) v(outq)
* quit here: in batch mode ngspice would otherwise run the .tran once more after .endc
quit
.endc
.end
