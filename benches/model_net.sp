Baciq model block run: OTA1 and OTA2 in their Phi2 networks, closed-loop response, input capacitance and output noise
*
* One of the model's block runs (python3 -m baciq.model_blocks writes this deck into its run folder with the
* corner's header and the listed cells in front, and reads what it writes). OTA1 of half A and OTA2 of half A
* (xschem/baciq_ota1, baciq_ota2 as built) from the bias block (IBN1A, IBN2A; the two other outputs into
* diode-connected loads of OTA1's mirror device), each in its Phi2 network as benches/ota_stb.sp builds it
* (stb_net1, stb_net2 of benches/stb_nets.inc, which that deck includes too: the feedback capacitor, the transfer capacitor, the input
* capacitor or C_a2, the DAC capacitor, with their baciq_tg switches held in the Phi2 state and the wire
* estimates), with the loop closed at the output pins. The DC state comes from the servos of ota_stb (DC only:
* 1 MOhm / 1 uF and 10 MOhm, so from 1 MHz up they are a 10 MOhm shunt to AC ground): the summing nodes at VCMX
* with zero output difference, the SC CMFBs' charge state. A 0 V meter sits between each summing node and the
* OTA's input pin.
*
* 1. One AC sweep (20 points a decade, 1 MHz to 10 GHz): the DAC capacitors' references carry +-0.5 V AC (a
*    differential step of the DAC), so the output is the closed loop's response H(f) = -(C_D/C_f) T/(1 + T) with
*    the network's own feedback factor and load. Written to net_ac.txt (frequency, real and imaginary parts of
*    each stage's output difference). python3 -m baciq.model_blocks normalises H to its 1 MHz value and fits a
*    two-pole closed loop: the natural frequency where the phase has turned by 90 degrees and the damping
*    from the magnitude there (|H| = 1/(2 zeta)); the settling error left after a Phi2 follows from the two-pole
*    step response. The same sweep's first point gives each OTA's input capacitance per side, Im(I/V)/(2 pi f)
*    at the input pin (its gate with the real operating point's Miller effect), written to net_cin.txt.
* 2. Two .noise runs (an estimate: ngspice has no periodic noise analysis; no KLU, which breaks .noise): the
*    differential voltage across each stage's feedback capacitors (what they freeze at the end of Phi2: the
*    OTA's noise and the switches' thermal noise in the closed loop), integrated from 1 MHz to 10 GHz. Below
*    1 MHz the OTA's 1/f noise moves slowly, as an offset does, and the swapping puts a half's slow errors at DC
*    and fs/2, out of band; above, the noise aliases white. Written to net_noise.txt (V^2).

.option rshunt=1e11

VSUP vsup 0 {vdd}
RSUP vsup vdd 0.5
IBIAS vsup ibias 10u
XB vdd 0 ibias ibn1a ibn1b ibn2a ibn2b baciq_bias
XL1 ibn1b ibn1b 0 0 sg13_lv_nmos w=6u l=1u ng=3 m=1
XL2 ibn2b ibn2b 0 0 sg13_lv_nmos w=6u l=1u ng=3 m=1
VODT vodt 0 0

* ---- the networks' reference sources, the networks and the DC servos, as ota_stb builds them (one file for both)
.include ../benches/stb_nets.inc

XR1 vcmx1 vcmo1 vcmi1 vrefp1 vrefn1 stb_refs
XR2 vcmx2 vcmo2 vcmi2 vrefp2 vrefn2 stb_refs

* ---- OTA1 in its Phi2 network (E2 on, E1 off), input meters between summing nodes and pins
X1 vdd 0 i1p i1n o1p o1n vcmo1 ibn1a 0 vdd baciq_ota1
VMP1 s1p i1p 0
VMN1 s1n i1n 0
XN1 o1p o1n s1n s1p vdd 0 0 vdd vdd vcmx1 vcmo1 vcmi1 vrefp1 vrefn1 stb_net1
XS1 s1p s1n o1p o1n vcmx1 vodt vcmo1 x1.vc x1.vb7 x1.vc1 x1.xr x1.xa x1.xb x1.vxr stb_servo
* ---- OTA2 in its Phi2 network
X2 vdd 0 i2p i2n o2p o2n vcmo2 ibn2a 0 vdd baciq_ota2
VMP2 s2p i2p 0
VMN2 s2n i2n 0
XN2 o2p o2n s2n s2p vdd 0 0 vdd vdd vcmx2 vcmo2 vcmi2 vrefp2 vrefn2 stb_net2
XS2 s2p s2n o2p o2n vcmx2 vodt vcmo2 x2.vc x2.vb7 x2.vc1 x2.xr x2.xa x2.xb x2.vxr stb_servo

