# Model SNDR: the coefficient search finds no point at 56 dB (first recorded attempt)

**Run.** `python3 -m baciq.search` (python/baciq/search.py; 871 s on one core; result in
python/baciq/coefficients.toml). Reference loop with both states clipped at +-1.0 full scale, each point at the
scale that puts the 99.9th percentile of its -6 dBFS states on the 0.55 full-scale window; grid a1/b1 = 0.600 to
1.000 in 0.025 steps by b2/(2 a2 b1) = 0.7 to 1.6 in 0.1 steps (170 points); per point and amplitude 204 records of
16,384 samples (Blackman-Harris): tone bins 4219, 4225, 4233 and 4145 (4.048 MHz, within 80 kHz of 4 MHz), three
phases, and 17 points of +-3% spread on a1, b1, a2, b2; input-referred white noise 72 - 10 log10(3.2 + 1/a1) dB
under the -6 dBFS tone (the section-5 budget with the exchange term at the point's a1: 62.6 dB at a1 = 0.18).

**Failure.** No point that converts a sustained 0 dBFS tone without overload over the spread reaches 56 dB at
-6 dBFS. Kept: a1/b1 = 0.775, b2/(2 a2 b1) = 1.0, a1 = 0.18, a2 = 0.705; worst record at -6 dBFS SQNR 51.86 dB,
SNDR 52.05 dB (the noise dithers the worst record up); worst 0 dBFS record 52.49 dB; maximum stable amplitude
0.0 dBFS (+0.5 dBFS overloads a record of the spread); back within 1 dB of its SNDR 184 samples after a 0 dBFS
burst and 212 after +3 dBFS (the measurement resolves about 256 samples). 93 of the 170 points are admitted; the
best five lie within 0.5 dB of each other. Points that read higher at -6 dBFS (up to 53.0 dB at a1/b1 = 1.0) lose
10 to 27 dB at 0 dBFS: the overload of design-review DR8, which flatters their -6 dBFS figure.

**Cause.** A second-order one-bit loop at an oversampling ratio of 32 (500 kHz of 16 MHz) holds about 52-55 dB in
its typical record at -6 dBFS; the worst of 204 records over the spread and the 0 dBFS admission (a1/b1 at most
about 0.8, so the -6 dBFS input reads -8.2 dBFS at the output) take 2-3 dB more. The window rule lowers a1 from
0.25 to 0.18, which raises the exchange noise (1/a1) and costs about 0.2 dB more.

**Fix.** None inside this loop: the 56 dB model row stays unmet, and this search is its first recorded attempt
toward out_of_reach, with 52.05 dB as its best figure. Levers outside it: the nine-level quantizer that the
specification plans for later, or a third stage. The capacitors follow the kept point (Cf1 = 2.78 pF each of the
exchange pair), about 31 pF of MIM in all against the plan's 26 pF.

## Second recorded attempt: the model at its worst corner (2026-12-20)

**Run.** The model bench (python3 -m baciq.model_bench: the real-number model of model/ in Icarus with the block
runs' figures at its corner, OTA gain and output range, settling, every capacitor, offsets, the noise estimate and a
cubic term) at the four corners, nominal: `signoff sim signoff/baciq.toml model --corner tt` and `--corner
ss_cold,ss_hot,ff_hot --samples 0` (build/model_tt2, build/model_corners); worst of six records of 8,192 samples
(Hann), tones at 4.127, 4.158 and 4.045 MHz, two phases each, -6 dBFS.

**Failure.** 51.42 dB at tt, 51.75 dB at ss_cold, 51.32 dB at ss_hot and 50.26 dB at ff_hot, the worst (the 8
mismatch samples of each corner: 50.12-52.40 dB). The model's noise estimate (1.17 mV rms a sample and path at tt,
about 57 input kT/C units where the plan counted 7: docs/notes/model-block-runs-noise.md) alone sets 56.7 dB in band
at -6 dBFS, which takes about 1 dB off the loop's quantisation-limited 52 dB.

## Third recorded attempt: the loop's coefficients searched with the measured output range and noise (2026-12-20)

**Named change.** The coefficients of the loop (a1/b1 and b2/(2 a2 b1), the pole placement of the loop filter, and
its scale) searched again on the reference loop, with the OTAs' output range measured by the model's block runs in
place of the assumed 1.0 full scale (clip 1.18 full scale, the lower of OTA1's and OTA2's ranges at ss_cold,
0.473 V differential, where the incremental gain falls to a tenth) and the model's noise estimate in place of the
budget (56.7 dB under the -6 dBFS tone): `python3 -m baciq.search --clip 1.18 --noise-db 56.7 --out
build/search3/coefficients.toml` (1,929 s on one core; the committed coefficients.toml is unchanged).

**Failure.** 95 of 170 points admitted; the best, a1/b1 = 0.800 with b2/(2 a2 b1) = 1.0, reads 50.84 dB in its
worst -6 dBFS record (SQNR 52.02 dB), 50.75 dB at 0 dBFS; maximum stable amplitude 0.0 dBFS; recovery 186 samples
after a 0 dBFS burst and 214 after +3 dBFS. No point reaches 56 dB; the noise estimate costs about 1.2 dB against the
first search.

**Cause and state.** Three recorded attempts: 52.05 dB (reference loop, the budgeted noise), 50.26 dB (the model at
its worst corner) and 50.84 dB (the search with the measured range and noise). A second-order one-bit loop at an
oversampling ratio of 32 holds about 52-55 dB at -6 dBFS at best; the 56 dB row is out of reach for this loop and
stays printed as unmet with its best figure, 52.05 dB (signoff/pending). The lever is outside this loop: the
nine-level quantizer that the specification plans next (about 18 dB more SQNR), and a lower noise for OTA1, whose
term dominates the estimate.
