Baciq drawn first stage trim: the Q path's charge gain over the I path's at the trim codes, on baciq_fe
* The trim word's span and steps as the drawn block gives them: baciq_fe as one instance, which signoff supplies as
* its extracted netlist (signoff/baciq_fe.toml), so that every coupling of the layout between the trim arrays, the
* input plates and the summing nodes is in the figure. The same measurement as benches/iqcap.sp on the schematic
* (the transfer capacitance from an input pin into a summing node held at VCMX, at 1 MHz), here through the whole
* drawn path: pin, SMP switch, input plate, main capacitor and trim array, multiplexer switch, summing node.
*
* Static switch levels: SMP closed (input plates on the pins) and I2A or I2B closed (summing-side plates on half A's
* or half B's summing nodes); ICM and P1E open. A continuous path from pin to summing node moves the same charge per
* volt as the sampled one does between Phi1 (input plate on the pin) and Phi2 (input plate on VCMI): the transfer
* capacitance between the input plate's net and the summing node, with any node of the path that no switch holds
* dividing as it does between the two phases. The four summing nodes are held at VCMX by behavioural conductances
* of 0.1 S from the bench (BS* below: a virtual ground for the measurement; a node's own admittance at 1 MHz, about
* 6 uS a pF, is under 1e-4 of it), and the current each takes is the charge per second: C = |g v(node)| / (2 pi f v).
* The OTAs and the DAC hang on those nodes and take none of it. Every other capacitor plate of the stage has a DC
* path, so that the operating point is solved directly (with C1 in an OTA's feedback and C2 floating it failed gmin
* and source stepping and took 28 CPU-seconds as a transient: hand run, 2026-12-21): C1 and C2 of each half on
* their reset nets (RX, V closed), the DAC's summing-side plates on the summing nodes (DS closed, P2 on its
* references), every other switch of the stage open. OTA1's inputs sit at VCMX and its two CMFB control nets at
* the switched-capacitor CMFB's fixed point (as benches/settle_fe.sp pins them for its start, here for the whole
* run); no figure reads the OTAs.
*
* Each path is driven alone, 0.5 V differential at its pins (0.25 V a pin, antiphase) through 200 Ohm a pin:
*   I2A: I into half A (C_inI P to SAN, N to SAP), Q into half B crossed (C_inQ P to SBP, N to SBN);
*   I2B: I into half B (P to SBN, N to SBP), Q into half A crossed (P to SAP, N to SAN).
* The differential transfer capacitance of a path into a half is C = (i(SN) - i(SP)) / v for I and
* (i(SP) - i(SN)) / v for Q (v = v(P pin) - v(N pin)). In the loop each input path feeds the two halves in turn
* (the halves swap every sample), so the in-band gain of a path is the mean of its two halves, and the figure is
*   Q/I - 1 = (C_Q,A + C_Q,B) / (C_I,A + C_I,B) - 1   at each trim code (the I pair is tied at code 8 in the block).
*
* Prints (extracted; corner, supply and temperature from signoff):
*   cin_i_ff                        C_inI, the mean of its two halves, fF
*   qi_c0_pct ... qi_c15_pct        Q/I - 1 at codes 0, 1, 2, 4, 7, 8, 9, 15, %
*   step_b0_pct ... step_b3_pct     each bit alone against code 0, per unit of its weight: (Q/I(2^k) - Q/I(0)) / 2^k
*   step_c78_pct, step_c89_pct      the steps from code 7 to 8 (every bit changes) and from 8 to 9
*   step_max_pct, step_min_pct      the largest and smallest of those six steps
*   qi_half_ab_pct                  half A's Q/I - 1 minus half B's at code 8 (printed only: the swap moves it out of
*                                   band)

.param vdd=1.2
.param rd=150

* ---- supply, references and bias (as benches/fe1.inc: each from a bench source through a source impedance)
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
IBNA vdd ibna 10u
IBNB vdd ibnb 10u

* ---- the input pins: VCMI with the AC drive (set by the sweep below), each through 200 Ohm
VINIP inipsrc 0 dc 0.2 ac 0.25
VININ ininsrc 0 dc 0.2 ac 0.25 180
VINQP inqpsrc 0 dc 0.2 ac 0
VINQN inqnsrc 0 dc 0.2 ac 0 180
RINIP inipsrc inip 200
RININ ininsrc inin 200
RINQP inqpsrc inqp 200
RINQN inqnsrc inqn 200

