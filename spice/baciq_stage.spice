* baciq_stage: the switched-capacitor network around one integrator OTA of one half (used for stage 1 in the
* first stage level, spice/baciq_fe.spice, and for stage 2 in spice/baciq_be.spice). Hand-written.
*
* One stage of a half computes x(n+1) = sigma * [ x(n) + (input branches of the level above) - b * sigma * v ].
* The OTA (outside this file) has inputs SP, SN (summing nodes at VCMX) and outputs OP, ON (at VCMO); the
* feedback capacitors run from OP to SN (side a) and from ON to SP (side b).
*
* The carried state (the exchange of the first stage in the reference's Fig. 7): two equal capacitors C1 and C2
* per side trade places every sample. The one that was the feedback capacitor in Phi2 holds x(n) in Phi1 while the
* other one is reset to (VCMX, VCMO). In Phi2 the reset one is the feedback capacitor and the holder becomes a
* transfer capacitor: its output plate goes to VCMO and its summing plate stays on its own node (sigma = +1) or
* moves to the other node (sigma = -1), so that its charge re-enters with the half's sigma. Over two samples C1
* and C2 each hold once, so their mismatch moves out of band.
* The summing node is never left floating: the reset capacitor joins as the new feedback capacitor at the end of
* Phi1 (after its reset switches and the samplers' summing-side switches have opened), before the holder leaves
* the output, and the feedback capacitor of Phi2 stays on through the Phi2-Phi1 gap as the next holder. The two
* capacitors share the summing node's charge for a moment; the charge, and so the state, is kept.
*   H1: C1 output plate on the output (feedback and hold); V1: C1 output plate on VCMO (transfer and reset).
*   O1/X1: C1 summing plate on its own node (feedback, hold, straight transfer) / on the other node (crossed
*   transfer). RX1: C1 summing plate on VCMX (reset). H2, V2, O2, X2, RX2 for C2.
* The one-bit DAC: a capacitor pair whose reference plates swap between VREFP and VREFN every sample (the P
* capacitor VREFP in Phi1 and VREFN in Phi2, the N capacitor the reverse: plates only ever at a reference,
* design-review DR12), and whose summing plates go straight (DS: P capacitor to SN) or crossed (DX) by
* sigma XOR v, as the clock generator decodes it. Straight adds +b, crossed -b (b = 2 Cd / Cf in full-scale units).
*
* Plates: the MIM top plate (c0, TopMetal1) faces the summing node, the bottom plate (c1, Metal5) the driven side.
* Parameters: cf_w, cd_w (um): sides of the square feedback/carry and DAC capacitors (cap_cmim, 1.5 fF/um2 plus
* 0.04 fF/um of edge); mfs, mfo, mfr: baciq_tg multiplicity on the summing side, the output side and the reset;
* mds, mdr: DAC summing side and reference side; cws: estimated wiring on each summing and plate node (F).
* Estimated wire loads (plain capacitors, labelled Cw*) stand for the routing until the stage is drawn.

.subckt baciq_stage VDD VSS SP SN OP ON VCMX VCMO VREFP VREFN
+ P1 P1B P2 P2B P1E P1EB H1 H1B H2 H2B V1 V1B V2 V2B RX1 RX1B RX2 RX2B O1 O1B X1 X1B O2 O2B X2 X2B DS DSB DX DXB
+ cf_w=43.0 cd_w=14.62 mfs=16 mfo=12 mfr=4 mds=4 mdr=2 cws=10f

* ---- C1, side a (summing plate c1sa on SN, output plate c1oa on OP) and side b (SP, ON)
XC1a c1sa c1oa cap_cmim w={cf_w*1u} l={cf_w*1u}
XT1ao c1oa OP H1 H1B VDD VSS baciq_tg m={mfo}
XT1av c1oa VCMO V1 V1B VDD VSS baciq_tg m={mfo}
XT1as c1sa SN O1 O1B VDD VSS baciq_tg m={mfs}
XT1ax c1sa SP X1 X1B VDD VSS baciq_tg m={mfs}
XT1ar c1sa VCMX RX1 RX1B VDD VSS baciq_tg m={mfr}
XC1b c1sb c1ob cap_cmim w={cf_w*1u} l={cf_w*1u}
XT1bo c1ob ON H1 H1B VDD VSS baciq_tg m={mfo}
XT1bv c1ob VCMO V1 V1B VDD VSS baciq_tg m={mfo}
XT1bs c1sb SP O1 O1B VDD VSS baciq_tg m={mfs}
XT1bx c1sb SN X1 X1B VDD VSS baciq_tg m={mfs}
XT1br c1sb VCMX RX1 RX1B VDD VSS baciq_tg m={mfr}

* ---- C2, the other capacitor of each pair
XC2a c2sa c2oa cap_cmim w={cf_w*1u} l={cf_w*1u}
XT2ao c2oa OP H2 H2B VDD VSS baciq_tg m={mfo}
XT2av c2oa VCMO V2 V2B VDD VSS baciq_tg m={mfo}
XT2as c2sa SN O2 O2B VDD VSS baciq_tg m={mfs}
XT2ax c2sa SP X2 X2B VDD VSS baciq_tg m={mfs}
XT2ar c2sa VCMX RX2 RX2B VDD VSS baciq_tg m={mfr}
XC2b c2sb c2ob cap_cmim w={cf_w*1u} l={cf_w*1u}
XT2bo c2ob ON H2 H2B VDD VSS baciq_tg m={mfo}
XT2bv c2ob VCMO V2 V2B VDD VSS baciq_tg m={mfo}
XT2bs c2sb SP O2 O2B VDD VSS baciq_tg m={mfs}
XT2bx c2sb SN X2 X2B VDD VSS baciq_tg m={mfs}
XT2br c2sb VCMX RX2 RX2B VDD VSS baciq_tg m={mfr}

* ---- DAC: P capacitor (reference plate dp1: VREFP in Phi1, VREFN in Phi2) and N capacitor (the reverse)
XCdp dp2 dp1 cap_cmim w={cd_w*1u} l={cd_w*1u}
XTdpr dp1 VREFP P1 P1B VDD VSS baciq_tg m={mdr}
XTdpf dp1 VREFN P2 P2B VDD VSS baciq_tg m={mdr}
XTdpv dp2 VCMX P1E P1EB VDD VSS baciq_tg m={mds}
XTdps dp2 SN DS DSB VDD VSS baciq_tg m={mds}
XTdpx dp2 SP DX DXB VDD VSS baciq_tg m={mds}
XCdn dn2 dn1 cap_cmim w={cd_w*1u} l={cd_w*1u}
XTdnr dn1 VREFN P1 P1B VDD VSS baciq_tg m={mdr}
XTdnf dn1 VREFP P2 P2B VDD VSS baciq_tg m={mdr}
XTdnv dn2 VCMX P1E P1EB VDD VSS baciq_tg m={mds}
XTdns dn2 SP DS DSB VDD VSS baciq_tg m={mds}
XTdnx dn2 SN DX DXB VDD VSS baciq_tg m={mds}

* ---- estimated wire loads (until drawn): each summing node, each plate node, each output
CwSP SP VSS {2*cws}
CwSN SN VSS {2*cws}
CwOP OP VSS {2*cws}
CwON ON VSS {2*cws}
Cws1a c1sa VSS {cws}
Cwo1a c1oa VSS {cws}
Cws1b c1sb VSS {cws}
Cwo1b c1ob VSS {cws}
Cws2a c2sa VSS {cws}
Cwo2a c2oa VSS {cws}
Cws2b c2sb VSS {cws}
Cwo2b c2ob VSS {cws}
Cwdp2 dp2 VSS {cws}
Cwdp1 dp1 VSS {cws}
Cwdn2 dn2 VSS {cws}
Cwdn1 dn1 VSS {cws}
.ends baciq_stage
