# Measurement: tone bins of the Blackman-Harris window

**Failure.** The measurement's first definition took the tone as bins k-1..k+1 for every window. A coherent
complex tone under the 4-term Blackman-Harris window (records of 16,384 samples or more) also fills bins k+-2
(0.0388 of the tone's power each) and k+-3 (0.00026 each), as the normalised spectrum of a unit tone at bin 4225
of 16,384 shows: left among the noise bins, they read 14 dB under the tone, so every long model record would
measure about 14 dB SNDR whatever the loop did.

**Cause.** k-1..k+1 is the main lobe of the periodic Hann window (its bins k+-2 are exact zeros for a coherent
tone); the Blackman-Harris main lobe spans k-3..k+3 (its bins k+-4 are the first zeros).

**Fix.** `baciq.spectrum` takes the tone as k and the window's main lobe: k-1..k+1 for Hann, k-3..k+3 for
Blackman-Harris. Summed over those bins and divided by the window's noise bandwidth (1.5 and 2.0044 bins), a tone
of amplitude A reads exactly A^2. `tests/test_spectrum.py::test_known_tone_and_noise` fails with k-1..k+1 on the
16,384-sample case.

**Also seen.** A 256-sample Hann record (the transistor run's nine band bins, 60-68) reads 1-2 dB under a long
record of the same loop, median over 40 phases: the edge bins 60 and 68 are centred on the band edges, so half of
their noise bandwidth lies outside the band, where the shaped noise rises steeply. The test holds the median
within 2 dB; single phases spread over about 8 dB (ideal loop, a1/b1 = 0.75).