* ---- static switch controls, each pin from a bench level through rd = 150 Ohm (the clock generator's drivers)
VON won 0 {vdd}
VOFF woff 0 0
* the multiplexer (I2A closed first; the sweep moves it) and the trim word (set by the sweep)
VSELA wsa 0 {vdd}
VSELAB wsab 0 0
VSELB wsb 0 0
VSELBB wsbb 0 {vdd}
VT0 wt0 0 0
VT1 wt1 0 0
VT2 wt2 0 0
VT3 wt3 0 {vdd}
RI2A wsa i2a {rd}
RI2AB wsab i2ab {rd}
RI2B wsb i2b {rd}
RI2BB wsbb i2bb {rd}
RT0 wt0 trim0 {rd}
RT1 wt1 trim1 {rd}
RT2 wt2 trim2 {rd}
RT3 wt3 trim3 {rd}
* input plates on the pins, summing-side plates off VCMX
RSMP won smp {rd}
RSMPB woff smpb {rd}
RICM woff icm {rd}
RICMB won icmb {rd}
RP1E woff p1e {rd}
RP1EB won p1eb {rd}
* each OTA's exchange capacitors on their reset nets (RX, V) and its DAC's summing-side plates on the summing
* nodes (DS); every other switch of the stage open
RP1 woff p1 {rd}
RP1B won p1b {rd}
RP2 won p2 {rd}
RP2B woff p2b {rd}
RH1 woff h1 {rd}
RH1B won h1b {rd}
RH2 woff h2 {rd}
RH2B won h2b {rd}
RV1 won v1 {rd}
RV1B woff v1b {rd}
RV2 won v2 {rd}
RV2B woff v2b {rd}
RRX1 won rx1 {rd}
RRX1B woff rx1b {rd}
RRX2 won rx2 {rd}
RRX2B woff rx2b {rd}
RO1A woff o1a {rd}
RO1AB won o1ab {rd}
RX1A woff x1a {rd}
RX1AB won x1ab {rd}
RO2A woff o2a {rd}
RO2AB won o2ab {rd}
RX2A woff x2a {rd}
RX2AB won x2ab {rd}
RDSA won dsa {rd}
RDSAB woff dsab {rd}
RDXA woff dxa {rd}
RDXAB won dxab {rd}
RO1B woff o1b {rd}
RO1BB won o1bb {rd}
RX1B woff x1b {rd}
RX1BB won x1bb {rd}
RO2B woff o2b {rd}
RO2BB won o2bb {rd}
RX2B woff x2b {rd}
RX2BB won x2bb {rd}
RDSB won dsb {rd}
RDSBB woff dsbb {rd}
RDXB woff dxb {rd}
RDXBB won dxbb {rd}

* ---- the drawn first stage
XFE vdd 0 inip inin inqp inqn vcmi vcmx vcmo vrefp vrefn ibna ibnb trim3 trim2 trim1 trim0
+ oa1p oa1n ob1p ob1n
+ p1 p1b p1e p1eb p2 p2b smp smpb icm icmb i2a i2ab i2b i2bb h1 h1b h2 h2b v1 v1b v2 v2b rx1 rx1b rx2 rx2b
+ o1a o1ab x1a x1ab o2a o2ab x2a x2ab dsa dsab dxa dxab
+ o1b o1bb x1b x1bb o2b o2bb x2b x2bb dsb dsbb dxb dxbb
+ baciq_fe

* ---- the measurement's virtual grounds: the four summing nodes held at VCMX (the current into each is g v(node))
.param gs=0.1
BSAP 0 xfe.sap I = {gs}*(v(vcmx) - v(xfe.sap))
BSAN 0 xfe.san I = {gs}*(v(vcmx) - v(xfe.san))
BSBP 0 xfe.sbp I = {gs}*(v(vcmx) - v(xfe.sbp))
BSBN 0 xfe.sbn I = {gs}*(v(vcmx) - v(xfe.sbn))
* each OTA's CMFB control nets at the switched-capacitor CMFB's fixed point (benches/settle_fe.sp's pins, held)
.param gpin=1m
BPVCA 0 xfe.xotaa.vc I = {gpin}*((v(oa1p) + v(oa1n))/2 + v(xfe.xotaa.vb7) - v(vcmo) - v(xfe.xotaa.vc))
BPVCB 0 xfe.xotab.vc I = {gpin}*((v(ob1p) + v(ob1n))/2 + v(xfe.xotab.vb7) - v(vcmo) - v(xfe.xotab.vc))
BPV1A 0 xfe.xotaa.vc1 I = {gpin}*((v(xfe.xotaa.xa) + v(xfe.xotaa.xb))/2 + v(xfe.xotaa.xr) - v(xfe.xotaa.vxr)
+ - v(xfe.xotaa.vc1))
BPV1B 0 xfe.xotab.vc1 I = {gpin}*((v(xfe.xotab.xa) + v(xfe.xotab.xb))/2 + v(xfe.xotab.xr) - v(xfe.xotab.vxr)
+ - v(xfe.xotab.vc1))

.control
set num_threads=1
save v(vdd) v(xfe.sap) v(xfe.san) v(xfe.sbp) v(xfe.sbn)
op
let vs = v(vdd)
set vsl = "$&vs"
setplot const
let vdl = $vsl
* codes measured: the ends, each bit alone, and both sides of the carry at 8
let codes = vector(8)
let codes[0] = 0
let codes[1] = 1
let codes[2] = 2
let codes[3] = 4
let codes[4] = 7
let codes[5] = 8
let codes[6] = 9
let codes[7] = 15
* cq[k], cqa[k], cqb[k]: C_inQ through both halves, half A, half B at codes[k]; ci, cia, cib: C_inI
let cq = vector(8)
let cqa = vector(8)
let cqb = vector(8)
let ci = 0
let cia = 0
let cib = 0
* the gain of a path: the current per volt, g |v(SN) - v(SP)| / |v(P pin) - v(N pin)| at 1 MHz (sign from the
* wiring above); capacitances in aF through shell variables, which keep six digits
* 1. the I pair alone, into half A (I2A) and into half B (I2B), at code 8
let sel = 0
while sel lt 2
  setplot const
  if sel eq 0
    alter vsela dc = $&vdl
    alter vselab dc = 0
    alter vselb dc = 0
    alter vselbb dc = $&vdl
  else
    alter vsela dc = 0
    alter vselab dc = $&vdl
    alter vselb dc = $&vdl
    alter vselbb dc = 0
  end
  alter @vinip[acmag] = 0.25
  alter @vinin[acmag] = 0.25
  alter @vinqp[acmag] = 0
  alter @vinqn[acmag] = 0
  ac lin 1 1meg 1meg
  let w = 2*pi*real(frequency)
  if sel eq 0
    let cx = 1e18*0.1*abs(v(xfe.san) - v(xfe.sap))/(w*0.5)
  else
    let cx = 1e18*0.1*abs(v(xfe.sbn) - v(xfe.sbp))/(w*0.5)
  end
  set scx = "$&cx"
  setplot const
  if sel eq 0
    let cia = $scx
  else
    let cib = $scx
  end
  let sel = sel + 1
end
let ci = (cia + cib)/2
* 2. the Q pair alone at each code, into half B (I2A) and into half A (I2B)
alter @vinip[acmag] = 0
alter @vinin[acmag] = 0
alter @vinqp[acmag] = 0.25
alter @vinqn[acmag] = 0.25
let k = 0
while k lt 8
  setplot const
  let code = codes[k]
  let l0 = (code - 2*floor(code/2))*vdl
  let l1 = (floor(code/2) - 2*floor(code/4))*vdl
  let l2 = (floor(code/4) - 2*floor(code/8))*vdl
  let l3 = floor(code/8)*vdl
  alter vt0 dc = $&l0
  alter vt1 dc = $&l1
  alter vt2 dc = $&l2
  alter vt3 dc = $&l3
  let sel = 0
  while sel lt 2
    setplot const
    if sel eq 0
      alter vsela dc = $&vdl
      alter vselab dc = 0
      alter vselb dc = 0
      alter vselbb dc = $&vdl
    else
      alter vsela dc = 0
      alter vselab dc = $&vdl
      alter vselb dc = $&vdl
      alter vselbb dc = 0
    end
    ac lin 1 1meg 1meg
    let w = 2*pi*real(frequency)
    if sel eq 0
      let cx = 1e18*0.1*abs(v(xfe.sbp) - v(xfe.sbn))/(w*0.5)
    else
      let cx = 1e18*0.1*abs(v(xfe.sap) - v(xfe.san))/(w*0.5)
    end
    set scx = "$&cx"
    setplot const
    if sel eq 0
      let cqb[k] = $scx
    else
      let cqa[k] = $scx
    end
    let sel = sel + 1
  end
  let cq[k] = (cqa[k] + cqb[k])/2
  let k = k + 1
end
* Q/I - 1 at each code, %
let qi = 100*(cq/ci - 1)
let cin_i_ff = ci/1000
let qi_c0_pct = qi[0]
let qi_c1_pct = qi[1]
let qi_c2_pct = qi[2]
let qi_c4_pct = qi[3]
let qi_c7_pct = qi[4]
let qi_c8_pct = qi[5]
let qi_c9_pct = qi[6]
let qi_c15_pct = qi[7]
let step_b0_pct = qi[1] - qi[0]
let step_b1_pct = (qi[2] - qi[0])/2
let step_b2_pct = (qi[3] - qi[0])/4
let step_b3_pct = (qi[5] - qi[0])/8
let step_c78_pct = qi[5] - qi[4]
let step_c89_pct = qi[6] - qi[5]
let steps = vector(6)
let steps[0] = step_b0_pct
let steps[1] = step_b1_pct
let steps[2] = step_b2_pct
let steps[3] = step_b3_pct
let steps[4] = step_c78_pct
let steps[5] = step_c89_pct
let step_max_pct = vecmax(steps)
let step_min_pct = vecmin(steps)
let qi_half_ab_pct = 100*(cqa[5]/cia - cqb[5]/cib)
echo "trim_fe: C_inQ (aF) through half A and half B at codes 0 1 2 4 7 8 9 15; C_inI (aF) through A and B:"
print cqa
print cqb
print cia cib
print cin_i_ff
print qi_c0_pct
print qi_c1_pct
print qi_c2_pct
print qi_c4_pct
print qi_c7_pct
print qi_c8_pct
print qi_c9_pct
print qi_c15_pct
print step_b0_pct
print step_b1_pct
print step_b2_pct
print step_b3_pct
print step_c78_pct
print step_c89_pct
print step_max_pct
print step_min_pct
print qi_half_ab_pct
.endc
.end
