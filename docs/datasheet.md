# Baciq datasheet (first cut, schematic)

Second-order complex bandpass switched-capacitor delta-sigma modulator with I/Q path swapping, IHP SG13G2, sg13_lv
devices. Every figure below names the run that made it, its corner, and whether it comes from the schematic or the
reference loop (Python). Nothing here is from an extracted layout yet: the first stage is not drawn.

## Function

- 16 MHz clock, band 3.75-4.25 MHz (fs/4 +- 250 kHz), NTF (z - j)^2, one-bit I and Q streams.
- Two identical halves trade the I and Q roles every sample; the feedback polarity is chopped each sample and the
  sequencer de-swaps the decisions. The input capacitors (0.5 pF) stay fixed to I and Q; the multiplexers route them.
- Full scale 0.4 V differential peak (VREFP - VREFN), a complex tone of 0.2 V peak a side is -6 dBFS.
- TEST1..0: 00 normal swapping; 01 roles frozen with half A as I; 10 frozen with A as Q; 11 inputs shorted to VCMI.
- TRIM3..0: static trim of the Q input capacitor, code 0-15 in 2.13 fF units (0.43% of C_in); code 8 is nominal.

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

Conditions: 1.2 V, 27 C, tt models unless named; -6 dBFS complex tone at +4.125 MHz from 200 Ohm a side.

| figure | limit | value | source |
|---|---|---|---|
| in-band SNDR, 288 cycles, last 256 analysed | >= 40 dB (every corner) | 48.98 dB at tt; ss_cold, ss_hot and ff_hot stopped on ngspice 'timestep too small' after 4.20, 8.39 and 15.89 us (the CI run, 2026-12-20) | transistor modulator, schematic: signoff sim of benches/modulator.sp at tt, 2026-12-20, 57.5 min; post-processed by python3 -m baciq.post_modulator |
| tone | -6 dBFS applied | -8.18 dBFS (signal gain a1/b1 = 0.775, -2.2 dB) | same run |
| supply power (VDD only) | <= 4.5 mW | not measured by the modulator run (its supply current reads wrong through the 1e-12 Ohm that the whole run needs; signoff judged the printed -3.09 mW as met, and the row stays open); 2.88 mW summed from block runs: OTA1 2 x 825 uA, OTA2 2 x 321 uA, clock generator with its loads 106 uA, comparators 2 x 2 uA; sequencer and bias not counted | ota_stb, clkgen, cmp at tt (signoff sim, 2026-12-20), schematic |
| SNDR at -6 dBFS, worst record | >= 56 dB (model) | 52.05 dB | reference loop (Python coefficient search), not the model; the model is not built |
| maximum stable amplitude | | 0.0 dBFS | reference loop, coefficient search |
| OTA phase margin, both phases, DM | >= 55 deg | 64.3-78.0 deg at tt; 62.2-79.4 deg over the four corners | ota_stb, schematic: signoff sim at tt and the CI run (.ci/run on a clean clone, signoff run, 2026-12-20) |
| OTA phase margin, CM | >= 55 deg | 98.6-100.8 deg at tt; 95.4-101.3 deg over the four corners | same runs |
| OTA1, OTA2 unity-gain frequency in Phi2 | | 271 MHz, 201 MHz | same run |
| OTA1, OTA2 supply current (each) | | 825 uA, 321 uA | same run |
| first-stage settling, sigma = -1 step, 25 ns after Phi2 starts | <= 0.1% (extracted) | 0.0041% and 0.0045% (the two signs) at tt; 0.026% ss_cold, 0.035% ss_hot, 0.019% ff_hot | settle, schematic (signoff sim, 2026-12-20); not extracted |
| comparator decision at 1 mV | <= 2 ns (project's row) | 0.48 ns at tt; 0.33-0.90 ns over the four corners (the CI run) | cmp, schematic, tt (signoff sim, 2026-12-20) |
| comparator offset | | -0.02 mV (nominal, no mismatch) | same run |
| first stage's cubic error: the -3f product of a -6 dBFS complex tone, input switches included (DC, four points) | | -125 dBc at tt, at the simulator's accuracy; -90 dBc ss_cold, -102 dBc ss_hot, -135 dBc ff_hot | cubic, schematic (signoff sim, 2026-12-20) |
| first stage's input gain into x (a1) | 0.18 | 0.175 | same run |
| select gap (retimed selects to the phases they gate) | >= 1 ns (project's row) | 2.01 ns at tt; 1.52-3.05 ns over the four corners (the CI run) | clkgen, schematic, tt (signoff sim, 2026-12-20) and the CI run |

## Curves

![Spectrum of the transistor modulator at tt](modulator_spectrum_tt.png)

The spectrum of OUTI + j OUTQ of the transistor modulator at tt (256 samples, periodic Hann window; signoff sim of benches/modulator.sp at tt, 2026-12-20, 57.5 min; post-processed by python3 -m baciq.post_modulator),
drawn by `python3 -m baciq.post_modulator` from the run's streams and copied here: the tone at +4.125 MHz (bin 66),
noise shaped to a notch at +4 MHz, the band 3.75-4.25 MHz marked.

## Capacitors (from the coefficient search)

a1 = 0.18, b1 = 0.232, a2 = 0.705, b2 = 0.327. C_in 0.5 pF (17.95 um square MIM plus the trim array at code 8),
C_out = C_CP 2.78 pF, C_D1 0.323 pF, C_out2 0.5 pF, C_a2 0.352 pF, C_D2 82 fF.

## Not yet characterised

The slow and fast corners of the modulator, the real-number model and everything it measures (SNDR at the model's
worst corner, image rejection before and after trim), the drawn and extracted first stage, the sequencer's logic
bench, reset test and flow. signoff/pending lists each with its reason.
