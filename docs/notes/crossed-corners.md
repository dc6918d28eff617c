# Crossed corners: each block's short bench once at the crossings that the ranges allow

The locked corners pair slow transistors with low supply and wcs passives, and fast transistors with high supply and
bcs passives. The specification's limits hold over 1.08 to 1.32 V and -40 to 85 C, and the kit's passives vary on
their own, so these crossings were run once, outside CI (`make crossed`):

Left out of these six: fast transistors at 1.32 V and -40 C, typical transistors at either supply and either
temperature extreme, and slow transistors at 1.32 V and 85 C. The runs below were made on 2026-12-20 with the OTAs
of that day: their figures for ota_stb predate both the OTAs' triode-NMOS Miller zero (commit 1c6e729, which replaced
the rppd nulling resistor) and OTA1's replica-gated nulling resistor (docs/notes/ota-phi1-rz-supply.md), and hold for
neither. The OTAs' loops as they stand at every crossing of supply and temperature, and at these six, are in the
last section, "ota_stb with the OTAs as they stand".

| crossing | process | VDD | temp | res, cap, hbt |
|---|---|---|---|---|
| ss_cold_hv | ss | 1.32 V | -40 C | wcs |
| ff_hot_lv | ff | 1.08 V | 85 C | bcs |
| ff_cold_lv | ff | 1.08 V | -40 C | bcs |
| ss_hot_bcs | ss | 1.08 V | 85 C | bcs |
| ss_cold_bcs | ss | 1.08 V | -40 C | bcs |
| ff_hot_wcs | ff | 1.32 V | 85 C | wcs |

**Runs.** All figures are of the schematic (`signoff sim`, one ngspice thread a run, three runs at once, fixed
seeds, 2026-12-20); none is extracted or from the model. The modulator was not run (about an hour a corner).
- `make crossed`, 13:54-14:24 UTC, commit 8cffa5d: writes build/crossed/crossed.toml (these six corners, the
  [library] and [spice] of signoff/baciq.toml, the five benches and their rows, without the locked limits file) and
  runs ota_stb, settle and iqcap, then builds the netlists again and runs clkgen and cmp. The netlists of that second
  step (13:59 UTC): baciq_clkgen.spice md5 d5c7bf383f55bb8dbb6f2d28b045c638, the clock generator as in commit 8cffa5d
  (before the 318-transistor redesign with gate delays); baciq_cmp.spice md5 f0f8ff6d46c9cc005e07b5f85a27e0a4, the
  comparator with the weak clocked tail of commit 7cc41ac (the same netlist as that commit's schematic gives).
  settle and iqcap, their benches and their cells are the same at commit 12ca14d.
- ota_stb again (the same configuration, `signoff sim build/crossed/crossed.toml ota_stb -j 3`), 14:25 UTC, commit
  12ca14d: commit 7cc41ac changed benches/ota_stb.sp (the feedback networks with the capacitors, switches and
  comparator load as built) after the `make crossed` run had used the earlier bench.
- ota_stb at ss, 1.08 V, -40 C with the passives split (scratch configuration build/h7/pm.toml, three corners),
  14:27 UTC, commit 12ca14d: the cause of the phase-margin figures below.
- clkgen again with the redesigned clock generator of commit eae1767 (the same configuration, `signoff sim
  build/crossed/crossed.toml clkgen -j 3`), 14:28 UTC, commit 12ca14d: baciq_clkgen.spice md5
  38c0a2a2798a161a5a7bc2c50361ce07.

## Figures against the rows

**ota_stb** (rows ota_pm and ota_cm_pm, at least 55 deg). Differential loop margins in the order OTA1 Phi1, OTA1
Phi2, OTA2 Phi1, OTA2 Phi2; the common-mode figure is the least of the four. Current bench (commit 12ca14d) first,
the `make crossed` run's bench (commit 8cffa5d) in the last column:

| crossing | pm_deg (current bench) | cm_pm_deg, least | OTA1 Phi1 crossover, MHz | ota1_gbw_mhz | OTA1 Phi1 pm_deg, earlier bench |
|---|---|---|---|---|---|
| ss_cold_hv | 66.80 / 79.61 / 78.55 / 82.89 | 101.0 | 301 | 287 | 65.58 |
| ff_hot_lv | 57.23 / 66.88 / 67.11 / 76.79 | 97.9 | 211 | 268 | 58.29 |
| ff_cold_lv | 58.17 / 69.48 / 67.99 / 77.31 | 97.9 | 289 | 352 | 57.77 |
| ss_hot_bcs | **56.27** / 67.95 / 64.15 / 75.68 | 96.2 | 191 | 249 | 55.57 |
| ss_cold_bcs | 57.48 / 71.62 / 65.70 / 76.45 | 93.7 | 263 | 329 | **54.59 (missed)** |
| ff_hot_wcs | 69.19 / 73.57 / 79.34 / 82.08 | 101.2 | 219 | 229 | 71.60 |

Both rows are met with the current bench: ota_pm at worst 56.27 deg (OTA1 in Phi1 at ss_hot_bcs), ota_cm_pm at worst
93.7 deg (ss_cold_bcs). With the earlier bench, ota_pm was missed at ss_cold_bcs, 54.59 deg on OTA1 in Phi1.

**settle** (row settling, at most 0.1%; the specification asks for the extracted first stage, which is not drawn):
error_pct of step 1 / step 2, and the step that was taken (step_v; 0.367 V is meant):

| crossing | error_pct | step_v |
|---|---|---|
| ss_cold_hv | 0.0078 / 0.0014 | 0.361 V |
| ff_hot_lv | **0.0348** / 0.0218 | 0.363 V |
| ff_cold_lv | 0.0139 / 0.0071 | 0.397 V |
| ss_hot_bcs | 0.0287 / 0.0192 | 0.353 V |
| ss_cold_bcs | 0.0244 / 0.0171 | 0.431 V |
| ff_hot_wcs | 0.0332 / 0.0168 | 0.364 V |

Met at every crossing; the worst, 0.035% at ff_hot_lv, is under the worst locked corner's (ss_hot, 0.047%,
docs/notes/settle-one-run.md). At the cold crossings the held state before step 1 is off, as at ss_cold (the same
note, held state): at ss_cold_bcs the step was 17% larger than meant.

