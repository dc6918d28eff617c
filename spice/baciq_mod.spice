* baciq_mod: the whole modulator (hand-written top level). Ports as the architecture's section 3.
*
*   INIP ININ INQP INQN  differential I and Q inputs, common mode VCMI; 0 dBFS = 0.4 V differential peak
*   VCMI VCMX VCMO       bench common-mode references: inputs 0.20 V, summing nodes 0.80 V, OTA outputs 0.25 V
*   VREFP VREFN          bench references 0.80 / 0.40 V (full scale VREFP - VREFN = 0.4 V)
*   IBIAS                the 10 uA bench bias current, flowing in
*   CLK                  the 16 MHz bench clock; RSTN the sequencer's reset (active low)
*   TEST1 TEST0          00 normal, 01/10 roles frozen (A = I / A = Q), 11 inputs shorted to VCMI
*   TRIM3..TRIM0         the static trim word of the Q input capacitors
*   OUTI OUTQ            the de-swapped one-bit streams, registered on CLK's falling edge
*
* Blocks: BIAS (wide-swing cascoded mirrors, one 10 uA output to each OTA), CLKGEN (phases, retimed selects,
* drivers), SEQ (the synthesised sequencer as kit standard cells, build/seq/baciq_seq.spice), FE (inputs and
* stage 1 of both halves), BE (stage 2 and the comparators). Levels are included here once.

.include baciq_stage.spice
.include baciq_fe.spice
.include baciq_be.spice
.include ../build/seq/baciq_seq.spice

.subckt baciq_mod VDD VSS INIP ININ INQP INQN VCMI VCMX VCMO VREFP VREFN IBIAS CLK RSTN TEST1 TEST0
+ TRIM3 TRIM2 TRIM1 TRIM0 OUTI OUTQ

XBIAS VDD VSS IBIAS IBN1A IBN1B IBN2A IBN2B baciq_bias

XSEQ VDD VSS CLK RSTN TEST1 TEST0 QA QB SEL SIGA SIGB EXC SHORT OUTI OUTQ baciq_seq

XCLK VDD VSS CLK SEL SIGA SIGB EXC SHORT QA QB
+ P1 P1B P1E P1EB P2 P2B SMP SMPB ICM ICMB I2A I2AB I2B I2BB H1 H1B H2 H2B V1 V1B V2 V2B RX1 RX1B RX2 RX2B
+ O1A O1AB X1A X1AB O2A O2AB X2A X2AB SSA SSAB SXA SXAB DSA DSAB DXA DXAB
+ O1B O1BB X1B X1BB O2B O2BB X2B X2BB SSB SSBB SXB SXBB DSB DSBB DXB DXBB CKC
+ baciq_clkgen

XFE VDD VSS INIP ININ INQP INQN VCMI VCMX VCMO VREFP VREFN IBN1A IBN1B TRIM3 TRIM2 TRIM1 TRIM0
+ OA1P OA1N OB1P OB1N
+ P1 P1B P1E P1EB P2 P2B SMP SMPB ICM ICMB I2A I2AB I2B I2BB H1 H1B H2 H2B V1 V1B V2 V2B RX1 RX1B RX2 RX2B
+ O1A O1AB X1A X1AB O2A O2AB X2A X2AB DSA DSAB DXA DXAB
+ O1B O1BB X1B X1BB O2B O2BB X2B X2BB DSB DSBB DXB DXBB
+ baciq_fe

XBE VDD VSS VCMX VCMO VREFP VREFN IBN2A IBN2B OA1P OA1N OB1P OB1N CKC QA QAB QB QBB
+ P1 P1B P1E P1EB P2 P2B H1 H1B H2 H2B V1 V1B V2 V2B RX1 RX1B RX2 RX2B
+ O1A O1AB X1A X1AB O2A O2AB X2A X2AB SSA SSAB SXA SXAB DSA DSAB DXA DXAB
+ O1B O1BB X1B X1BB O2B O2BB X2B X2BB SSB SSBB SXB SXBB DSB DSBB DXB DXBB
+ baciq_be

* supply decoupling owned by the IP: a thin-oxide NMOS capacitor (gate on VDD) of about 500 pF (12.7 fF/um2 over
* 1970 um x 2 um x 10; L = 2 um keeps its channel resistance near 0.04 Ohm). Behind a pad and bond wire of 0.5 Ohm
* and 1 nH it holds VDD within 1.196-1.200 V through the clock edges at tt, where with none the supply rang from
* 1.133 to 1.297 V (four-cycle runs of the modulator deck, schematic, 2026-12-20); about 16 uA of gate leakage.
XMDEC VSS VDD VSS VSS sg13_lv_nmos w=1970u l=2u ng=100 m=10

* estimated wire loads of the sequencer's and comparators' connections to the clock generator
CwQA QA VSS 10f
CwQB QB VSS 10f
CwSEL SEL VSS 5f
CwEXC EXC VSS 5f
.ends baciq_mod
