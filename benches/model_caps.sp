Baciq model block run: the capacitors of both halves, the summing nodes' other capacitance, and their sampled noise
*
* One of the model's block runs (python3 -m baciq.model_blocks writes this deck into its run folder with the
* corner's header and the listed cells in front, and reads what it writes). Every capacitor is its own cap_cmim
* instance, so each draws its own mismatch (1%/sqrt(area in um2) one sigma in the kit's mismatch library).
*
* 1. Input capacitors (as benches/iqcap.sp and spice/baciq_fe.spice): 0.97 C_in (17.95 um) with its baciq_trim array
*    and the five baciq_tg switches of its plates and 10 fF wire estimates, in the Phi2 state (input plate on VCMI,
*    summing plate on a summing node held by a bench source at VCMX). The transfer capacitance is the summing
*    node's charge per volt of VCMI: C = Im(I)/(2 pi f) at 1 MHz, where the switches' RC (under 1 ns) is negligible.
*    The I pair has its trim tied at code 8 (T3 high); the Q pair takes the trim word, set to codes 0, 1, 2, 4 and 8
*    in this run (alter of four bench sources; the run keeps its mismatch draw). The array's four bits are parallel
*    branches between the same two plates (baciq_trim: a unit group and its switch a bit), so each bit adds its own
*    transfer capacitance whatever the others do, and python3 -m baciq.model_blocks composes codes 0-15 from these
*    five: C(code) = C(0) + sum of the set bits' C(2^k) - C(0). Written to caps_in.txt, one line a code: code,
*    C(I P), C(I N), C(Q P), C(Q N).
* 2. The capacitors of the two stages of each half (as benches/capmm.sp): each alone, bottom plate driven by 1 V AC
*    through 10 Ohm, top plate on its own 0 V meter: stage-1 exchange C1 and C2 on side a (P) and side b (N),
*    43.0 um; DAC1 P and N, 14.62 um; stage-2 exchange, 18.2 um; DAC2, 7.34 um; C_a2 P and N, 15.27 um; for half A
*    and half B (28 instances). The kit's cap_cmim has no plate parasitic (left to extraction) and no voltage
*    coefficient, so a capacitor alone gives its value. Written to caps_st.txt.
* 3. The summing node's other capacitance (cs): one summing node of stage 1 and of stage 2, built as in
*    spice/baciq_stage.spice (the level itself, half A) with the multiplexer switches of spice/baciq_fe.spice
*    (stage 1) or the C_a2 switches of spice/baciq_be.spice (stage 2), in a Phi2 state (C2 the feedback capacitor,
*    C1 transferring straight, DAC straight, the input multiplexer on this half). Every far plate and the outputs
*    sit on AC ground; SP and SN are driven in antiphase (0.5 V AC each), and the current into SN gives the node's
*    whole capacitance per side. python3 -m baciq.model_blocks subtracts the capacitors on the node (mean values of
*    their kind from part 2 and part 1: the replica's own instances draw their own mismatch, a difference of about
*    1 fF) and adds the OTA's input capacitance (benches/model_net.sp): what is left is the switches' junctions and
*    the wire estimates. Written to caps_cs.txt.
* 4. Sampled noise (.noise, an estimate: ngspice has no periodic noise analysis): each capacitor that samples in
*    Phi1, with the switches that are closed while it samples, its far plates on their references: the input
*    capacitor (SMP to the pin, P1E to VCMX), a DAC1 capacitor (reference switch, P1E to VCMX), a stage-1 exchange
*    capacitor in reset (V1 to VCMO, RX1 to VCMX), C_a2 (P1 to the stage-1 output, here a bench source through
*    200 Ohm, the OTA's closed-loop output resistance estimate; P1E to VCMX), a stage-2 exchange capacitor in
*    reset, a DAC2 capacitor. The output is the voltage across the capacitor, integrated from 1 kHz to 100 GHz
*    (the switches' corners lie at 0.1-5 GHz): kT/C with the switches' own thermal noise, written to caps_noise.txt
*    (V^2). No KLU (it breaks .noise).
* Sizes: every capacitor's side is a parameter that python3 -m baciq.model_blocks takes from the design's own level
* files (spice/baciq_fe.spice: the four input capacitors and each half's stage-1 cf_w and cd_w; spice/baciq_be.spice:
* each half's stage-2 cf_w, cd_w and C_a2) and writes in front of this deck, so that the model follows the circuit
* as it is, never a copy of its sizes: cin_ip_w cin_in_w cin_qp_w cin_qn_w, cf1a_w cd1a_w cf1b_w cd1b_w,
* cf2a_w cd2a_w ca2ap_w ca2an_w cf2b_w cd2b_w ca2bp_w ca2bn_w (um). A hand run sets them with .param lines.

.include ../spice/baciq_stage.spice

* ---- references (bench sources through 10 Ohm); VCMI carries the AC drive of part 1
VSUP vsup 0 {vdd}
RSUP vsup vdd 0.5
VCMI vcmis 0 dc 0.2 ac 1
RCMI vcmis vcmi 10
VPIN vpins 0 0.2
RPIN vpins vpin 10
VCMX vcmxs 0 0.8
RCMX vcmxs vcmx 10
VCMO vcmos 0 0.25
RCMO vcmos vcmo 10
VRP vrps 0 0.8
RRP vrps vrefp 10
VRN vrns 0 0.4
RRN vrns vrefn 10
VLO lo 0 0
VT0 t0 0 0
VT1 t1 0 0
VT2 t2 0 0
VT3 t3 0 {vdd}

* ---- part 1: one input capacitor with its trim and switches, Phi2 state (baciq_fe.spice XC/XK/XS/XM/XV/XA/XB)
.subckt iqc PIN SA SB T0 T1 T2 T3 VDD VSS VCMI VCMX cin_w=0
XC p2 p1 cap_cmim w={cin_w*1u} l={cin_w*1u}
XK p1 p2 T0 T1 T2 T3 VDD VSS baciq_trim
XS p1 PIN VSS VDD VDD VSS baciq_tg m=4
XM p1 VCMI VDD VSS VDD VSS baciq_tg m=4
XV p2 VCMX VSS VDD VDD VSS baciq_tg m=8
XA p2 SA VDD VSS VDD VSS baciq_tg m=8
XB p2 SB VSS VDD VDD VSS baciq_tg m=8
Cw1 p1 VSS 10f
Cw2 p2 VSS 10f
.ends
VSIP sip 0 0.8
VSIN sin 0 0.8
VSQP sqp 0 0.8
VSQN sqn 0 0.8
XIP vpin sip vcmx 0 0 0 vdd vdd 0 vcmi vcmx iqc cin_w={cin_ip_w}
XIN vpin sin vcmx 0 0 0 vdd vdd 0 vcmi vcmx iqc cin_w={cin_in_w}
XQP vpin sqp vcmx t0 t1 t2 t3 vdd 0 vcmi vcmx iqc cin_w={cin_qp_w}
XQN vpin sqn vcmx t0 t1 t2 t3 vdd 0 vcmi vcmx iqc cin_w={cin_qn_w}

* ---- part 2: the stage capacitors of both halves, each alone on its own meter, driven from VCMI's AC
.subckt capm DRV w=10
XC top DRV cap_cmim w={w*1u} l={w*1u}
VM top 0 0.8
.ends
.subckt halfcaps DRV cf1=0 cd1=0 cf2=0 cd2=0 ca2p=0 ca2n=0
X1a1 DRV capm w={cf1}
X1b1 DRV capm w={cf1}
X1a2 DRV capm w={cf1}
X1b2 DRV capm w={cf1}
X1dp DRV capm w={cd1}
X1dn DRV capm w={cd1}
X2a1 DRV capm w={cf2}
X2b1 DRV capm w={cf2}
X2a2 DRV capm w={cf2}
X2b2 DRV capm w={cf2}
X2dp DRV capm w={cd2}
X2dn DRV capm w={cd2}
X2sp DRV capm w={ca2p}
X2sn DRV capm w={ca2n}
.ends
XHA vcmi halfcaps cf1={cf1a_w} cd1={cd1a_w} cf2={cf2a_w} cd2={cd2a_w} ca2p={ca2ap_w} ca2n={ca2an_w}
XHB vcmi halfcaps cf1={cf1b_w} cd1={cd1b_w} cf2={cf2b_w} cd2={cd2b_w} ca2p={ca2bp_w} ca2n={ca2bn_w}

* ---- part 3: one summing node of each stage, Phi2 state, SP/SN driven in antiphase, everything else on AC ground
VSDP sdp 0 dc 0.8 ac 0
VSDN sdn 0 dc 0.8 ac 0
VSDP2 sdp2 0 dc 0.8 ac 0
VSDN2 sdn2 0 dc 0.8 ac 0
VOUT vout 0 0.25
* control levels: on, off
VON on 0 {vdd}
* stage 1 (ports: ... P1 P1B P2 P2B P1E P1EB H1 H1B H2 H2B V1 V1B V2 V2B RX1 RX1B RX2 RX2B O1 O1B X1 X1B O2 O2B X2 X2B
* DS DSB DX DXB): Phi2, C2 feedback (H2, O2), C1 straight transfer (V1, O1), DAC straight (DS)
XS1 vdd 0 sdp sdn vout vout vcmx vcmo vrefp vrefn
+ lo on on lo lo on lo on on lo on lo lo on lo on lo on on lo lo on on lo lo on on lo lo on baciq_stage
+ cf_w={cf1a_w} cd_w={cd1a_w} mfs=16 mfo=12 mfr=4 mds=4 mdr=2 cws=10f
* the input capacitors of this half's role (I2A closed) and the other role's switch (I2B open) on each node
XI1P vpin sdn vcmx 0 0 0 vdd vdd 0 vcmi vcmx iqc cin_w={cin_ip_w}
XI1N vpin sdp vcmx 0 0 0 vdd vdd 0 vcmi vcmx iqc cin_w={cin_in_w}
XQ1P vpin vcmx sdp 0 0 0 vdd vdd 0 vcmi vcmx iqc cin_w={cin_qp_w}
XQ1N vpin vcmx sdn 0 0 0 vdd vdd 0 vcmi vcmx iqc cin_w={cin_qn_w}
* stage 2: the same level with the stage-2 sizes; C_a2 of baciq_be.spice on the straight path (SS closed)
XS2 vdd 0 sdp2 sdn2 vout vout vcmx vcmo vrefp vrefn
+ lo on on lo lo on lo on on lo on lo lo on lo on lo on on lo lo on on lo lo on on lo lo on baciq_stage
+ cf_w={cf2a_w} cd_w={cd2a_w} mfs=8 mfo=6 mfr=2 mds=2 mdr=1 cws=5f
.subckt ca2 SS SX O1 VDD VCMX VCMO
XC p2 p1 cap_cmim w={ca2ap_w*1u} l={ca2ap_w*1u}
XTo p1 O1 0 VDD VDD 0 baciq_tg m=4
XTv p1 VCMO VDD 0 VDD 0 baciq_tg m=4
XTx p2 VCMX 0 VDD VDD 0 baciq_tg m=4
XTs p2 SS VDD 0 VDD 0 baciq_tg m=4
XTc p2 SX 0 VDD VDD 0 baciq_tg m=4
Cw1 p1 0 5f
Cw2 p2 0 5f
.ends
XA2P sdn2 sdp2 vout vdd vcmx vcmo ca2
XA2N sdp2 sdn2 vout vdd vcmx vcmo ca2

* ---- part 4: the Phi1 sampling networks, one capacitor each (separate instances: their values are not used)
* input capacitor: SMP to the pin (0.2 V), P1E to VCMX (trim array at code 8, as the I capacitor)
XNI2 ni2 ni1 cap_cmim w={cin_ip_w*1u} l={cin_ip_w*1u}
XNIK ni1 ni2 0 0 0 vdd vdd 0 baciq_trim
XNIS ni1 vpin vdd 0 vdd 0 baciq_tg m=4
XNIV ni2 vcmx vdd 0 vdd 0 baciq_tg m=8
CNIW1 ni1 0 10f
CNIW2 ni2 0 10f
* DAC1 capacitor: reference plate on VREFP (m=2), summing plate on VCMX (P1E, m=4)
XND2 nd2 nd1 cap_cmim w={cd1a_w*1u} l={cd1a_w*1u}
XNDR nd1 vrefp vdd 0 vdd 0 baciq_tg m=2
XNDV nd2 vcmx vdd 0 vdd 0 baciq_tg m=4
* stage-1 exchange capacitor in reset: output plate on VCMO (V1, m=12), summing plate on VCMX (RX1, m=4)
XNE2 ne2 ne1 cap_cmim w={cf1a_w*1u} l={cf1a_w*1u}
XNEV ne1 vcmo vdd 0 vdd 0 baciq_tg m=12
XNER ne2 vcmx vdd 0 vdd 0 baciq_tg m=4
* C_a2 sampling the stage-1 output (a bench source through 200 Ohm) via P1 (m=4), summing plate via P1E (m=4)
VO1S o1s 0 0.25
RO1S o1s o1 200
XNA2 na2 na1 cap_cmim w={ca2ap_w*1u} l={ca2ap_w*1u}
XNAO na1 o1 vdd 0 vdd 0 baciq_tg m=4
XNAV na2 vcmx vdd 0 vdd 0 baciq_tg m=4
* stage-2 exchange capacitor in reset (V1 m=6, RX1 m=2)
XNF2 nf2 nf1 cap_cmim w={cf2a_w*1u} l={cf2a_w*1u}
XNFV nf1 vcmo vdd 0 vdd 0 baciq_tg m=6
XNFR nf2 vcmx vdd 0 vdd 0 baciq_tg m=2
* DAC2 capacitor (reference m=1, P1E m=2)
XNG2 ng2 ng1 cap_cmim w={cd2a_w*1u} l={cd2a_w*1u}
XNGR ng1 vrefp vdd 0 vdd 0 baciq_tg m=1
XNGV ng2 vcmx vdd 0 vdd 0 baciq_tg m=2

.control
set num_threads=1
option numdgt=12
* ---- part 1 and 2: the trim codes of each bit; each ac also measures the stage capacitors (unchanged by the code)
op
let vs = v(vsup)
set vsl = "$&vs"
setplot const
let vdl = $vsl
foreach cs 0 1 2 4 8
  let code = $cs
  let b0 = code - 2*floor(code/2)
  let b1 = floor(code/2) - 2*floor(code/4)
  let b2 = floor(code/4) - 2*floor(code/8)
  let b3 = floor(code/8)
  let l0 = b0*vdl
  let l1 = b1*vdl
  let l2 = b2*vdl
  let l3 = b3*vdl
  alter vt0 dc = $&l0
  alter vt1 dc = $&l1
  alter vt2 dc = $&l2
  alter vt3 dc = $&l3
  ac lin 1 1meg 1meg
  let w = 2*pi*real(frequency)
  let cc = $cs
  let cip = imag(i(vsip))/w
  let cin = imag(i(vsin))/w
  let cqp = imag(i(vsqp))/w
  let cqn = imag(i(vsqn))/w
  print cc cip cin cqp cqn >> caps_in.txt
  if $cs eq 0
    foreach h a b
      foreach c 1a1 1b1 1a2 1b2 1dp 1dn 2a1 2b1 2a2 2b2 2dp 2dn 2sp 2sn
        let c{$h}{$c} = imag(i(v.xh{$h}.x{$c}.vm))/w
        print c{$h}{$c} >> caps_st.txt
      end
    end
  end
  setplot const
end
* ---- part 3: the summing nodes (VCMI's drive off, SP/SN in antiphase)
alter vcmi ac = 0
alter vsdp ac = 0.5
alter vsdn ac = -0.5
alter vsdp2 ac = 0.5
alter vsdn2 ac = -0.5
ac lin 1 1meg 1meg
let w = 2*pi*real(frequency)
let csn1 = imag(i(vsdn)/v(sdn))/w
let csn2 = imag(i(vsdn2)/v(sdn2))/w
print csn1 csn2 > caps_cs.txt
* ---- part 4: the sampled noise of each Phi1 network
alter vsdp ac = 0
alter vsdn ac = 0
alter vsdp2 ac = 0
alter vsdn2 ac = 0
* the noise analyses' nominal input sources need an AC value (the figure read is the output noise)
alter vpin ac = 1
alter vrp ac = 1
alter vcmo ac = 1
alter vo1s ac = 1
noise v(ni2,ni1) vpin dec 10 1k 100g
let n_in = onoise_total^2
print n_in >> caps_noise.txt
noise v(nd2,nd1) vrp dec 10 1k 100g
let n_dac1 = onoise_total^2
print n_dac1 >> caps_noise.txt
noise v(ne2,ne1) vcmo dec 10 1k 100g
let n_exch1 = onoise_total^2
print n_exch1 >> caps_noise.txt
noise v(na2,na1) vo1s dec 10 1k 100g
let n_ca2 = onoise_total^2
print n_ca2 >> caps_noise.txt
noise v(nf2,nf1) vcmo dec 10 1k 100g
let n_exch2 = onoise_total^2
print n_exch2 >> caps_noise.txt
noise v(ng2,ng1) vrp dec 10 1k 100g
let n_dac2 = onoise_total^2
print n_dac2 >> caps_noise.txt
rusage totalcputime
.endc
.end
