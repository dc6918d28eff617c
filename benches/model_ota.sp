Baciq model block run: OTA1 of both halves and OTA2 of both halves, DC transfer, output range and offset
*
* One of the model's block runs (python3 -m baciq.model_blocks writes this deck into its run folder with the
* corner's header and the listed cells in front, and reads what it writes). The four OTAs of the modulator as built
* (xschem/baciq_ota1, baciq_ota2: every matched device its own instance, so each OTA draws its own mismatch) fed by
* one bias block (xschem/baciq_bias, the modulator's: IBN1A, IBN1B, IBN2A, IBN2B) from the 10 uA bench current,
* supply through 0.5 Ohm. P1 low and P2 high, the Phi2 state, in which the stage transfers.
*
* DC servos as in benches/otaos.sp: each OTA's inputs sit at VCMX -+ half of (VODT - output DM) (unity feedback onto
* a target output difference VODT), and the SC CMFBs' charge state is reproduced by the servos of ota_stb (VC = VB7 +
* VCM(out) - VCMO, VC1 = XR + VCM(X) - VXR). The input sources are zero-volt meters with no series resistor, so
* that V(INP) - V(INN) is the servo's value exactly (a gate leakage through 1 kOhm would read as microvolts of input).
* The behavioural servos are bench fixtures standing for the capacitor network's DC state, not parts of the signal
* path. The servo's expressions are linear, so every Newton iterate holds them exactly: the input difference is
* VODT minus the output difference to machine precision, and the tighter tolerance below (reltol 1e-5) keeps the
* output's own error under a microvolt (runs at reltol 1e-6 and 5 mV steps gave a0 within 0.03%, tt, 2026-12-20).
*
* Run: DC sweeps of VODT from 0 to +0.7 V and from 0 to -0.7 V in 10 mV steps (each point continued from the
* last), written to ota_dc_pos.txt and ota_dc_neg.txt (VODT, then output DM and input DM of OTA1 A, OTA1 B, OTA2 A,
* OTA2 B). python3 -m baciq.model_blocks
* takes from it the incremental gain d(out)/d(in) between neighbouring points: a0 at zero output difference, the
* output range where the gain has fallen to 1/10 of a0 on either side, and the offset (the input difference at
* zero output difference). With the servos' ideal CMFB state the output common mode stays at VCMO, as the SC CMFB
* holds it on average.

.option reltol=1e-5 vntol=1e-9 rshunt=1e11

VSUP vsup 0 {vdd}
RSUP vsup vdd 0.5
VCMX vcmxs 0 0.8
RCMX vcmxs vcmx 10
VCMO vcmos 0 0.25
RCMO vcmos vcmo 10
IBIAS vsup ibias 10u
XB vdd 0 ibias ibn1a ibn1b ibn2a ibn2b baciq_bias
* target output difference, swept
VODT vodt 0 dc 0 ac 0

* the four OTAs in the Phi2 state (P1 = 0, P2 = VDD)
X1A vdd 0 i1ap i1an o1ap o1an vcmo ibn1a 0 vdd baciq_ota1
X1B vdd 0 i1bp i1bn o1bp o1bn vcmo ibn1b 0 vdd baciq_ota1
X2A vdd 0 i2ap i2an o2ap o2an vcmo ibn2a 0 vdd baciq_ota2
X2B vdd 0 i2bp i2bn o2bp o2bn vcmo ibn2b 0 vdd baciq_ota2

* the servos of one OTA (bench fixtures): unity feedback onto VODT, and the two SC CMFB charge states
.subckt mservo INP INN OUTP OUTN VCMX VODT VCMO VC VB7 VC1 XR XA XB VXR
BSP esp 0 v = V(VCMX) + 0.5*(V(VODT) - V(OUTP) + V(OUTN))
VMP esp INP 0
BSN esn 0 v = V(VCMX) - 0.5*(V(VODT) - V(OUTP) + V(OUTN))
VMN esn INN 0
BSC esc 0 v = V(VB7) + 0.5*(V(OUTP) + V(OUTN)) - V(VCMO)
RSC esc VC 1k
BS1 es1 0 v = V(XR) + 0.5*(V(XA) + V(XB)) - V(VXR)
RS1 es1 VC1 1k
.ends
XS1A i1ap i1an o1ap o1an vcmx vodt vcmo x1a.vc x1a.vb7 x1a.vc1 x1a.xr x1a.xa x1a.xb x1a.vxr mservo
XS1B i1bp i1bn o1bp o1bn vcmx vodt vcmo x1b.vc x1b.vb7 x1b.vc1 x1b.xr x1b.xa x1b.xb x1b.vxr mservo
XS2A i2ap i2an o2ap o2an vcmx vodt vcmo x2a.vc x2a.vb7 x2a.vc1 x2a.xr x2a.xa x2a.xb x2a.vxr mservo
XS2B i2bp i2bn o2bp o2bn vcmx vodt vcmo x2b.vc x2b.vb7 x2b.vc1 x2b.xr x2b.xa x2b.xb x2b.vxr mservo

