# Baciq datasheet (schematic, the first stage drawn and extracted, and the real-number model)

Second-order complex bandpass switched-capacitor delta-sigma modulator with I/Q path swapping, IHP SG13G2, sg13_lv
devices. Every figure below names the run that made it, its corner, and whether it comes from the schematic, the
drawn first stage's extraction, the real-number model (model/, with block runs at its corner) or the reference loop
(Python).

## Function

- 16 MHz clock, band 3.75-4.25 MHz (fs/4 +- 250 kHz), NTF (z - j)^2, one-bit I and Q streams.
- Two identical halves trade the I and Q roles every sample; the feedback polarity is chopped each sample and the
  sequencer de-swaps the decisions. The input capacitors (0.5 pF) stay fixed to I and Q; the multiplexers route them.
- Full scale 0.4 V differential peak (VREFP - VREFN), a complex tone of 0.2 V peak a side is -6 dBFS.
- TEST1..0: 00 normal swapping; 01 roles frozen with half A as I; 10 frozen with A as Q; 11 inputs shorted to VCMI.
- TRIM3..0: static trim of the Q input capacitor, code 0-15 in 2.14 fF units; code 8 is nominal. On the schematic
  0.43% of C_in a step (code 0 -3.40%, code 15 +2.98%); drawn, with each unit's top-plate metal, code 0 -3.83% and
  code 15 +3.31% at tt in steps of 0.45-0.49%, coarser than the specification's 0.4% and not all equal.

## Pins

| pin | direction | level |
|---|---|---|
| VDD, VSS | supply | 1.2 V (1.08-1.32 V) |
| INIP, ININ, INQP, INQN | analog in | common mode VCMI = 0.20 V; 0.4 V differential peak at 0 dBFS |
| VCMI, VCMX, VCMO | reference in | 0.20 V (inputs), 0.80 V (summing nodes), 0.25 V (OTA outputs) |
| VREFP, VREFN | reference in | 0.80 V, 0.40 V |
| IBIAS | current in | 10 uA into the pin |
| CLK | digital in | 16 MHz, 50% duty; Phi1 = CLK high, Phi2 = CLK low |
| RSTN | digital in | sequencer reset, active low |
| TEST1, TEST0, TRIM3..TRIM0 | digital in | static |
| OUTI, OUTQ | digital out | registered on CLK's falling edge |

## Characteristics

Conditions: 1.2 V, 27 C, tt models unless named; -6 dBFS complex tone at +4.125 MHz from 200 Ohm a side; VDD through
the pad's 0.5 Ohm. "The CI run" is the clean-clone run of .ci/run on commit 1ffa1c6, 2026-12-21/22 (docs/ci-budget.md);
every figure is of the schematic unless named.

