# Model block runs: OTA1's sampled noise is 45 times the input capacitor's kT/C, not 1

**Seen.** The model's noise estimate (noise_v, python3 -m baciq.model_blocks, from .noise of each phase's network
in benches/model_caps.sp and benches/model_net.sp) at tt, nominal, schematic, 2026-12-20, referred to the input,
differential, per sample and path (uV rms): input 154.9, DAC1 140.1, exchange 404.5, OTA1 1050.1, stage 2 226.1;
total 1166.7 (ss_cold: 128.2, 117.8, 336.3, 778.2, 179.8; total 884.0). In units of the input term's power:
0.8, 6.8, 46 and 2.1 against the plan's 0.8, 4 (1/a1; 5.6 at a1 = 0.18), 1 and 0.4 (architecture, section 5).
A first version read the OTA's output pin from 1 kHz and gave 2.2e-7 V^2: the switches' noise in series with the
feedback capacitor (seen at the pin, not across the capacitor, up to GHz) and the 1/f noise below 1 MHz.

**Cause.** Two things the plan's budget left out. (1) The kit's switches (sg13_lv in baciq_tg) make more noise than
their resistance: every Phi1 network's .noise integral came out 1.46-1.86 times kT/C (input capacitor 1.46, DAC1
1.86, exchange 1.80, C_a2 1.46, stage-2 exchange 1.75, DAC2 1.83; ngspice's .noise with the kit's PSP models at tt).
(2) OTA1's closed loop in Phi2: a density of about 28 nV/rtHz at the output up to 100 MHz (about 12 nV/rtHz at the
input, times 1/beta = 2.3) over a noise bandwidth of a few hundred MHz puts 3.6e-8 V^2 (190 uV rms) across the
feedback capacitors; referred to the input through a1 = 0.18 that is 1.05 mV. The plan counted the OTA's term as one
input kT/C.

**Fix (pending).** The estimate stands as the model's figure (the specification asks for an estimate from .noise).
At -6 dBFS a white 1.17 mV rms per sample and path gives an in-band SNR of about
56.7 dB (the complex tone 0.2 V: 0.04 V^2; the I and Q noise 2 x (1.17 mV)^2 over fs, 1/32 of it in band), which against the loop's 52 dB quantisation floor (coefficient search) would cost about 1.3 dB. Levers, for the design: a
larger a1 within the output window (the OTA term goes as 1/a1^2), OTA1's input-referred thermal noise (its input
pair's gm), a narrower closed-loop bandwidth in Phi2 where settling allows. The OTA1 term's integration from 1 MHz
rather than from the band is itself an estimate: below 1 MHz the noise moves as an offset does and the swapping puts
a half's slow errors at DC and fs/2; from 1 kHz it would read 10% more.
