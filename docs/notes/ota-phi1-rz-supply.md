# OTA1: the Phi1 margin fell to 53.4 deg at fast transistors, 1.32 V and -40 C (nulling resistor gated from VDD)

**Seen.** ota_stb at ff, 1.32 V, -40 C with bcs passives (ff_hot's corner taken at -40 C), schematic: OTA1 in Phi1
53.42 deg against the specification's 55 (crossover 285 MHz, OTA1 gain-bandwidth 370 MHz); the other loops 65.2
(OTA1 Phi2), 62.1 and 74.4 deg (OTA2). The locked corners pair fast transistors with 85 C only, and the crossed
corners of docs/notes/crossed-corners.md left this crossing out. The project's row ota_pm_ff_cold_hv
(signoff/baciq.toml: ota_stb at ff_hot with temp = -40) was written first and read 53.4198 deg on the OTA of commit
d8aed92 (`signoff sim signoff/baciq.toml ota_stb --corner ff_hot --at temp=-40`, 2026-12-21).

**Cause.** The nulling resistor Rz was an NMOS 1.5u/0.5u in triode with its gate at VDD. Its overdrive is VDD less
the output level less the threshold, so Rz fell with the supply and with the cold's mobility: 0.93 kOhm at ff,
1.32 V, -40 C against 1.52k at tt and 2.64k at ss_hot. With Rz that small the compensation zero lies far above the
crossover (about 600 MHz there) and adds little phase, while the crossover is the highest of the range. Measured
(hand runs of the signoff-written ota_stb deck with OTA1's gate node driven by an ideal min(VDD, Vc) source, the
corners' model sections written by hand, 16 crossings of process, supply, temperature and passives; build/h16/x):
Vc = 1.08 V lifts ff, 1.32 V, -40 C from 53.4 to 58.7 deg and leaves the 1.08 V crossings as they were; the
least margin of the 16 was then 57.1 deg (ff, 1.08 V, -40 C, where Vc = VDD). The Phi1 margin peaks for Rz of
about 1.5k (cold) to 2.1k (hot) and falls steeply above about 2.2k at tt (50.7 deg at 2.7k): a larger Rz pulls the
Phi1 crossover out faster than its zero adds phase.

**Fix** (xschem/baciq_ota1.sch). MZ's gate is no longer VDD but ZG, set by a replica: MZR, an NMOS diode 0.7u/0.5u
(MZ's length, so that their thresholds match), carries 15 uA from MPZ (PMOS 6u/0.26u off VBP, 1.5 times MB2) into
the same output, so MZ sees MZR's gate-source voltage at every output level and Rz = (beta_MZR/beta_MZ)/gm_MZR: it
follows mobility and threshold as a transconductance does and not the supply. MZ is 3u/0.5u. Per OTA1: four more
devices and about 30 uA (825 to 858 uA at tt). Rz at OUT = 0.25 V: 1.71 kOhm tt, 1.59k ss_cold, 2.17k ss_hot,
1.86k ff_hot, 1.33k at ff, 1.32 V, -40 C; at the window's edges (ota_stb's gain run, 0.36 V and 0.14 V) 1.78k and
1.53k at ss_cold, 2.46k and 2.10k at ss_hot, where MPZ has 0.1 V left (the sizes with MPZ at ng = 1). The structure is the specification's:
a fully differential two-stage Miller OTA with switched-capacitor CMFB on both stages.

**Attempts.** Sizes tried (hand runs as above, OTA1 Phi1 margin, least of 16 crossings; settle error at ss_hot,
schematic settle deck):

| MZ, MZR, MPZ (current) | least margin | where | settle at ss_hot |
|---|---|---|---|
| gate at VDD, 1.5u (committed) | 53.42 deg | ff, 1.32 V, -40 C | 0.028% |
| 6u, 0.7u, 2u (5 uA) | 55.93 | ss, 1.08 V, -40 C, bcs | |
| 6u, 0.7u, 1.5u (3.75 uA) | 58.24 | ff, 1.08 V, -40 C | 0.049% |
| 6u, 0.7u, 1.2u (3 uA) | 58.35 | ff, 1.08 V, -40 C | 0.047% |
| 4u, 0.7u, 1.5u | 46.18 (Rz 2.7k at tt) | ff, 1.08 V, 85 C | |
| 0.5u/2u-4u replica (longer L than MZ), 1.5u MZ | 18.8-40.8 (Rz 2.6k-4.6k: the long replica's lower threshold) | | |
| 3u, 0.35u, 3u (7.5 uA) | 58.84 | ss, 1.08 V, -40 C, bcs | 0.044% |
| 3u, 0.7u, 6u (15 uA), kept | 58.88 | ff, 1.32 V, -40 C | 0.043% |

The 6u MZ, with half the overdrive of the 3u one at the same Rz, settled more slowly at ss_hot (0.049% against
0.043%); the likely reading, not traced, is that the slewing current's drop across it takes it out of triode. The
kept sizes with MPZ at ng = 2 (the drawn device): the signoff runs below.

**The drawn first stage.** The first layout with the new devices inserted among the OTA's (layout/baciq_fe.py) read
settle_fe 0.047% at ss_cold on half A and 0.14-0.20% on half B, where the committed layout read 0.011% and 0.031%;
the old OTA drawn in the new layout read the same, so it was the layout. Hand runs of the extracted ss_cold deck
(build/h16/fe): ZG's tracks beside WB, a switched plate of the first-stage CMFB, coupled 11 fF; with the devices
placed last in their rows and ZG's tracks beside quiet nets, a phase line's jumper (P2) had moved to 2.6 um beside
half A's VC1 jumper, 0.84 fF (0.057%; 0.012% with that capacitance removed); keeping phase lines 5 um from the CMFB
nets' jumpers then moved other jumpers and put half B's CMFB at another rest point (output common mode 0.41 V, first
stage 0.27 V: 1.68% with 13 warm-up periods). The stage-1 CMFB's sampling capacitors are 9.6 fF, so a fraction of a
femtofarad to a phase line moves its rest point by tens of millivolts. Kept: the new devices last in their rows, ZG's
tracks beside IBN, VDD and the rows, and ZG's jumpers laid after every other net's, so that those lie as before.
Extracted at ss_cold then: half A 0.0086%, half B 0.033% (3 warm-up periods), 0.011% and 0.024% with 13.

**Runs** (2026-12-21, schematic unless named; signoff sim, one ngspice thread a run):

| run | figures |
|---|---|
| ota_stb, the four corners | OTA1 Phi1 64.39 tt, 66.63 ss_cold, 70.23 ss_hot, 62.92 deg ff_hot (OTA1 Phi2 74.42 tt); CM least 95.58 deg (ss_cold) |
| ota_pm_ff_cold_hv (ff, 1.32 V, -40 C) | 58.78 deg (OTA1 Phi1; crossover 325 MHz) |
| make ota-crossings (12 crossings of tt, ss_hot, ff_hot with 1.08/1.32 V, -40/85 C) | least 58.78 deg (ff, 1.32 V, -40 C), then 58.80 (ff, 1.08 V, -40 C), 61.98 (ff, 1.08 V, 85 C), 62.46 (tt, 1.32 V, -40 C); CM least 95.58 |
| ota_stb at the crossed corners of make crossed (build/crossed/crossed.toml) | least 58.80 deg (ff_cold_lv), 59.39 (ss_cold_bcs), 61.98 (ff_hot_lv), 63.36 (ss_hot_bcs), 65.45 (ss_cold_hv), 69.31 (ff_hot_wcs); CM least 94.00 (ss_cold_bcs) |
| settle, the four corners | 0.016% tt, 0.023% ss_cold, 0.043% ss_hot, 0.032% ff_hot (0.014, 0.019, 0.028, 0.035% before); output common mode before the step 0.220, 0.234, 0.237, 0.199 V (0.214, 0.230, 0.232, 0.191 V before): MZR's 15 uA into each output, which M7 sinks too |
| ota_stb's gain run (OUTP 0.36 V, OUTN 0.14 V), the CI run of 1ffa1c6 | OTA1's DC gain 63.35 tt, 64.51 ss_cold, 60.46 ss_hot, 61.53 dB ff_hot (61.56 at ss_hot and 61.94 at ff_hot before, signoff sim with --at, 2026-12-21): at the window's edge MPZ has about 0.1 V left at 1.08 V, so the replica loads the output a little |
| model bench, nominal, the four corners | model_sndr 51.67 tt, 51.99 ss_cold, 51.25 ss_hot, 50.82 dB ff_hot (51.76, 51.76, 51.18, 50.60 dB on the committed OTA, same day) |
| signoff run of signoff/baciq_fe.toml (extracted) | drc, lvs, pex PASS; settle_fe 0.013% tt, 0.0086% ss_cold, 0.0080% ss_hot, 0.060% ff_hot (0.013, 0.011, 0.012, 0.077% before); half B 0.0014, 0.033, 0.020, 0.026%; trim rows as before |

The modulator's figures are those of the CI run (docs/ci-budget.md, README).

**Run time.** The modulator's whole run took 70.2-71.5 minutes a corner in the CI run of 1ffa1c6, against 51.3-53.1
in that of c583533. The same deck at tt with the OTA of commit d8aed92 and with this one, side by side on this
machine (signoff sim, one thread each, started together at 00:49:36 UTC on 2026-12-22, beside the second half of
that CI run and a later one; build/h16/rt_old, rt_new): 73.8 and 74.3 minutes of wall time (ps: 67.4 and 67.5
CPU-minutes at 71 minutes), 84,278 and 84,331 time points; so the change costs about 0.7%, and the rest of the rise
is the machine's. The same runs: SNDR 45.50 dB and 50.13 dB, power 2.879 and 2.952 mW (one 256-sample record each,
docs/notes/modulator-record-sensitivity.md).
