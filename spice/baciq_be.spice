* baciq_be: the second stage of both halves and their comparators (hand-written).
*
* Stage 2 of each half samples its own half's stage-1 output x1(n) in Phi1 on C_a2 (P capacitor on OUT1P, N on
* OUT1N; summing-side plate at VCMX, opened first by P1E) and in Phi2 passes it into OTA2's summing nodes straight
* (SS, sigma = +1: P capacitor to SN) or crossed (SX, sigma = -1): the stage-2 sample takes the half's sigma like
* every other charge (design-review DR1). It carries its state with the same C1/C2 exchange as stage 1
* (spice/baciq_stage.spice) and has DAC2 with the same sign rule as DAC1.
*   C_out2 = 0.5 pF (18.2 um square), C_a2 = 0.352 pF (15.27 um, a2 = 0.705: the -6 dBFS state's 99.9th
*   percentile is 0.53 full scale), C_D2 = 0.082 pF (7.34 um, b2 = 2 C_D2 / C_out2 = 0.327 = 2 a2 b1); values from
*   the coefficient search (python/baciq/coefficients.toml).
* Each comparator (baciq_cmp, StrongARM with PMOS inputs at the OTA's 0.25 V output level) fires on CKC's rising
* edge, the end of Phi2, on x2(n+1); its SR latch holds the decision through the next Phi2, where the clock
* generator turns it into the DAC's sign.
* Switches (baciq_tg multiplicity): stage-2 summing side m=8 and output side m=6 (0.5 pF: about 0.4 kOhm each at
* ss_cold, half the impedance ratio of stage 1); sampling plate m=4 on the stage-1 output (0.25 V) and m=4 at the
* summing side.

.subckt baciq_be VDD VSS VCMX VCMO VREFP VREFN IBNA IBNB OA1P OA1N OB1P OB1N CKC QA QAB QB QBB
+ P1 P1B P1E P1EB P2 P2B H1 H1B H2 H2B V1 V1B V2 V2B RX1 RX1B RX2 RX2B
+ O1A O1AB X1A X1AB O2A O2AB X2A X2AB SSA SSAB SXA SXAB DSA DSAB DXA DXAB
+ O1B O1BB X1B X1BB O2B O2BB X2B X2BB SSB SSBB SXB SXBB DSB DSBB DXB DXBB

* ---- half A: sampling capacitors (bottom plate c1 on the stage-1 output, top plate c0 on the summing side)
XCap ap2 ap1 cap_cmim w=15.27u l=15.27u
XTapo ap1 OA1P P1 P1B VDD VSS baciq_tg m=4
XTapv ap1 VCMO P2 P2B VDD VSS baciq_tg m=4
XTapx ap2 VCMX P1E P1EB VDD VSS baciq_tg m=4
XTaps ap2 SAN2 SSA SSAB VDD VSS baciq_tg m=4
XTapc ap2 SAP2 SXA SXAB VDD VSS baciq_tg m=4
XCan an2 an1 cap_cmim w=15.27u l=15.27u
XTano an1 OA1N P1 P1B VDD VSS baciq_tg m=4
XTanv an1 VCMO P2 P2B VDD VSS baciq_tg m=4
XTanx an2 VCMX P1E P1EB VDD VSS baciq_tg m=4
XTans an2 SAP2 SSA SSAB VDD VSS baciq_tg m=4
XTanc an2 SAN2 SXA SXAB VDD VSS baciq_tg m=4
XOTAA VDD VSS SAP2 SAN2 OA2P OA2N VCMO IBNA P1 P2 baciq_ota2
XSTA VDD VSS SAP2 SAN2 OA2P OA2N VCMX VCMO VREFP VREFN
+ P1 P1B P2 P2B P1E P1EB H1 H1B H2 H2B V1 V1B V2 V2B RX1 RX1B RX2 RX2B O1A O1AB X1A X1AB O2A O2AB X2A X2AB DSA DSAB DXA DXAB
+ baciq_stage cf_w=18.2 cd_w=7.34 mfs=8 mfo=6 mfr=2 mds=2 mdr=1 cws=5f
XCMPA VDD VSS OA2P OA2N CKC QA QAB baciq_cmp

* ---- half B
XCbp bp2 bp1 cap_cmim w=15.27u l=15.27u
XTbpo bp1 OB1P P1 P1B VDD VSS baciq_tg m=4
XTbpv bp1 VCMO P2 P2B VDD VSS baciq_tg m=4
XTbpx bp2 VCMX P1E P1EB VDD VSS baciq_tg m=4
XTbps bp2 SBN2 SSB SSBB VDD VSS baciq_tg m=4
XTbpc bp2 SBP2 SXB SXBB VDD VSS baciq_tg m=4
XCbn bn2 bn1 cap_cmim w=15.27u l=15.27u
XTbno bn1 OB1N P1 P1B VDD VSS baciq_tg m=4
XTbnv bn1 VCMO P2 P2B VDD VSS baciq_tg m=4
XTbnx bn2 VCMX P1E P1EB VDD VSS baciq_tg m=4
XTbns bn2 SBP2 SSB SSBB VDD VSS baciq_tg m=4
XTbnc bn2 SBN2 SXB SXBB VDD VSS baciq_tg m=4
XOTAB VDD VSS SBP2 SBN2 OB2P OB2N VCMO IBNB P1 P2 baciq_ota2
XSTB VDD VSS SBP2 SBN2 OB2P OB2N VCMX VCMO VREFP VREFN
+ P1 P1B P2 P2B P1E P1EB H1 H1B H2 H2B V1 V1B V2 V2B RX1 RX1B RX2 RX2B O1B O1BB X1B X1BB O2B O2BB X2B X2BB DSB DSBB DXB DXBB
+ baciq_stage cf_w=18.2 cd_w=7.34 mfs=8 mfo=6 mfr=2 mds=2 mdr=1 cws=5f
XCMPB VDD VSS OB2P OB2N CKC QB QBB baciq_cmp

* estimated wire loads on the sampling plates and the comparator inputs' lines
Cwap1 ap1 VSS 5f
Cwan1 an1 VSS 5f
Cwap2 ap2 VSS 5f
Cwan2 an2 VSS 5f
Cwbp1 bp1 VSS 5f
Cwbn1 bn1 VSS 5f
Cwbp2 bp2 VSS 5f
Cwbn2 bn2 VSS 5f
.ends baciq_be
