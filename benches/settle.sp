Baciq first-stage settling: the sigma = -1 step of one half, from -x_max to +x_max and back
* The hardest step of stage 1 (design-review DR5): with sigma = -1 the holding capacitor's charge re-enters
* crossed, so the output goes from -x to +x (plus the DAC's b1) within one Phi2, through the exchange switches.
* One half's stage 1 with its real loads: OTA1, the exchange network and DAC1 (spice/baciq_stage.spice), the input
* capacitor pair on the summing nodes (inputs shorted to VCMI, as in TEST = 11), the stage-2 sampling capacitors
* on the outputs, and the other multiplexer's switch on each summing node.
* The circuit is benches/stage1.inc (u = 0: the input capacitors sample VCMI, as in TEST = 11). The switch
* controls come from bench sources with 0.2 ns edges and 1 ns non-overlap (the clock generator's own
* timing is the clkgen bench's), in the order that the clock generator gives them:
*   sample 0: Phi1, C1 holds x = -(x_max - b1); Phi2, C1 transfers crossed (X1), C2 is the feedback capacitor,
*             DAC straight (+b1 = +0.093 V): x goes to +x_max, a step of 2 x_max - b1.
*   sample 1: Phi1, C2 holds; Phi2, C2 transfers crossed (X2), C1 (reset in Phi1) is the feedback capacitor, DAC
*             straight again: x goes back to -(x_max - b1), the same step with the other sign.
* x_max = 0.23 V differential is the stage-1 state's peak at -6 dBFS (coefficient search, a1 = 0.18).
* Each step is read 25 ns after its Phi2 starts, against the circuit's own settled value, in one run (architecture,
* section 6; design review R11): both Phi2 phases are stretched by tx = 100 ns, so that each Phi2 lasts 130.25 ns;
* what the circuit does in the first 25 ns of a Phi2 does not depend on how long that Phi2 lasts, and the settled
* value is read at the end of the same Phi2, 5.25 ns (step 1) and 5.75 ns (step 2) before it ends. Step 2 starts
* from the settled end of step 1 (C2 holds it through sample 1's Phi1).
* error_pct = 100 |x(25 ns) - x_settled| / |x_settled - x_before|, printed for both steps; static gain error is the
* model's, not this bench's. tail_pct = 100 |x(75 ns) - x_settled| / |x_settled - x_before|, for both steps: what
* the settled value still moves over the last 50 ns of its Phi2 (it must stay far below error_pct).
* The time step is at most 250 ps (an explicit maximum step); with 8 warm-up periods, runs at 20, 50, 100 and
* 250 ps gave error_pct within 0.00003% of each other at tt, and 250 ps read 0.0012% lower than 100 ps at ss_cold
* (schematic; docs/notes/settle-one-run.md). At ss_cold the held state before step 1 depends on the start-up
* transient (-0.130 to -0.151 V where -0.137 V is meant; same note): step_v prints the step that was taken.
* Warm-up: 24 clock periods before the steps (nw = 24). The OTA and its switched-capacitor CMFB start from zero;
* after 8 periods the output common mode was still 45-64 mV above its steady value and moved about 20 mV a period,
* which made the step easier (error_pct 0.0045% for step 1 at tt where a settled CMFB gives 0.018%; schematic,
* signoff sim of this bench with nw = 8, 16, 24 and 32, 2026-12-20). cmfb_drift_mv, printed twice
* (output common mode, then OTA1's first-stage common mode), is how far each moved over the last warm-up period,
* read at the end of its Phi2: the CMFB has settled when it is a fraction of a millivolt.


.include stage1.inc

* The run starts from these node voltages (uic: the operating point of a circuit of latches and charge-held nodes
* is not solved, and a failed one would silently become a transient one). C1 starts with x = -(x_max - b1) =
* -0.137 V across its two sides (summing plates at 0.8 V, output plates at 0.1815 V and 0.3185 V); the OTA and
* its CMFB start from zero and settle during the 24 warm-up periods while C1 holds its charge.
.ic v(xst.c1sa)=0.8 v(xst.c1sb)=0.8 v(xst.c1oa)=0.1815 v(xst.c1ob)=0.3185
+ v(op)=0.1815 v(on)=0.3185 v(sp)=0.8 v(sn)=0.8

.control
set num_threads=1
save v(op) v(on) v(xota.xa) v(xota.xb)
* nw warm-up periods (ts = nw clock periods), each Phi2 stretched by tx: the same numbers as in alterparam below
let nw = 24
let ts = nw*62.5e-9
let tx = 100e-9
alterparam nw=24
alterparam tx=100n
reset
let tstop = ts + 125e-9 + 2*tx
tran 0.1n $&tstop 0 250p uic
let xd = v(op) - v(on)
* the CMFB at the end of the last two warm-up periods' Phi2 (output common mode, OTA1's first-stage common mode)
let ocm = (v(op) + v(on))/2
let xcm = (v(xota.xa) + v(xota.xb))/2
let t = ts - 63.5e-9
meas tran ocm1 find ocm at=$&t
meas tran xcm1 find xcm at=$&t
let t = ts - 1e-9
meas tran ocm2 find ocm at=$&t
meas tran xcm2 find xcm at=$&t
* step 1: before (Phi2 starts at ts + 31.75 ns), 25 ns and 75 ns into Phi2, settled (Phi2 ends at ts + 62 ns + tx)
let t = ts + 31.7e-9
meas tran xb find xd at=$&t
let t = ts + 56.75e-9
meas tran xa find xd at=$&t
let t = ts + 106.75e-9
meas tran xat find xd at=$&t
let t = ts + 56.75e-9 + tx
meas tran xas find xd at=$&t
* step 2: before (Phi2 starts at ts + 94.25 ns + tx), 25 ns and 75 ns into Phi2, settled (Phi2 ends at
* ts + 125 ns + 2 tx)
let t = ts + 94.2e-9 + tx
meas tran xc find xd at=$&t
let t = ts + 119.25e-9 + tx
meas tran xdd find xd at=$&t
let t = ts + 169.25e-9 + tx
meas tran xdt find xd at=$&t
let t = ts + 119.25e-9 + 2*tx
meas tran xds find xd at=$&t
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
.endc
.end
