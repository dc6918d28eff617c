Baciq first-stage cubic error: one half's stage 1 taking an input charge at four DC levels
* A cubic error in the I and Q paths turns a complex tone at f into one at -3f (second review of the plan): for a
* tone near 4 MHz that product lands in the band. This bench measures the first stage's odd-order transfer error,
* input switches included, in the circuit of the settle bench (one half's stage 1 with its real loads, the same
* switch timing): after 8 warm-up periods the input capacitor pair samples a differential DC input u in the Phi1 of
* sample 0 through its input switches (m=4, 200 Ohm source a side, common mode VCMI) and passes it into the summing
* nodes in Phi2, on top of the sigma = -1 transfer of C1 and the DAC (both the same at every u). The output x at
* the end of that Phi2 is read at u = -2h, -h, +h, +2h with h = 0.2 V (the -6 dBFS peak) and 2h = 0.4 V (full scale).
* The odd part o(u) = (x(u) - x(-u)) / 2 = c1 u + c3 u^3 gives c1 = (8 o(h) - o(2h)) / (6 h) and
* c3 = (o(2h) - 2 o(h)) / (6 h^3); a complex tone of amplitude h through the cubic on I and on Q makes a product at
* -3f of c3 h^3 / 4, so
*   cubic_dbc = 20 log10 | (o(2h) - 2 o(h)) / (4 (8 o(h) - o(2h))) |    (the -3f product against the tone, dBc)
*   gain_a1   = c1 (the input's gain into x, a1 = 0.18 by design, sign of the straight I path)
* The deck writes the four outputs to cubic.txt; python3 -m baciq.post_cubic computes and prints both figures.
* Fifth-order terms fold into c3 here (an estimate from four points). It is a DC measure: the input's tracking
* through 0.5 pF and about 0.65 kOhm (0.3 ns) is complete long before the plate opens.
* The circuit is benches/stage1.inc, the settle bench's, with tx = 0 (nothing is stretched); only sample 0's Phi2
* is read. It keeps stage1.inc's 8 warm-up periods, after which the OTA's CMFB has not settled (the output common
* mode is still about 45 mV high at tt; the settle bench runs 24: docs/notes/settle-one-run.md). Run by
* `make cubic`; no row reads it.

.include stage1.inc

* The run starts from the settle bench's node voltages (uic): C1 holds x = -(x_max - b1) across its two sides.
.ic v(xst.c1sa)=0.8 v(xst.c1sb)=0.8 v(xst.c1oa)=0.1815 v(xst.c1ob)=0.3185
+ v(op)=0.1815 v(on)=0.3185 v(sp)=0.8 v(sn)=0.8

.control
set num_threads=1
save v(op) v(on)
* x at the end of sample 0's Phi2 (ts + 61.5 ns), for u = -2h, -h, +h, +2h
alterparam u=-0.4
reset
tran 20p 575n uic
let xd = v(op) - v(on)
meas tran xm2 find xd at=561.5n
alterparam u=-0.2
reset
tran 20p 575n uic
let xd = v(op) - v(on)
meas tran xm1 find xd at=561.5n
alterparam u=0.2
reset
tran 20p 575n uic
let xd = v(op) - v(on)
meas tran xp1 find xd at=561.5n
alterparam u=0.4
reset
tran 20p 575n uic
let xd = v(op) - v(on)
meas tran xp2 find xd at=561.5n
* the four values for the post-processing (python3 -m baciq.post_cubic), which prints gain_a1 and cubic_dbc
print tran1.xm2 tran2.xm1 tran3.xp1 xp2 > cubic.txt
.endc
.end
