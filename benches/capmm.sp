Baciq capmm: relative mismatch of the exchange, DAC and stage-2 capacitor pairs of one half
*
* The capacitors of one half as built (spice/baciq_stage.spice with the first stage's and the second stage's
* parameters, spice/baciq_be.spice for C_a2), each its own cap_cmim instance, so that each draws its own mismatch
* (the kit's cap_cmim draws per instance: 1%/sqrt(area in um2) one sigma, 0.023% for 43.0 um, 0.068% for
* 14.62 um, 0.055% for 18.2 um, 0.065% for 15.27 um, 0.136% for 7.34 um):
*   stage 1: C1 and C2 of the exchange (C_out / C_CP, 43.0 um) on side a and side b; DAC1 P and N (14.62 um)
*   stage 2: C1 and C2 of its exchange (C_out2, 18.2 um) on side a and side b; DAC2 P and N (7.34 um); C_a2 P and
*            N (15.27 um)
* Each capacitor alone, driven by a bench source (1 V AC) at its bottom plate through 10 Ohm, its top plate on a
* bench source at VCMX (0.8 V) whose current is read at 1 MHz: C = Im(I) / (2 pi f). The ratios of each pair are
* what the model takes; the switches and wiring of a pair are equal by construction (the same cells, the same
* estimated loads), and the kit's cap_cmim model has no plate parasitic (left to extraction), so a capacitor
* alone gives its pair's ratio. The bottom plates sit at 0.25 V and the top plates at 0.8 V; the DC levels do not
* matter, since the kit's cap_cmim has no voltage coefficient.
*
* Prints (schematic; corner, supply, temperature and mismatch seed from signoff), each c1/c2 - 1 in %:
*   exch1_a_pct, exch1_b_pct   stage-1 exchange C1/C2 - 1, side a, side b
*   dac1_pct                   DAC1 P/N - 1
*   exch2_a_pct, exch2_b_pct   stage-2 exchange C1/C2 - 1, side a, side b
*   dac2_pct                   DAC2 P/N - 1
*   ca2_pct                    C_a2 P/N - 1
*   cout_ff, cd1_ff, cout2_ff, cd2_ff, ca2_ff   mean value of each kind, fF (the kit's corner value)

.param vdd=1.2
VSUP vsup 0 {vdd}
RSUP vsup vdd 0.5
VDRV vdrs 0 dc 0.25 ac 1
RDRV vdrs vdr 10

* one capacitor, its top plate on its own measurement source at VCMX
.subckt capm DRV w=10
XC top DRV cap_cmim w={w*1u} l={w*1u}
VM top 0 0.8
.ends

* stage 1: exchange C1, C2 of side a and side b (43.0 um); DAC1 P, N (14.62 um)
X1a1 vdr capm w=43.0
X1a2 vdr capm w=43.0
X1b1 vdr capm w=43.0
X1b2 vdr capm w=43.0
X1dp vdr capm w=14.62
X1dn vdr capm w=14.62
* stage 2: exchange (18.2 um); DAC2 (7.34 um); sampling C_a2 (15.27 um)
X2a1 vdr capm w=18.2
X2a2 vdr capm w=18.2
X2b1 vdr capm w=18.2
X2b2 vdr capm w=18.2
X2dp vdr capm w=7.34
X2dn vdr capm w=7.34
X2sp vdr capm w=15.27
X2sn vdr capm w=15.27

.control
set num_threads=1
ac lin 1 1meg 1meg
let wf = 2*pi*real(frequency)
let exch1_a_pct = 100*(imag(i(v.x1a1.vm))/imag(i(v.x1a2.vm)) - 1)
let exch1_b_pct = 100*(imag(i(v.x1b1.vm))/imag(i(v.x1b2.vm)) - 1)
let dac1_pct = 100*(imag(i(v.x1dp.vm))/imag(i(v.x1dn.vm)) - 1)
let exch2_a_pct = 100*(imag(i(v.x2a1.vm))/imag(i(v.x2a2.vm)) - 1)
let exch2_b_pct = 100*(imag(i(v.x2b1.vm))/imag(i(v.x2b2.vm)) - 1)
let dac2_pct = 100*(imag(i(v.x2dp.vm))/imag(i(v.x2dn.vm)) - 1)
let ca2_pct = 100*(imag(i(v.x2sp.vm))/imag(i(v.x2sn.vm)) - 1)
let cout_ff = 1e15*(imag(i(v.x1a1.vm)) + imag(i(v.x1a2.vm)) + imag(i(v.x1b1.vm)) + imag(i(v.x1b2.vm)))/(4*wf)
let cd1_ff = 1e15*(imag(i(v.x1dp.vm)) + imag(i(v.x1dn.vm)))/(2*wf)
let cout2_ff = 1e15*(imag(i(v.x2a1.vm)) + imag(i(v.x2a2.vm)) + imag(i(v.x2b1.vm)) + imag(i(v.x2b2.vm)))/(4*wf)
let cd2_ff = 1e15*(imag(i(v.x2dp.vm)) + imag(i(v.x2dn.vm)))/(2*wf)
let ca2_ff = 1e15*(imag(i(v.x2sp.vm)) + imag(i(v.x2sn.vm)))/(2*wf)
print exch1_a_pct
print exch1_b_pct
print dac1_pct
print exch2_a_pct
print exch2_b_pct
print dac2_pct
print ca2_pct
print cout_ff
print cd1_ff
print cout2_ff
print cd2_ff
print ca2_ff
.endc
.end
