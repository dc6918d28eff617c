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
* transfer, as the loop leaves it. C2 is reset from there until sample 0's break, as in settle.sp. The state is
* not taken from an .ic: see below.
* Maximum time step 250 ps, reltol 1e-4 and gear, as settle.sp runs (signoff/baciq_fe.toml [spice]).
* NOT YET A VALID MEASUREMENT OF THE BLOCK: the OTAs' switched-capacitor CMFB is not settled before the steps
* (cmfb_drift_mv tens of millivolts at every corner; docs/notes/settle-fe-warm-up.md).


.include fe1.inc

* The run starts from these node voltages (uic, as settle.sp). They reach the nets, not the charge of a MIM
* capacitor: the kit's cap_cmim puts its capacitor behind a 55 mOhm resistor on an inner node, which uic starts at
* 0 V, so every MIM (C1, C2, the CMFB's sensing and storing capacitors, the Miller capacitors) starts discharged and
* the nets jump to it within the first step (signoff sim, tt and ss_cold, extracted, 2026-12-20: C2's plates went
* from 0.8 and 0.234 V to 0.66 and 0.84 V within 0.3 ns; OTA1's first-stage outputs to 1.0-1.18 V). The values
* below hold the bias nets and the summing nodes near their operating point; the OTAs' common modes and the CMFB
* start from discharged capacitors, as settle.sp's do from zero, and need more periods than the budget holds.
.ic v(vdd)=1.2 v(ibna)=0.334 v(ibnb)=0.334
+ v(xfe.xsta.c2sa)=0.8 v(xfe.xsta.c2sb)=0.8 v(xfe.xsta.c2oa)=0.234 v(xfe.xsta.c2ob)=0.234
+ v(xfe.xsta.c1sa)=0.8 v(xfe.xsta.c1sb)=0.8 v(xfe.xsta.c1oa)=0.25 v(xfe.xsta.c1ob)=0.25
+ v(oa1p)=0.234 v(oa1n)=0.234 v(xfe.sap)=0.8 v(xfe.san)=0.8
+ v(xfe.xstb.c2sa)=0.8 v(xfe.xstb.c2sb)=0.8 v(xfe.xstb.c2oa)=0.234 v(xfe.xstb.c2ob)=0.234
+ v(xfe.xstb.c1sa)=0.8 v(xfe.xstb.c1sb)=0.8 v(xfe.xstb.c1oa)=0.25 v(xfe.xstb.c1ob)=0.25
+ v(ob1p)=0.234 v(ob1n)=0.234 v(xfe.sbp)=0.8 v(xfe.sbn)=0.8
+ v(xfe.xotaa.vbp)=0.692 v(xfe.xotaa.vbpc)=0.485 v(xfe.xotaa.vbnc)=0.614 v(xfe.xotaa.vxr)=0.629
+ v(xfe.xotaa.vb7)=0.411 v(xfe.xotaa.xr)=0.393 v(xfe.xotaa.hr)=0.168 v(xfe.xotaa.fr)=0.995 v(xfe.xotaa.gr)=0.154
+ v(xfe.xotaa.tr)=0.210 v(xfe.xotaa.s)=0.396 v(xfe.xotaa.t)=0.1835 v(xfe.xotaa.fa)=0.988 v(xfe.xotaa.fb)=0.988
+ v(xfe.xotaa.ga)=0.187 v(xfe.xotaa.gb)=0.187 v(xfe.xotaa.xa)=0.574 v(xfe.xotaa.xb)=0.574 v(xfe.xotaa.vc)=0.429
+ v(xfe.xotaa.vc1)=0.375 v(xfe.xotaa.za)=0.234 v(xfe.xotaa.zb)=0.234
+ v(xfe.xotab.vbp)=0.692 v(xfe.xotab.vbpc)=0.485 v(xfe.xotab.vbnc)=0.614 v(xfe.xotab.vxr)=0.629
+ v(xfe.xotab.vb7)=0.411 v(xfe.xotab.xr)=0.393 v(xfe.xotab.hr)=0.168 v(xfe.xotab.fr)=0.995 v(xfe.xotab.gr)=0.154
+ v(xfe.xotab.tr)=0.210 v(xfe.xotab.s)=0.396 v(xfe.xotab.t)=0.1835 v(xfe.xotab.fa)=0.988 v(xfe.xotab.fb)=0.988
+ v(xfe.xotab.ga)=0.187 v(xfe.xotab.gb)=0.187 v(xfe.xotab.xa)=0.574 v(xfe.xotab.xb)=0.574 v(xfe.xotab.vc)=0.429
+ v(xfe.xotab.vc1)=0.375 v(xfe.xotab.za)=0.234 v(xfe.xotab.zb)=0.234

.control
set num_threads=1
save v(oa1p) v(oa1n) v(ob1p) v(ob1n) v(xfe.xotaa.xa) v(xfe.xotaa.xb) v(xfe.sap) v(xfe.san) v(xfe.sbp) v(xfe.sbn)
+ v(vdd) v(p2) v(h1) v(h2) v(xfe.xotaa.vc) v(xfe.xotaa.vc1) v(xfe.xotaa.vb7) v(xfe.xotaa.xr) v(xfe.xotaa.vxr)
+ v(xfe.xotab.xa) v(xfe.xotab.xb) v(xfe.xotab.vc) v(xfe.xotab.vc1)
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
tran 0.1n $&tstop 0 250p uic
let xd = v(oa1p) - v(oa1n)
let xe = v(ob1p) - v(ob1n)
* the CMFB at the end of the last two warm-up periods' Phi2 (P2 off at 61.35 ns of a period), half A: output
* common mode, OTA1's first-stage common mode
let ocm = (v(oa1p) + v(oa1n))/2
let xcm = (v(xfe.xotaa.xa) + v(xfe.xotaa.xb))/2
let t = ts - 64e-9
meas tran ocm1 find ocm at=$&t
meas tran xcm1 find xcm at=$&t
let t = ts - 1.5e-9
meas tran ocm2 find ocm at=$&t
meas tran xcm2 find xcm at=$&t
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
.endc
.end