**iqcap** (row trim_cover, at least 1 step; nominal only here, no mismatch samples): trim_code 8 and
trim_margin_steps 7 at every crossing; pre-trim gain error under 1e-8% (stretch row iq_gain_error). C_inI is
553 fF with wcs capacitors and 453 fF with bcs; the trim step is 0.421% (wcs) and 0.427% (bcs).

**cmp** (row cmp_delay, at most 2 ns), delay_ns at +1 mV / -1 mV:

| crossing | delay_ns | offset_mv (nominal) | supply current |
|---|---|---|---|
| ss_cold_hv | 0.914 / 0.914 | -0.002 | 7.7 uA |
| ff_hot_lv | 1.030 / 1.030 | 0.002 | 5.7 uA |
| ff_cold_lv | 1.001 / 1.001 | 0.002 | 4.8 uA |
| ss_hot_bcs | **1.617** / 1.616 | -0.002 | 4.4 uA |
| ss_cold_bcs | 1.601 / 1.600 | -0.002 | 3.7 uA |
| ff_hot_wcs | 0.717 / 0.717 | 0.006 | 11.7 uA |

Met at every crossing, at worst 1.62 ns at ss_hot_bcs, as at the locked ss_hot (1.62 ns,
docs/notes/cmp-offset-mismatch.md): the bench holds no kit passive, so the passives do not move it; the supply does.

**clkgen**, the clock generator of commit 8cffa5d (`make crossed`) (row select_gap, at least 1 ns; overlaps,
float_count and logic_errors 0 expected):

| crossing | gap_ns | nonoverlap_ns | p1p2_gap_ns | exchange_gap_ns | overlaps | float_count | logic_errors | select_changes |
|---|---|---|---|---|---|---|---|---|
| ss_cold_hv | 2.251 | 1.977 | 2.138 | 1.016 | 0 | 0 | 0 | 144 |
| ff_hot_lv | **1.775** | 1.485 | 1.660 | 0.792 | 0 | 0 | 0 | 146 |
| ff_cold_lv | 1.822 | 1.531 | 1.707 | 0.814 | 0 | 0 | 0 | 144 |
| ss_hot_bcs | 2.296 | 1.819 | 2.109 | 0.971 | 0 | 0 | 0 | 144 |
| ss_cold_bcs | 2.457 | 1.989 | 2.267 | 1.060 | 0 | 0 | 0 | 142 |
| ff_hot_wcs | 1.994 | 1.792 | 1.914 | 0.926 | 0 | 0 | 0 | 150 |

