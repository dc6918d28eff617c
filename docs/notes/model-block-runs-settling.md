# Model block runs: the two-pole settling formula reads 260 times under the settle bench

**Seen.** The model's settling error (eps_1, eps_2) was to come from the OTA's .ac in its Phi2 network through a
two-pole formula, checked once against the settle bench at tt (design review R11). benches/model_net.sp drives the
DAC references of OTA1's and OTA2's Phi2 networks (those of benches/ota_stb.sp) with a differential AC step and
reads the closed loop's response H(f); python3 -m baciq.model_blocks fits a two-pole closed loop (natural frequency
where the normalised response has turned by 90 degrees, damping from its magnitude there) and takes the step
response's envelope exp(-zeta w_n t) / sqrt(1 - zeta^2). At tt (signoff sim of build/blk/model.toml, schematic,
nominal, 2026-12-20) stage 1 gave f_n = 158.1 MHz, zeta = 0.590, and an error of 5.4e-7 (0.000054%) 25 ns into
Phi2. The settle bench at tt (`signoff sim signoff/baciq.toml settle --corner tt --out build/blk/settle`, the same
day, schematic) read error_pct 0.0141% (step 1) and 0.0048% (step 2), a step of 0.364 V: 260 and 90 times the
formula. At ss_cold the formula gave 2.9e-10 (zeta 0.83), where the settle bench's note (settle-one-run.md) has
0.025%.

**Cause (not yet shown).** The response is not a two-pole one: its magnitude stays at about half its low-frequency
value from 400 MHz to 1 GHz (the DAC's charge reaches the output through the feedback capacitor at once, a
feed-forward the fit ignores), and the fit holds only near f_n. That does not explain a factor of 260. The settle
bench's step is large (0.36 V differential, sigma = -1 through the exchange switches): the OTA slews first, its
output swings to 0.36 V where its gain is down by a quarter, and the exchange moves the summing nodes' and the
outputs' common mode, which the switched-capacitor CMFB must restore within the same Phi2. None of these is in a
differential small-signal response.

**Fix (pending).** The model's eps_1 and eps_2 from this formula are optimistic; until a short transient of the
stage (the settle bench's circuit with a shorter warm-up that still settles the CMFB, design review R11's first
option) replaces them, the SystemVerilog model should treat them as a lower bound. The formula itself is right for
what it models (tests/test_model_blocks.py: a known pole pair gives back its zeta and w_n within 2% and the envelope
bounds the exact step response).
