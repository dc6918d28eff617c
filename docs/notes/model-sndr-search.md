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