select_gap is met at every crossing (worst 1.78 ns at ff_hot_lv); no overlap, no float, no logic error.
select_changes, the number of select transitions that the bench counted and held to the gap, differs between
crossings (142 to 150) for the same input patterns; every one of them kept the gap, and no row reads the count; why
it differs was not looked into.

**clkgen**, the redesigned clock generator (318 transistors, gate delays; commit eae1767, netlisted at commit
12ca14d, md5 38c0a2a2), run again at 14:28 UTC with the bench of that commit:

| crossing | gap_ns | nonoverlap_ns | p1p2_gap_ns | exchange_gap_ns | p1ee_lead_ns | p1e_lead_ns | overlaps | float_count | logic_errors |
|---|---|---|---|---|---|---|---|---|---|
| ss_cold_hv | 1.368 | **0.968** | 1.281 | **0.301** | 0.376 | 0.656 | 0 | 0 | 0 |
| ff_hot_lv | 1.815 | 1.483 | 1.726 | 0.433 | 0.523 | 0.903 | 0 | 0 | 0 |
| ff_cold_lv | 1.553 | 1.159 | 1.460 | 0.373 | 0.451 | 0.735 | 0 | 0 | 0 |
| ss_hot_bcs | 2.510 | 1.916 | 2.391 | 0.582 | 0.678 | 1.294 | 0 | 0 | 0 |
| ss_cold_bcs | 2.142 | 1.498 | 2.019 | 0.489 | 0.583 | 1.038 | 0 | 0 | 0 |
| ff_hot_wcs | **1.359** | 1.124 | 1.290 | 0.315 | 0.393 | 0.680 | 0 | 0 | 0 |

select_gap is met at every crossing, at worst 1.36 ns at ff_hot_wcs and 1.37 ns at ss_cold_hv (1.36 ns at the
locked ff_hot, docs/notes/clkgen-gate-delays.md); no overlap, no float, no logic error, select_changes 48 at every
crossing, hold_min_v within 5 mV of VDD/2. The slow-and-cold crossing at high supply, ss_cold_hv, gives this clock
generator's smallest non-overlap of the ten corners run, 0.97 ns (1.12 ns at the locked ff_hot, 1.50 ns at
ss_cold), and its smallest exchange gap, 0.30 ns, with P1 to P2 at 1.28 ns; no row reads these. The settle bench
drives its switches with a 1 ns non-overlap from bench sources, a little more than this clock generator gives there.

## What failed, and why

Nothing failed with the benches and blocks as they stand at commit 12ca14d; no block stopped working at a
crossing. One row was missed in the `make crossed` run: ota_pm at ss_cold_bcs, 54.59 deg on OTA1 in Phi1, with the ota_stb bench of commit 8cffa5d; with the bench of
commit 7cc41ac (the feedback networks as built) the same loop has 57.48 deg, and the worst crossing becomes
ss_hot_bcs with 56.27 deg.

**The case to keep: ss transistors with bcs passives at 1.08 V.** It gives the OTAs' least phase margin found in the
range, 1.3 deg above the row, and no locked corner reaches it (at the locked ss_cold, the split run below gives
67.43 deg). The cause is the passives: OTA1's Miller capacitors are cap_cmim and its nulling resistors rppd
(xschem/baciq_ota1.sch). The ota_stb runs at ss, 1.08 V, -40 C with the passives split (current bench, 14:27 UTC):

| passives | OTA1 Phi1 pm_deg | crossover, MHz | ota1_gbw_mhz |
|---|---|---|---|
| res wcs, cap wcs (the locked ss_cold) | 67.43 | 259 | 272 |
| res wcs, cap bcs | 60.19 | 289 | 329 |
| res bcs, cap wcs | 64.38 | 232 | 272 |
| res bcs, cap bcs (ss_cold_bcs) | 57.48 | 263 | 329 |