* starting guesses (those of benches/otaos.sp, for each OTA)
.nodeset v(o1ap)=0.25 v(o1an)=0.25 v(x1a.vc)=0.4 v(x1a.vc1)=0.4 v(x1a.xa)={vdd-0.56} v(x1a.xb)={vdd-0.56}
.nodeset v(x1a.vxr)={vdd-0.56} v(x1a.fa)={vdd-0.15} v(x1a.fb)={vdd-0.15} v(x1a.s)=0.37 v(x1a.t)=0.2
.nodeset v(x1a.vbp)={vdd-0.52} v(x1a.vbpc)={vdd-0.72} v(x1a.vbnc)=0.63 v(x1a.vb7)=0.42 v(x1a.xr)=0.38
.nodeset v(o1bp)=0.25 v(o1bn)=0.25 v(x1b.vc)=0.4 v(x1b.vc1)=0.4 v(x1b.xa)={vdd-0.56} v(x1b.xb)={vdd-0.56}
.nodeset v(x1b.vxr)={vdd-0.56} v(x1b.fa)={vdd-0.15} v(x1b.fb)={vdd-0.15} v(x1b.s)=0.37 v(x1b.t)=0.2
.nodeset v(x1b.vbp)={vdd-0.52} v(x1b.vbpc)={vdd-0.72} v(x1b.vbnc)=0.63 v(x1b.vb7)=0.42 v(x1b.xr)=0.38
.nodeset v(o2ap)=0.25 v(o2an)=0.25 v(x2a.vc)=0.4 v(x2a.vc1)=0.4 v(x2a.xa)={vdd-0.56} v(x2a.xb)={vdd-0.56}
.nodeset v(x2a.vxr)={vdd-0.56} v(x2a.fa)={vdd-0.15} v(x2a.fb)={vdd-0.15} v(x2a.s)=0.37 v(x2a.t)=0.2
.nodeset v(x2a.vbp)={vdd-0.52} v(x2a.vbpc)={vdd-0.72} v(x2a.vbnc)=0.63 v(x2a.vb7)=0.42 v(x2a.xr)=0.38
.nodeset v(o2bp)=0.25 v(o2bn)=0.25 v(x2b.vc)=0.4 v(x2b.vc1)=0.4 v(x2b.xa)={vdd-0.56} v(x2b.xb)={vdd-0.56}
.nodeset v(x2b.vxr)={vdd-0.56} v(x2b.fa)={vdd-0.15} v(x2b.fb)={vdd-0.15} v(x2b.s)=0.37 v(x2b.t)=0.2
.nodeset v(x2b.vbp)={vdd-0.52} v(x2b.vbpc)={vdd-0.72} v(x2b.vbnc)=0.63 v(x2b.vb7)=0.42 v(x2b.xr)=0.38

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
* two sweeps out from zero, where the operating point is easy to find (a sweep that starts in saturation at
* -0.7 V needed ngspice's source stepping and 31 CPU-s at ss_cold, sample 2)
dc vodt 0 0.7 0.01
let d1a = v(o1ap) - v(o1an)
let e1a = v(i1ap) - v(i1an)
let d1b = v(o1bp) - v(o1bn)
let e1b = v(i1bp) - v(i1bn)
let d2a = v(o2ap) - v(o2an)
let e2a = v(i2ap) - v(i2an)
let d2b = v(o2bp) - v(o2bn)
let e2b = v(i2bp) - v(i2bn)
wrdata ota_dc_pos.txt d1a e1a d1b e1b d2a e2a d2b e2b
dc vodt 0 -0.7 -0.01
let d1a = v(o1ap) - v(o1an)
let e1a = v(i1ap) - v(i1an)
let d1b = v(o1bp) - v(o1bn)
let e1b = v(i1bp) - v(i1bn)
let d2a = v(o2ap) - v(o2an)
let e2a = v(i2ap) - v(i2an)
let d2b = v(o2bp) - v(o2bn)
let e2b = v(i2bp) - v(i2bn)
wrdata ota_dc_neg.txt d1a e1a d1b e1b d2a e2a d2b e2b
rusage totalcputime
.endc
.end