| figure | limit | value | source |
|---|---|---|---|
| in-band SNDR, 288 cycles, last 256 analysed | >= 40 dB (every corner) | 50.13 dB tt, 52.52 dB ss_cold, 53.32 dB ss_hot, 49.46 dB ff_hot | transistor modulator, the CI run (docs/notes/modulator-record-sensitivity.md) |
| tone | -6 dBFS applied | -8.145 dBFS tt, -8.137 ss_cold, -8.135 ss_hot, -8.137 ff_hot | same run |
| supply power (VDD, over the analysed samples) | <= 4.5 mW | 2.95 mW at tt; 2.30 mW ss_cold, 2.44 mW ss_hot, 3.63 mW ff_hot; reference currents 11.3 uA each (tt), bias pin 3.9 uW | same runs |
| SNDR at -6 dBFS, worst of six records (tones at 4.127, 4.158 and 4.045 MHz, two phases) | >= 56 dB (model) | 51.67 dB tt, 51.99 ss_cold, 51.25 ss_hot, 50.82 dB ff_hot; missed after three recorded attempts, best 52.05 dB (reference loop) | model bench, nominal (docs/notes/model-sndr-search.md) |
| image rejection after the tester's trim search, worst of 8 mismatch samples | >= 54 dB (model) | 68.46 dB tt, 66.00 ss_cold, 66.96 ss_hot, 66.29 dB ff_hot; code 8 chosen in every sample | model bench, 8 samples a corner, the CI run |
| image rejection before trim (code 8) | (printed) | the same figures (the search keeps code 8); 75.33 dB at tt sample 1, 35.3 dB at code 0 and 36.6 dB at code 15 | model bench, the CI run; make model-curves, 2026-12-22 |
| swapped loop's SNDR over the frozen loop's under the reference's Table 1 mismatches | >= 6 dB (stretch) | 4.01 dB tt, 4.31 ss_cold, 3.86 ss_hot, 4.25 dB ff_hot: missed | model bench, nominal, the CI run |
| tone of the -6 dBFS input: model against transistors | <= 0.5 dB apart at tt | -8.189 dBFS against -8.145 dBFS (0.044 dB) | model bench and modulator at tt, the CI run |
| peak SNDR and maximum stable amplitude | | 54.7 dB at -3 dBFS, 55.5 dB at 0 dBFS; +3 dBFS overloads (33.0 dB) | model, tt sample 1, make model-curves, 2026-12-22 |
| maximum stable amplitude, reference loop | | 0.0 dBFS | reference loop, coefficient search |
| noise referred to the input, per sample and path | (estimate) | 1.17 mV rms at tt (about 57 input kT/C units; OTA1's term about 46): 56.7 dB in band under the -6 dBFS tone | model's block runs (.noise; an estimate: ngspice has no periodic noise analysis) |
| idle channel (TEST 11): largest in-band tone | <= -60 dBFS (project's row) | -62.77 dBFS; stream means +0.016, +0.031 | make testmodes, transistor modulator, tt, 2026-12-21, before the trim's off-bit ties (docs/notes/test-modes.md) |
| frozen roles (TEST 01, 10), DC input 0.25 full scale: each half's gain and offset | gain a1/b1 = 0.775 | half A 0.781, half B 0.766; offsets 0.000 and 0.004 full scale (256-sample resolution about 2%) | same runs |
| sequencer logic bench and reset test | 0 failures, 0 unknown outputs | 0 of 49,152 checks, 0 unknown outputs, on the RTL and on the cell netlist | logic (Icarus), the CI run |
| sequencer after the kit's OpenROAD flow, slow and fast corners, 5% derate | 0 violations, slack >= 0 | 0 violations; setup slack 14.71 ns (slow), hold slack 0.206 ns (fast); 38 cells | flow, the CI run |
| OTA phase margin, both phases, DM (OTA1 Phi1, OTA1 Phi2, OTA2 Phi1, OTA2 Phi2) | >= 55 deg | 64.4, 74.4, 71.2, 78.7 deg at tt; 62.9 deg at ff_hot, the worst of four corners; 58.8 deg at ff, 1.32 V, -40 C, bcs passives (row ota_pm_ff_cold_hv), the worst crossing of supply and temperature | ota_stb with the networks as built, the CI run; make ota-crossings, signoff sim, 2026-12-21 (docs/notes/crossed-corners.md) |
| OTA phase margin, CM | >= 55 deg | 100.0-102.7 deg at tt; 95.6 deg at ss_cold, the worst | ota_stb, the CI run |
| OTA1, OTA2 supply current (each) | | 858 uA, 321 uA at tt | same run |
| first-stage settling 25 ns after Phi2 starts, for the sigma = -1 step from -(x_max - b1) to +x_max (0.367 V differential) with OTA1's outputs inside their 0.14-0.36 V window; a step that ends with the outputs below that window settles more slowly, so the figure is not that of a larger step | <= 0.1% (extracted) | 0.016% and 0.006% (the two signs) at tt; 0.023% ss_cold, 0.043% ss_hot, 0.032% ff_hot | settle (one run, 24 warm-up periods), the CI run; not extracted |
| comparator decision at 1 mV | <= 2 ns (project's row) | 1.01 ns at tt; 1.60 ns ss_cold, 1.62 ns ss_hot | cmp, the CI run |
| comparator offset, 8 mismatch samples a corner | <= 10 mV (project's row) | worst 4.16 mV at tt, 3.91 ss_cold, 3.91 ss_hot, 5.97 mV ff_hot (sigma 3.0, 2.4, 2.7, 3.9 mV) | cmpos, signoff sim with 8 samples, 2026-12-20 (docs/notes/cmp-offset-mismatch.md), and the CI run |
| OTA1 input offset, 8 mismatch samples | (for the model) | -3.6 to +6.8 mV | otaos, signoff sim with 8 samples a corner, 2026-12-20 |
| I/Q input capacitor error before trim, 8 samples | (printed) | -0.041 to +0.069%; the best code is 8 in every sample, 7 steps to spare | iqcap, the CI run |
| trim span and step, schematic | | code 0 -3.40%, code 15 +2.98% of C_inI; 0.425% a step | iqcap, tt, nominal, signoff sim, 2026-12-21 |
| trim span and step, drawn first stage (Q/I path gain - 1, both halves) | code 0 <= -3%, code 15 >= +3%, each step 0.3-0.5% (project's rows) | code 0 -3.83% tt, -3.77 to -3.91% over the corners; code 15 +3.31% tt, +3.26 to +3.37%; code 8 -0.036% tt; steps 0.455-0.480% tt, 0.449-0.490% over the corners, coarser than the specification's 0.4% and not all equal | trim_fe, extracted, signoff run of signoff/baciq_fe.toml, 2026-12-21, and the CI run |
| capacitor pair mismatch, 8 samples (exchange, DAC, stage-2 sampling) | (for the model) | stage-1 exchange -0.052 to +0.066%; DAC1 -0.079 to +0.190%; stage-2 exchange -0.153 to +0.064%; DAC2 -0.247 to +0.478%; C_a2 -0.140 to +0.157% | capmm, same runs |
| first stage's cubic error: the -3f product of a -6 dBFS complex tone (DC, four points) | | -125 dBc at tt, at the simulator's accuracy; -90 dBc ss_cold | cubic, signoff sim, 2026-12-20, before the OTAs' triode Miller zero (`make cubic`) |
| select gap (retimed selects to the phases they gate) | >= 1 ns (project's row) | 1.64 ns at tt; 1.36 ns ff_hot, the worst | clkgen, the CI run |
| phase non-overlap | >= 1 ns (plan) | 1.26 ns at tt; 1.12 ns ff_hot; 0.97 ns at the crossed corner ss, 1.32 V, -40 C | clkgen, the CI run; make crossed (docs/notes/crossed-corners.md) |
| clock generator current with its switch loads | | 126 uA at tt; 153 uA ff_hot | clkgen, the CI run |
| drawn first stage: drc, lvs; wiring; area | 0 errors, match | 0 errors, match; summing nodes 251-281 fF of wiring each; 603.4 x 388.7 um, 234,537 um2 | signoff run of signoff/baciq_fe.toml, extracted, 2026-12-21, and the CI run |
| first-stage settling on the extraction (settle_fe), for the same sigma = -1 step (0.367 V differential, OTA1's outputs inside their 0.14-0.36 V window) | <= 0.1% | 0.013% tt, 0.0086% ss_cold, 0.0080% ss_hot, 0.060% ff_hot | settle_fe, extracted, signoff run of signoff/baciq_fe.toml, 2026-12-21, and the CI run (docs/notes/layout-fe-settling.md, docs/notes/ota-phi1-rz-supply.md) |

## Curves

![Spectrum of the transistor modulator at tt](modulator_spectrum_tt.png)
![Spectrum of the transistor modulator at ff_hot, the worst corner](modulator_spectrum_worst.png)

The spectrum of OUTI + j OUTQ of the transistor modulator at tt (50.13 dB) and at ff_hot (49.46 dB), the worst corner
(the last 256 of 288 samples, periodic Hann window; the CI run of commit 1ffa1c6, schematic; drawn by
`python3 -m baciq.post_modulator` from the run's streams and copied here): the tone at +4.125 MHz (bin 66), noise
shaped to a notch at +4 MHz, the band 3.75-4.25 MHz marked.

![SNDR against input amplitude, model](model_sndr_amplitude.png)
![Image rejection against trim code, model](model_image_code.png)

The model at tt, mismatch sample 1 (`make model-curves`: signoff sim of the model bench, then python3 -m
baciq.model_curves with that run's block-run parameters; drawn there and copied here): in-band SNDR of a complex tone
at 4.127 MHz against its amplitude (8,192 samples, Hann), and image rejection against the trim code (code 8, the I
side's tied code, is the best; each step of 0.43% moves the image by the I/Q error it adds).

![The drawn first stage, first cut](baciq_fe_layout.png)

The first stage as drawn by layout/baciq_fe.py (`python3 layout/baciq_fe_png.py`): the input column (I above the
centre line, Q below) beside halves A (above) and B (below).

![The Q input pair and its trim arrays](baciq_fe_trim.png)

The Q input capacitors (the centre row, cut at the top) and their trim arrays (`python3 layout/baciq_fe_png.py
build/gds/baciq_fe.gds docs/baciq_fe_trim.png 28,-40,74,-6`): each array is two columns of MIM units, bit 3 in the
left one and bits 2, 1, 0 in the right one (bit 0 farthest from the capacitor), each unit on its own Metal5 bottom
plate with one TopMetal1 strap to the bus beside its column; the buses join the main capacitor's top plate, and each
bit leaves by a Metal4 stub under its column toward the switch row.

![The first integrator's sigma = -1 step](settle_step.png)

The first integrator's hardest step (sigma = -1, from -(x_max - b1) to +x_max through the exchange switches) at tt on
the schematic, and its error against the settled value on a log scale (`make settle-curve`: benches/settle.sp with
one wrdata line added, signoff sim at tt, 2026-12-21, then python3 -m baciq.settle_curve, which reads 0.0141% at
25 ns, equal to the bench's own error_pct). The extracted figures are in the table above; the extracted bench prints
its figures only.

## Capacitors (from the coefficient search)

a1 = 0.18, b1 = 0.232, a2 = 0.705, b2 = 0.327. C_in 0.5 pF (17.95 um square MIM plus the trim array at code 8),
C_out = C_CP 2.78 pF, C_D1 0.323 pF, C_out2 0.5 pF, C_a2 0.352 pF, C_D2 82 fF. As the model's block runs measure them
at tt: C_inI 503.2 fF, C_inQ 486.2 fF at code 0 and 518.2 fF at code 15, C_out 2,780 fF, C_D1 323.0 fF, C_out2 499.8 fF,
C_a2 352.2 fF, C_D2 82.0 fF.

## Not yet characterised

The modulator on the drawn first stage's extraction.
signoff/pending lists what is unmet with its reason.
