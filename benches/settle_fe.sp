Baciq drawn first stage settling: the sigma = -1 step of half A, from -x_max to +x_max and back, on baciq_fe
* The measurement of benches/settle.sp (read its header: the step, the warm-up, the one-run stretched Phi2,
* error_pct, tail_pct, step_v, cmfb_drift_mv), made on the drawn block: baciq_fe as one instance, which signoff
* supplies as its extracted netlist (signoff/baciq_fe.toml). The circuit is benches/fe1.inc: both halves' stage 1
* with the input capacitors, trim arrays (code 8) and the input multiplexer as in TEST = 11 (input plates on VCMI,
* pins at VCMI through 200 Ohm a side), stage 2's sampling capacitors on the outputs of both halves, VDD through
* 0.5 Ohm, references and common modes through 10 Ohm, 10 uA into each of IBNA and IBNB, and every switch control
* from a bench waveform through 150 Ohm with the clock generator's measured edges and hand-over timing.
* Half B takes the same sequence as half A: its own C1 holds the same -(x_max - b1) and steps the same way in the
* same Phi2. The halves share VDD, VCMX, VCMO, the references and every phase line, and H, V and RX drive both
* halves' exchange; two full-scale steps at once draw the most from each, so A settles under the heaviest load
* that B can put on them (in the modulator B plays the other role, SIGB = !SEL, and never steps harder). B's
* figures are printed beside A's (error_b_pct, step_b_v); the row reads A's error_pct.
* Differences from settle.sp, for the drawn block: the phase timing and edges of the clkgen bench (fe1.inc; P2 on
* 1.55 ns after P1 off, where settle.sp has 1 ns); x_before is read at the start of the holder's H turning off
* (the held value, after stage 2's sampling switch has opened), where settle.sp reads 0.05 ns before P2; the
* 25 ns read counts from the start of P2's edge, as in settle.sp. Phi2 of each step is stretched by tx = 75 ns
* (settle.sp: 100 ns; the CPU budget of 180 s a corner); the settled value is read 25 ns + tx into it, 3.5 ns
* before it ends, and tail_pct reads 50 ns into Phi2, so that it still spans the last 50 ns before the settled read.
* Warm-up (fe1.inc): nw = 3 periods. C1 and C2 trade places at every break as in the loop, but the one that leaves
* is reset, not transferred, so each Phi2 starts on a capacitor fresh from reset: x = 0 and the summing nodes'
* common mode back at VCMX (plus the output common mode's offset from VCMO) every period. In the last period's Phi1
* the input capacitors sample a held differential input ust = 0.244 V (both pairs, signs so that both halves go
* the same way), and in its Phi2 C1 joins fresh while the DAC transfers crossed (DX, -b1) and the input capacitors
* transfer: x = -b1 - a1 ust = -0.093 - 0.044 = -0.137 V = -(x_max - b1), set by the circuit's own charge
* transfer, as the loop leaves it. C2 is reset from there until sample 0's break, as in settle.sp. The run starts
* from an operating point with each CMFB at its own equilibrium (below), not from uic.
* Maximum time step 250 ps, reltol 1e-4 and gear, as settle.sp runs (signoff/baciq_fe.toml [spice]).
* cmfb_drift_mv (half A: output common mode, then OTA1's first-stage common mode) and cmfb_drift_b_mv (half B) are
* how far each moved over the last full warm-up period, read at the end of Phi1 of the last two periods. Small
* enough is 1 mV a period: at ss_cold, 3 periods from the operating point (7 and 12 mV a period) read error_pct
* 0.143% where 13 periods read 0.124%, and at ss_hot (7 and 11 mV) 0.102% where 13 periods (0.45 and 0.21 mV)
* read 0.108% (docs/notes/settle-fe-warm-up.md): at most about 0.002% of error_pct for each mV a period, so 1 mV a
* period leaves the figure within 0.002%, a fiftieth of the 0.1% limit.
* NOT YET SETTLED TO THAT: with nw = 3 (the CPU budget) the common modes still move 3.5-17 mV a period at the four
* corners (signoff sim, 2026-12-20), so error_pct carries up to about 0.02% of warm-up, of either sign. The
* equilibrium that the operating point sets is the CMFB's ideal one; the switches' charge on the floating sampling
* capacitors as P2 opens (35 mV on each capacitor at tt) moves the real one, which the CMFB then reaches at its own
* rate of a few periods.


.include fe1.inc

* The start: an operating point at t = 0, in Phi1 of period 0 (fe1.inc), where the MIM capacitors get their charge
* (in a DC operating point the kit's cap_cmim's inner node follows its plate; under uic it starts at 0 V, which
* left every MIM discharged whatever an .ic said: docs/notes/settle-fe-warm-up.md). In Phi1 every node of the
* block is driven except the nodes that only capacitors and gates hold: the four summing nodes and, in each OTA,
* the CMFB's control nodes VC (output stage) and VC1 (first stage). Each of these is pinned for the operating point
* alone, by a behavioural conductance of 1 mS to its target that v(wpin) releases over the first 0.1 ns:
*   summing nodes at VCMX (C2 holds x = 0, as after a reset);
*   VC  at V(out CM) + VB7 - VCMO, and VC1 at V(XA/XB CM) + XR - VXR: the switched-capacitor CMFB's fixed point
*       with ideal switches (its sampling capacitor, charged to VB7 - VCMO in Phi2, moves no charge in Phi1 when
*       the storing capacitor already holds the same), with VB7, XR, VXR the replica nets of the OTA at this corner
*       and the common modes those that the OTA itself settles to with that CMFB closed: the operating point solves
*       all at once, so each corner starts at its own equilibrium, with no number taken from another run. The
*       switches' own charge moves the real fixed point away from it (header: not yet settled).
* Every pinned node is one that only capacitors and MOS gates touch, so the pins carry no current at the operating
* point (gate leakage only) and releasing them moves nothing: the transient starts in the state that the pins set,
* with each storing and sampling capacitor charged to it. The pins name nets, never a device's inner node, so they
* hold for any extraction. No .ic: the rest of the state (C1, the differential state, the summing nodes' common mode
* at each Phi2) is set by the warm-up, as before. 1 mS, not more: with 1 S the operating point at tt needed source
* stepping (45 CPU-seconds); with 1 mS dynamic gmin stepping finds it at every corner in 5-9 CPU-seconds (hand runs of
* this deck's operating point, 2026-12-20), and a pinned node still sits within microvolts of its target (it draws
* gate leakage only).
.param gpin=1m
VPIN wpin 0 PWL(0 1 0.1n 0)
BPSAP 0 xfe.sap I = {gpin}*v(wpin)*(v(vcmx) - v(xfe.sap))
BPSAN 0 xfe.san I = {gpin}*v(wpin)*(v(vcmx) - v(xfe.san))
BPSBP 0 xfe.sbp I = {gpin}*v(wpin)*(v(vcmx) - v(xfe.sbp))
BPSBN 0 xfe.sbn I = {gpin}*v(wpin)*(v(vcmx) - v(xfe.sbn))
BPVCA 0 xfe.xotaa.vc I = {gpin}*v(wpin)*((v(oa1p) + v(oa1n))/2 + v(xfe.xotaa.vb7) - v(vcmo) - v(xfe.xotaa.vc))
BPVCB 0 xfe.xotab.vc I = {gpin}*v(wpin)*((v(ob1p) + v(ob1n))/2 + v(xfe.xotab.vb7) - v(vcmo) - v(xfe.xotab.vc))
BPV1A 0 xfe.xotaa.vc1 I = {gpin}*v(wpin)*((v(xfe.xotaa.xa) + v(xfe.xotaa.xb))/2 + v(xfe.xotaa.xr) - v(xfe.xotaa.vxr)
+ - v(xfe.xotaa.vc1))
BPV1B 0 xfe.xotab.vc1 I = {gpin}*v(wpin)*((v(xfe.xotab.xa) + v(xfe.xotab.xb))/2 + v(xfe.xotab.xr) - v(xfe.xotab.vxr)
+ - v(xfe.xotab.vc1))

.control
set num_threads=1
save v(oa1p) v(oa1n) v(ob1p) v(ob1n) v(xfe.xotaa.xa) v(xfe.xotaa.xb) v(xfe.sap) v(xfe.san) v(xfe.sbp) v(xfe.sbn)
+ v(vdd) v(p2) v(h1) v(h2) v(xfe.xotaa.vc) v(xfe.xotaa.vc1) v(xfe.xotaa.vb7) v(xfe.xotaa.xr) v(xfe.xotaa.vxr)
+ v(xfe.xotab.xa) v(xfe.xotab.xb) v(xfe.xotab.vc) v(xfe.xotab.vc1) v(xfe.xotab.vb7) v(xfe.xotab.xr) v(xfe.xotab.vxr)
* nw warm-up periods, Phi2 stretched by tx: the same numbers as in alterparam below. The times of fe1.inc (ns in
* a sample): P2 on at 32.85, the holder's H starts to turn off at 31.885.
let nw = 3
let ts = nw*62.5e-9
let tx = 75e-9
let s1 = ts + 62.5e-9 + tx
alterparam nw=3
alterparam tx=75n
reset
let tstop = s1 + 61.35e-9 + tx
tran 0.1n $&tstop 0 250p
let xd = v(oa1p) - v(oa1n)
let xe = v(ob1p) - v(ob1n)
* the CMFB at the end of Phi1 (31.0 ns into a period, P1 off at 31.30 ns) of the last two warm-up periods, output
* common mode and OTA1's first-stage common mode of each half: two like states (C1 or C2 holding x = 0, inputs
* sampled), before the last period's Phi2 sets the held state (a -0.137 V differential step, which moves the common
* modes of the class-A outputs by a few mV of its own; the end of Phi2 mixed that in)
let ocm = (v(oa1p) + v(oa1n))/2
let xcm = (v(xfe.xotaa.xa) + v(xfe.xotaa.xb))/2
let t = ts - 2*62.5e-9 + 31e-9
let ocmb = (v(ob1p) + v(ob1n))/2
let xcmb = (v(xfe.xotab.xa) + v(xfe.xotab.xb))/2
meas tran ocm1 find ocm at=$&t
meas tran xcm1 find xcm at=$&t
meas tran ocmb1 find ocmb at=$&t
meas tran xcmb1 find xcmb at=$&t
let t = ts - 62.5e-9 + 31e-9
meas tran ocm2 find ocm at=$&t
meas tran xcm2 find xcm at=$&t
meas tran ocmb2 find ocmb at=$&t
meas tran xcmb2 find xcmb at=$&t
* step 1: before (the holder's H starts to turn off), 25 ns and 50 ns into Phi2, settled (25 ns + tx)
let t = ts + 31.885e-9
meas tran xb find xd at=$&t
meas tran yb find xe at=$&t
let t = ts + 57.85e-9
meas tran xa find xd at=$&t
meas tran ya find xe at=$&t
let t = ts + 82.85e-9
meas tran xat find xd at=$&t
let t = ts + 57.85e-9 + tx
meas tran xas find xd at=$&t
meas tran yas find xe at=$&t
* step 2: the same times in sample 1
let t = s1 + 31.885e-9
meas tran xc find xd at=$&t
meas tran yc find xe at=$&t
let t = s1 + 57.85e-9
meas tran xdd find xd at=$&t
meas tran ydd find xe at=$&t
let t = s1 + 82.85e-9
meas tran xdt find xd at=$&t
let t = s1 + 57.85e-9 + tx
meas tran xds find xd at=$&t
meas tran yds find xe at=$&t
let error_pct = 100*abs(xa - xas)/abs(xas - xb)
print error_pct
let error_pct = 100*abs(xdd - xds)/abs(xds - xc)
print error_pct
let tail_pct = 100*abs(xat - xas)/abs(xas - xb)
print tail_pct
let tail_pct = 100*abs(xdt - xds)/abs(xds - xc)
print tail_pct
let step_v = xas - xb
print step_v
let cmfb_drift_mv = 1e3*abs(ocm2 - ocm1)
print cmfb_drift_mv
let cmfb_drift_mv = 1e3*abs(xcm2 - xcm1)
print cmfb_drift_mv
* half B, beside
let error_b_pct = 100*abs(ya - yas)/abs(yas - yb)
print error_b_pct
let error_b_pct = 100*abs(ydd - yds)/abs(yds - yc)
print error_b_pct
let step_b_v = yas - yb
print step_b_v
let cmfb_drift_b_mv = 1e3*abs(ocmb2 - ocmb1)
print cmfb_drift_b_mv
let cmfb_drift_b_mv = 1e3*abs(xcmb2 - xcmb1)
print cmfb_drift_b_mv
.endc
.end
