* baciq_fe: the first stage of both halves (hand-written). Drawn later as one common-centroid block.
*
* The input sampling capacitors stay fixed to I and Q (C_inI, C_inQ, 0.5 pF each side) and pass their charge to
* the half that plays that role through the input multiplexer. In Phi1 the input plate samples the pin (SMP) or,
* with SHORT, VCMI; the summing-side plate sits at VCMX (P1E, opened first: bottom-plate sampling). In Phi2 the
* input plate goes to VCMI (ICM) and the summing-side plate to half A (I2A) or half B (I2B):
*   I2A (SEL = 0, A plays I): C_inI straight into A (P capacitor to A's SN, N to A's SP), C_inQ crossed into B.
*   I2B (SEL = 1, A plays Q): C_inI straight into B, C_inQ crossed into A.
* The Q capacitors are wired crossed because the half playing Q applies sigma = -1 to every charge (design-review
* DR1); the I input always enters straight. No I input line crosses a Q input line: the crossing of the Q pair is
* inside the Q multiplexer, at the Q side.
*
* Each capacitor is 0.97 C_in (485 fF) plus a binary trim array (baciq_trim, 2.14 fF units, code 0-15; an off
* bit's units sit on VSS). The Q pair takes the trim word; the I pair carries the same array tied at the fixed code 8
* (T3 = 1), so that both paths see the same parasitics: C_inI = 0.97 C_in + 8 units = 503 fF; C_inQ spans
* -3.40% (code 0) to +2.98% (code 15) about it in 0.425% steps (bench iqcap, tt, schematic, 2026-12-21). Drawn,
* each unit's top-plate metal adds about 0.25 fF: -3.83% to +3.31% in 0.455-0.480% steps at tt (bench trim_fe,
* extracted; docs/notes/layout-trim-off-bits.md).
*
* Each half's stage 1 is OTA1 with the exchange network and DAC1 of spice/baciq_stage.spice, sized from the
* coefficient search (python/baciq/coefficients.toml: a1/b1 = 0.775, b2/(2 a2 b1) = 1, a1 = 0.18):
*   C_out = C_CP = 2.78 pF, 43.0 um square (a1 = C_in / C_out = 0.18: the -6 dBFS state's 99.9th percentile,
*   0.55 full scale = 0.22 V differential, stays inside the OTA's output window, design-review DR11),
*   C_D1 = 0.323 pF, 14.62 um square (b1 = 2 C_D1 / C_out = 0.232).
* Switches (baciq_tg multiplicity): inputs m=4 (0.2 V, NMOS about 0.45 kOhm at ss_cold with 0.5 pF: 0.2 ns);
* multiplexer m=8 (0.8 V, PMOS about 0.4 kOhm); summing side of C_out m=16 and output side m=12 (about 0.2 kOhm
* each at ss_cold: the switch resistance sits inside the OTA's feedback loop, where 2.78 pF is 0.6 kOhm at
* 100 MHz).

.subckt baciq_fe VDD VSS INIP ININ INQP INQN VCMI VCMX VCMO VREFP VREFN IBNA IBNB TRIM3 TRIM2 TRIM1 TRIM0
+ OA1P OA1N OB1P OB1N
+ P1 P1B P1E P1EB P2 P2B SMP SMPB ICM ICMB I2A I2AB I2B I2BB H1 H1B H2 H2B V1 V1B V2 V2B RX1 RX1B RX2 RX2B
+ O1A O1AB X1A X1AB O2A O2AB X2A X2AB DSA DSAB DXA DXAB
+ O1B O1BB X1B X1BB O2B O2BB X2B X2BB DSB DSBB DXB DXBB

* ---- input capacitors: bottom plate (c1) on the input side, top plate (c0) on the summing side
XCip ip2 ip1 cap_cmim w=17.95u l=17.95u
XKip ip1 ip2 VSS VSS VSS VDD VDD VSS baciq_trim
XSip ip1 INIP SMP SMPB VDD VSS baciq_tg m=4
XMip ip1 VCMI ICM ICMB VDD VSS baciq_tg m=4
XVip ip2 VCMX P1E P1EB VDD VSS baciq_tg m=8
XAip ip2 SAN I2A I2AB VDD VSS baciq_tg m=8
XBip ip2 SBN I2B I2BB VDD VSS baciq_tg m=8

XCin in2 in1 cap_cmim w=17.95u l=17.95u
XKin in1 in2 VSS VSS VSS VDD VDD VSS baciq_trim
XSin in1 ININ SMP SMPB VDD VSS baciq_tg m=4
XMin in1 VCMI ICM ICMB VDD VSS baciq_tg m=4
XVin in2 VCMX P1E P1EB VDD VSS baciq_tg m=8
XAin in2 SAP I2A I2AB VDD VSS baciq_tg m=8
XBin in2 SBP I2B I2BB VDD VSS baciq_tg m=8

* Q pair, crossed: the P capacitor goes to a summing node SP, the N capacitor to SN
XCqp qp2 qp1 cap_cmim w=17.95u l=17.95u
XKqp qp1 qp2 TRIM0 TRIM1 TRIM2 TRIM3 VDD VSS baciq_trim
XSqp qp1 INQP SMP SMPB VDD VSS baciq_tg m=4
XMqp qp1 VCMI ICM ICMB VDD VSS baciq_tg m=4
XVqp qp2 VCMX P1E P1EB VDD VSS baciq_tg m=8
XAqp qp2 SBP I2A I2AB VDD VSS baciq_tg m=8
XBqp qp2 SAP I2B I2BB VDD VSS baciq_tg m=8

XCqn qn2 qn1 cap_cmim w=17.95u l=17.95u
XKqn qn1 qn2 TRIM0 TRIM1 TRIM2 TRIM3 VDD VSS baciq_trim
XSqn qn1 INQN SMP SMPB VDD VSS baciq_tg m=4
XMqn qn1 VCMI ICM ICMB VDD VSS baciq_tg m=4
XVqn qn2 VCMX P1E P1EB VDD VSS baciq_tg m=8
XAqn qn2 SBN I2A I2AB VDD VSS baciq_tg m=8
XBqn qn2 SAN I2B I2BB VDD VSS baciq_tg m=8

* estimated wire loads on the input capacitors' plates (the input lines run about 50 um to the array)
Cwip1 ip1 VSS 10f
Cwin1 in1 VSS 10f
Cwqp1 qp1 VSS 10f
Cwqn1 qn1 VSS 10f
Cwip2 ip2 VSS 10f
Cwin2 in2 VSS 10f
Cwqp2 qp2 VSS 10f
Cwqn2 qn2 VSS 10f

* ---- half A, stage 1
XOTAA VDD VSS SAP SAN OA1P OA1N VCMO IBNA P1 P2 baciq_ota1
XSTA VDD VSS SAP SAN OA1P OA1N VCMX VCMO VREFP VREFN
+ P1 P1B P2 P2B P1E P1EB H1 H1B H2 H2B V1 V1B V2 V2B RX1 RX1B RX2 RX2B O1A O1AB X1A X1AB O2A O2AB X2A X2AB DSA DSAB DXA DXAB
+ baciq_stage cf_w=43.0 cd_w=14.62 mfs=16 mfo=12 mfr=4 mds=4 mdr=2 cws=10f

* ---- half B, stage 1
XOTAB VDD VSS SBP SBN OB1P OB1N VCMO IBNB P1 P2 baciq_ota1
XSTB VDD VSS SBP SBN OB1P OB1N VCMX VCMO VREFP VREFN
+ P1 P1B P2 P2B P1E P1EB H1 H1B H2 H2B V1 V1B V2 V2B RX1 RX1B RX2 RX2B O1B O1BB X1B X1BB O2B O2BB X2B X2BB DSB DSBB DXB DXBB
+ baciq_stage cf_w=43.0 cd_w=14.62 mfs=16 mfo=12 mfr=4 mds=4 mdr=2 cws=10f
.ends baciq_fe

