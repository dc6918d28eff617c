# Clock generator bench: run time, and counts that were not integers

The bench cost 566 s of CPU at tt (signoff sim, 2026-12-20, the RC clock generator): 635 ns with a 0.2 ns maximum
step, ten samples.

Now: the run starts in a Phi2 (CLK low for 10 ns from 0 V everywhere: E2 starts at 0 and that Phi2 gives the
feedback capacitor to C2, so E1 = 0 is known), then four samples, analysed from the middle of Phi1 of sample 0, 259 ns
in all, with a 1 ns maximum step (the truncation-error control takes steps of 3-30 ps at every edge; between the
edges a phase is quiet). The patterns hold every case of the old ten samples once: SEL toggling both ways; the
feedback capacitor handed over both ways and kept at both values, each with both signs in both halves; SHORT entered
and left, with SMP back on; every (G, Q) in both halves.

Seen while shortening: with samples 0..3 the bench printed break_ns = 1e9 and p1e_lead_ns = 0 at tt while the
waveforms were right. Cause: counts of crossings were mean(0/1 vector) times its length, 2.9999 for 3; a loop
"while k le n" ran twice and later loops read an element never measured. Fix: every count is rounded,
floor(x + 0.5).
