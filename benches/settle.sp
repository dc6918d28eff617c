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
* Each step is read 25 ns after its Phi2 starts, against the circuit's own settled value: the same deck run again
* with both Phi2 phases stretched by 500 ns (alterparam tx). error_pct = 100 |x(25 ns) - x_settled| / |x_settled -
* x_before|, printed for both steps; static gain error is the model's, not this bench's.


.include stage1.inc

* The run starts from these node voltages (uic: the operating point of a circuit of latches and charge-held nodes
* is not solved, and a failed one would silently become a transient one). C1 starts with x = -(x_max - b1) =
* -0.137 V across its two sides (summing plates at 0.8 V, output plates at 0.1815 V and 0.3185 V); the OTA and
* its CMFB start from zero and settle during the 8 warm-up periods while C1 holds its charge.
.ic v(xst.c1sa)=0.8 v(xst.c1sb)=0.8 v(xst.c1oa)=0.1815 v(xst.c1ob)=0.3185
+ v(op)=0.1815 v(on)=0.3185 v(sp)=0.8 v(sn)=0.8

.control
set num_threads=1
save v(op) v(on)
* run 1: the clock as it is; run 2: both Phi2 phases stretched by 500 ns (the circuit's own settled values).
* The read times are ts (500 ns) plus the step times given above.
alterparam tx=0
reset
tran 20p 690n uic
let xd = v(op) - v(on)
meas tran xb1 find xd at=531.7n
meas tran xa1 find xd at=556.75n
meas tran xc1 find xd at=594.2n
meas tran xd1 find xd at=619.25n
alterparam tx=500n
reset
tran 20p 1690n uic
let xd = v(op) - v(on)
meas tran xb2 find xd at=531.7n
meas tran xa2 find xd at=1056.75n
meas tran xc2 find xd at=1094.2n
meas tran xd2 find xd at=1619.25n
let error_pct = 100*abs(tran1.xa1 - xa2)/abs(xa2 - xb2)
print error_pct
let error_pct = 100*abs(tran1.xd1 - xd2)/abs(xd2 - xc2)
print error_pct
let step_v = xa2 - xb2
print step_v
.endc
.end