Measured: the bcs capacitors alone cost 7.2 deg and raise the gain-bandwidth by 21% (272 to 329 MHz); the bcs
resistors alone cost 3.1 deg while the crossover falls (259 to 232 MHz); together 9.95 deg. The reading of it
(inferred, not measured pole by pole): the smaller Miller capacitor raises the crossover, while the non-dominant
pole, set by the slow process's gm6 and by loads that are partly device capacitance, does not rise with it; the
smaller nulling resistor moves the compensation zero up, so that it adds less phase at the crossover. The locked
corners always pair ss with wcs passives (the larger Miller capacitor and nulling resistor), which hides both.

## CPU time of each run (this machine, shared; read from /proc every second, to about 1 s)

| bench | ss_cold_hv | ff_hot_lv | ff_cold_lv | ss_hot_bcs | ss_cold_bcs | ff_hot_wcs |
|---|---|---|---|---|---|---|
| settle | 74 s | 73 s | 71 s | 67 s | 77 s | 71 s |
| ota_stb (make crossed, earlier bench) | 51 s | 14 s | 16 s | 31 s | 45 s | 29 s |
| ota_stb (current bench) | 52 s | 14 s | 15 s | 16 s | 51 s | 33 s |
| iqcap | about 1 s | about 1 s | about 1 s | about 1 s | about 1 s | about 1 s |
| clkgen (commit 8cffa5d's clock generator) | 697 s | 584 s | 634 s | 615 s | 681 s | 638 s |
| cmp | 56 s | 52 s | 61 s | 53 s | 58 s | 63 s |
| clkgen (redesigned clock generator, commit eae1767) | 127 s | 109 s | 119 s | 108 s | 116 s | 104 s |

The split ota_stb runs took about 47 s each. The clock generator of commit 8cffa5d took 10-12 CPU-minutes a
corner here; the redesigned one 1.7-2.1, about the share of 2 a bench and corner (architecture, section 6). Whole
`make crossed`: about 80 CPU-minutes of ngspice, 30 minutes of wall time (13:54:53 to 14:24:23 UTC).

## ota_stb with the OTAs as they stand

OTA1 with its replica-gated nulling resistor (docs/notes/ota-phi1-rz-supply.md), OTA2 as before; schematic,
signoff sim, one ngspice thread a run, 2026-12-21. Differential margins in the order OTA1 Phi1, OTA1 Phi2, OTA2
Phi1, OTA2 Phi2 appear in each run's log; the least of the four and the least common-mode margin are listed.

`make ota-crossings` (ota_stb on signoff/baciq.toml at tt, ss_hot and ff_hot, each with its corner's passives, at
1.08 and 1.32 V and -40 and 85 C; build/ota_crossings, about 85 s of wall time on three threads):

| process, passives | 1.08 V, -40 C | 1.32 V, -40 C | 1.08 V, 85 C | 1.32 V, 85 C |
|---|---|---|---|---|
| tt, typical | 63.53 | 62.46 | 66.24 | 66.45 |
| ss, wcs | 66.63 (the locked ss_cold) | 65.45 | 70.23 (the locked ss_hot) | 69.41 |
| ff, bcs | 58.80 | **58.78** (row ota_pm_ff_cold_hv) | 61.98 | 62.92 (the locked ff_hot) |

Every least margin is OTA1's in Phi1; the least common-mode margin is 95.58 deg (ss, 1.08 V, -40 C). Before the
replica-gated resistor (the OTA of commit d8aed92; signoff sim with the same corners and --at, the same day): 53.42 deg at ff,
1.32 V, -40 C, 57.07 at ff, 1.08 V, -40 C and 57.16 at tt, 1.32 V, -40 C.

The six crossings above (`signoff sim build/crossed/crossed.toml ota_stb -j 3`, the configuration that make crossed
writes): ss_cold_hv 65.45, ff_hot_lv 61.98, ff_cold_lv 58.80, ss_hot_bcs 63.36, ss_cold_bcs 59.39, ff_hot_wcs
69.31 deg; common mode at least 94.00 deg (ss_cold_bcs). The least margin of all these runs, and of the locked tt
(64.39 deg), is 58.78 deg: OTA1 in Phi1 at ff, 1.32 V, -40 C with bcs passives.

