# Layout: the CMFB control net VC1 beside the CMFB's switched plates spoiled the drawn first stage's settling

**Seen.** settle_fe on the extraction of the first cut (layout-fe-first-cut.md) missed 0.1% at ss_cold (0.143%) and
ss_hot (0.102%), with a slow tail (tail_pct 0.025% at ss_cold, 50 ns after the step) and the OTAs' common modes
still moving 5-17 mV a period after the warm-up; the same bench on the schematic without wire loads read 0.0185% at
ss_cold with 0.19 mV a period (settle-fe-warm-up.md). The extraction's parasitics made the 8x.

**Runs** (hand runs of copies of the extracted settle_fe deck of `signoff sim signoff/baciq_fe.toml settle_fe --corner
ss_cold --out build/lfx/base_sscold`, 2026-12-21: ngspice, one thread, the kit's .spiceinit, PDK=ihp-sg13g2, with
selected wiring capacitances of cells.spice set to 0 or moved to VSS; build/lfx/x/NAME). error_pct of steps 1 and 2
(the row reads the worse), tail_pct of step 1, cmfb_drift_mv of half A (output, first stage):

| run | wiring changed (both OTAs where it says OTA) | error_pct (%) | tail_pct (%) | drift (mV) | CPU s |
|---|---|---|---|---|---|
| base (signoff sim) | none | 0.1433, 0.0474 | 0.0251 | 7.0, 11.9 | 173 |
| sum0 | all of SAP, SAN, SBP, SBN (298 capacitors, 984 fF) to 0 | 0.1397, 0.0483 | 0.0245 | 7.0, 11.9 | 165 |
| ota0 | every net inside OTA1 (848, 1464 fF) to 0 | 0.0118, 0.0086 | 0.0007 | 0.65, 0.64 | 155 |
| cmfb0 | the CMFB control nets VC and VC1 (116, 233 fF) to 0 | 0.0109, 0.0051 | 0.0006 | 6.1, 1.7 | 172 |
| vc_0 | VC alone (54, 129 fF) to 0 | 0.1131, 0.0218 | 0.0152 | 3.1, 10.0 | 163 |
| vc1_0 | VC1 alone (64, 113 fF) to 0 | 0.0158, 0.0029 | 0.0010 | 4.2, 3.0 | 164 |
| shield1 | VC1's couplings to every net but VDD and VSS moved to VSS (same total) | 0.0221, 0.0055 | 0.0030 | 4.1, 3.0 | 172 |
| vc1sw | only VC1's couplings to the CMFB plates UA, UB, WA, WB, BA, BB, TA, TB (16, 76 fF) to 0 | 0.0200, 0.0022 | 0.0021 | 4.2, 2.9 | 170 |

The summing nodes' 251-292 fF of wiring, the largest on the block, move the figure by 0.004% (sum0). The miss is
VC1's: not its load (shield1 keeps the same capacitance, to VSS, and reads 0.022%), but its coupling to the
switched plates of the CMFBs (vc1sw: 0.020%).

**Cause.** VC1 (OTA1's first-stage CMFB: the gates of M8A/M8B, held by CC1A/CC1B, 2 x 19 fF, and corrected by the
sampling capacitors CS1A/CS1B, 2 x 9.6 fF) had 59 fF of wiring, 36.5 fF of it to the CMFBs' switched plates: UA
18.8 fF, UB 6.8, BA 5.8, WA 5.1 (half A; half B alike). Its tracks lay beside them: in OTA1's NMOS S/D channel
(... TA, VC, VCMO, BA, UA, VC1, WA ...) and in the OTA capacitors' channel (... BA, VC1, UA ...), and the jumpers of
UA, VC and VC1 between those two channels ran side by side 0.6 um apart over 26-36 um. Each of those plates jumps
at every phase edge (UA between VC1 and XR, WA between XA and VXR, BA between OA1P and VCMO); the likely reading,
not traced further, is that each edge puts on VC1 a charge comparable to the CMFB's own correction, and that BA's
and WA's follow one output only and so follow the signal. VC, the output stage's CMFB net (2 x 74 fF), had 13 fF to TA and 6 fF to TB, a smaller part (vc_0: 0.113%).