* the state each stage freezes at the end of Phi2: the differential voltage across its two feedback capacitors
* (plates FA1-FA2 of side a, FB1-FB2 of side b); a noiseless controlled source reads it for .noise
EX1 x1s 0 vol='V(xn1.fa1) - V(xn1.fa2) - V(xn1.fb1) + V(xn1.fb2)'
EX2 x2s 0 vol='V(xn2.fa1) - V(xn2.fa2) - V(xn2.fb1) + V(xn2.fb2)'

.nodeset v(o1p)=0.25 v(o1n)=0.25 v(s1p)=0.8 v(s1n)=0.8 v(x1.vc)=0.4 v(x1.vc1)=0.4 v(x1.xa)={vdd-0.56} v(x1.xb)={vdd-0.56}
.nodeset v(x1.vxr)={vdd-0.56} v(x1.fa)={vdd-0.15} v(x1.fb)={vdd-0.15} v(x1.s)=0.37 v(x1.t)=0.2 v(x1.ga)=0.2 v(x1.gb)=0.2
.nodeset v(x1.vbp)={vdd-0.52} v(x1.vbpc)={vdd-0.72} v(x1.vbnc)=0.63 v(x1.vb7)=0.42 v(x1.xr)=0.38
.nodeset v(o2p)=0.25 v(o2n)=0.25 v(s2p)=0.8 v(s2n)=0.8 v(x2.vc)=0.4 v(x2.vc1)=0.4 v(x2.xa)={vdd-0.56} v(x2.xb)={vdd-0.56}
.nodeset v(x2.vxr)={vdd-0.56} v(x2.fa)={vdd-0.15} v(x2.fb)={vdd-0.15} v(x2.s)=0.37 v(x2.t)=0.2 v(x2.ga)=0.2 v(x2.gb)=0.2
.nodeset v(x2.vbp)={vdd-0.52} v(x2.vbpc)={vdd-0.72} v(x2.vbnc)=0.63 v(x2.vb7)=0.42 v(x2.xr)=0.38

.control
set num_threads=1
set wr_singlescale
option numdgt=12
* ---- 1. closed-loop response to a differential DAC step, both stages in one sweep
alter v.xr1.vrp ac = 0.5
alter v.xr1.vrn ac = -0.5
alter v.xr2.vrp ac = 0.5
alter v.xr2.vrn ac = -0.5
ac dec 20 1meg 10g
let h1 = v(o1p) - v(o1n)
let h2 = v(o2p) - v(o2n)
let h1r = real(h1)
let h1i = imag(h1)
let h2r = real(h2)
let h2i = imag(h2)
wrdata net_ac.txt h1r h1i h2r h2i
let w = 2*pi*real(frequency[0])
let cin1 = imag(i(vmp1)[0]/v(i1p)[0])/w
let cin2 = imag(i(vmp2)[0]/v(i2p)[0])/w
print cin1 cin2 > net_cin.txt
alter v.xr1.vrp ac = 0
alter v.xr1.vrn ac = 0
alter v.xr2.vrp ac = 0
alter v.xr2.vrn ac = 0
* ---- 2. output noise of each stage (the noise input source needs an AC value; the figure is the output's)
alter v.xr1.vrp ac = 1
noise v(x1s) v.xr1.vrp dec 10 1meg 10g
let n_ota1 = onoise_total^2
print n_ota1 > net_noise.txt
alter v.xr2.vrp ac = 1
noise v(x2s) v.xr2.vrp dec 10 1meg 10g
let n_ota2 = onoise_total^2
print n_ota2 >> net_noise.txt
rusage totalcputime
.endc
.end