**Changed** (layout/baciq_fe.py). VC1 and VC take the outer edge of each channel that carries them, where no other
net's stub crosses them, with guard tracks the whole length of theirs: OTA1's NMOS gate channel VDD, VC1, VSS, VC,
IBN (the rest, with P1 and P2, nearer the gates); its S/D channel ... VDD, VC, VSS, VC1 (VC1 outermost, facing the
PMOS gate channel's VBP); the OTA capacitors' channel VSS, VC1, VDD, VC, IBN (three more tracks, 19 of 20). The
jumpers of VC and VC1 keep 2 um from every other net's Metal4 (0.36 um before). The circuit, the devices and their
placement are unchanged; the area grows by 1,414 um2 (224,669 um2, 588.9 x 381.5 um, `make layout`). A first version guarded VC with
VCMO (build/lfx/g2_*); VCMO carries the reset switches' charge, so it is no shield, and VDD and IBN took its place
(with VCMO: tt 0.0127%, ss_cold 0.0090%, ss_hot 0.0091%, ff_hot 0.0734%; with VDD and IBN, below: 0.0128%,
0.0108%, 0.0124%, 0.0757%).

Checks (`make layout`; `signoff run signoff/baciq_fe.toml --only drc,lvs,pex -j 2 --out build/lfx/chk3`, 2026-12-21):
drc no violation, lvs match, pex runs, the crossing check PASS (14 I and 14 Q input nets, no overlap).
tests/faults/fe_missing_cap_via.patch was regenerated for the new line numbers (the same Via4 of C1a in half A);
`signoff run signoff/baciq_fe.toml --only faults -j 1 --out build/lfx/flt`: PASS, the fault caught by lvs (204 nets
in the layout against 203 in the schematic).

**Result.** Extracted after the change (half A; B alike): VC1 61.1 fF (VSS 30.1, VDD 10.2, UA 6.8, UB 6.9, BA and
WA under 0.4 fF); VC 75.5 fF (VSS 28.1, VDD 15.8, IBNA 8.9, TA 5.9, TB 6.6). Summing nodes and input plates as
before (this change does not touch them): SAP 268 fF, SAN 262, SBP 292, SBN 251; ip1 82, ip2 89, in1 57, in2 50,
qp1 84, qp2 88, qn1 61, qn2 52 fF.

`signoff sim signoff/baciq_fe.toml settle_fe --corner C --out build/lfx/g3_C` (extracted, one thread, 250 ps,
reltol 1e-4, gear; CPU s is the user time of the whole command, extraction included):

| corner | error_pct step 1, 2 (%) | tail_pct (%) | step_v (V) | cmfb_drift_mv A out, 1st stage | cmfb_drift_b_mv | error_b_pct (%) | CPU s |
|---|---|---|---|---|---|---|---|
| tt | 0.0099, 0.0128 | 0.0011, 0.0018 | 0.3705 | 14.3, 4.4 | 14.7, 3.3 | 0.0086, 0.0044 | 147 |
| ss_cold | 0.0108, 0.0026 | 0.0011, 0.0005 | 0.3710 | 1.6, 5.0 | 0.8, 6.8 | 0.0311, 0.0177 | 161 |
| ss_hot | 0.0124, 0.0090 | 0.0024, 0.0019 | 0.3720 | 0.9, 4.8 | 0.0, 6.7 | 0.0346, 0.0034 | 156 |
| ff_hot | 0.0385, 0.0757 | 0.0029, 0.0085 | 0.3696 | 28.5, 14.4 | 30.0, 14.1 | 0.0051, 0.0426 | 148 |

Against the first cut: ss_cold 0.143% to 0.011%, ss_hot 0.102% to 0.012%, tt 0.035% to 0.013%; the slow tail is
gone at those corners (tail_pct at ss_cold 0.025% to 0.0011%). Intermediate layouts: the channel order and guards
without the jumpers' 2 um (build/lfx/g1_*) read 0.0077% at ss_cold and 0.0056% at ss_hot.

**Seen at ff_hot.** ff_hot reads 0.076% where the first cut read 0.038%, its common modes moving 28.5 mV (output)
and 14.4 mV (first stage) over the last warm-up period where they moved 15.6 and 4.2 mV. Hand runs of the ff_hot
deck with nw = 13 (settled: under 0.4 mV a period; build/lfx/x/ffl13*, one thread, 370-397 CPU-s each):

| extraction | error_pct step 1, 2 (%) | tail_pct (%) | output CM, first-stage CM (V) |
|---|---|---|---|
| first cut | 0.0502, 0.0276 | 0.0053, 0.0041 | 0.177, 0.812 |
| this layout | 0.0395, 0.0886 | 0.0026, 0.0092 | 0.134, 0.855 |
| this layout, VC's and VC1's couplings moved to VSS | 0.0769, 0.1159 | 0.0047, 0.0119 | 0.128, 0.867 |

The schematic without wire loads, the same deck with nw = 13 (build/lfx/x/sch13, from `signoff sim
signoff/baciq_fe.toml settle_fe --corner ff_hot --schematic --out build/lfx/sch_ff`, 123 CPU-s): 0.0334% and
0.0204%, output common mode 0.240 V, first stage 0.821 V (nw = 3, signoff sim: 0.0341%).

On the extraction, ff_hot's CMFBs come to rest with the output common mode 60-120 mV under VCMO (0.25 V) where the
schematic's rests 10 mV under it, and the lower it rests the worse step 2 settles (the output sinks' headroom on
the low side). The first cut's couplings into VC1 happened to pull that rest point up; with VC1 clean it lies lower,
and with VC and VC1 ideally shielded lower still, so what pulls it down is other wiring of the OTA, not VC's or
VC1's. Which wiring was not found.

**Still open.** The row passes at all four corners with the bench as it is (nw = 3), but at ff_hot the settled
figure is 0.089% (step 2), 11% under the limit, against 0.050% for the first cut and 0.033% for the schematic:
the wiring that moves the CMFBs' rest point at ff_hot (output common mode 0.13 V against 0.24 V on the schematic)
is the next thing to find, with the hand runs above (zeroing groups of OTA nets) at ff_hot with nw = 13. The
bench's start pins each CMFB at its ideal equilibrium rather than its real one (settle-fe-warm-up.md), so with
nw = 3 the figures carry up to about 0.06% (ff_hot) of warm-up at that note's 0.002% a mV. VC1 keeps 6.8 and 6.9
fF to UA and UB, from neither their tracks nor their jumpers (now apart); where (the S6 switches' own stubs, the
capacitor row) was not traced. The change is in the order of tracks, below the scale of the layout plot
(docs/baciq_fe_layout.png).
