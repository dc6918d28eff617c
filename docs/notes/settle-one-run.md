# settle: one run, and a warm-up that left the CMFB unsettled

**Seen.** (1) The settle bench cost about 12 CPU-minutes a corner in the CI run, against a share of 3 (architecture,
section 6; design review R11): it ran `tran 20p 690n` and then `tran 20p 1690n` (Phi2 stretched by 500 ns), and
with no maximum step ngspice capped every step at the 20 ps tstep. On this machine, one thread, the two runs took
452 s at tt, 540 s at ss_cold, 452 s at ss_hot and 509 s at ff_hot (signoff sim settle, 2026-12-20, schematic).
(2) Made into one run, the bench printed for step 1 at tt the same 0.0045% with 8 warm-up periods, 0.0151% with 16,
0.0179% with 24 and 0.0186% with 32 (signoff sim of the one-run deck with nw = 8, 16, 24, 32, tt, 2026-12-20,
schematic). Over the 8 warm-up periods the output common mode, read at the end of each Phi2, fell from 0.59 V to
0.278 V, 20 mV in the last period, towards a steady 0.213 V; at the step (end of Phi1) it was 0.293 V against a
steady 0.247 V.

**Cause.** (1) The 20 ps step cap over 119,000 time points, and a second run whose first 560 ns repeat the first.
(2) The OTA and its switched-capacitor CMFB start from zero (uic), and each period shares the CMFB capacitors' charge
towards its target by only about a third: 8 periods leave tens of millivolts. A higher output common mode moves the
low output away from the NMOS sink's triode edge (design review R11's output window), so the step settled faster than
it does with a settled CMFB: the bench measured an easier case than the circuit in operation. Starting the CMFB
nodes from .ic at typical values was tried (nw = 16) and moved the charge that C1 holds from -0.137 V to -0.107 V
while the bias came up, so the step itself changed; it was dropped.

**Fix.** One transient in which both Phi2 phases are stretched by 100 ns: each step is read 25 ns into its Phi2 and
its settled value at the end of the same Phi2 (what happens in the first 25 ns does not depend on what follows);
step 2 starts from the settled end of step 1. An explicit maximum step of 250 ps: with 8 warm-up periods at tt,
maximum steps of 20, 50, 100 and 250 ps gave step 1 at 0.004531%, 0.004503%, 0.004531% and 0.004504%, and step 2 at
0.003474%, 0.003447%, 0.003474% and 0.003475%; at ss_cold, from the same held state, 250 ps read step 1 0.0012%
lower than 100 ps (0.0245% against 0.0257%). 24 warm-up periods (nw = 24 in benches/stage1.inc; the cubic bench
keeps 8): the deck prints cmfb_drift_mv, how far the output and first-stage common modes moved over the last warm-up
period, 0.11-0.28 mV and 0.003-0.055 mV at the four corners; going on to 32 periods moved step 1 at tt by 0.0007%.
It also prints tail_pct, how far x still moves over the last 50 ns of each stretched Phi2: at most 0.0002%.

Figures, error_pct (%) of step 1 and step 2, and CPU seconds of the run on this machine (signoff sim, one thread,
schematic, 2026-12-20; the one-run decks at a 250 ps maximum step; a CI run takes about 1.5 times the CPU time):

| corner | before: two runs, 8 warm-up periods | one run, 8 warm-up periods | after: one run, 24 warm-up periods | CPU s before | CPU s after |
|---|---|---|---|---|---|
| tt | 0.0045, 0.0041 | 0.0045, 0.0035 | 0.0179, 0.0073 | 452 | 54 |
| ss_cold | 0.0258, 0.0110 | 0.0245, 0.0093 | 0.0252, 0.0158 | 540 | 57 |
| ss_hot | 0.0350, 0.0281 | 0.0355, 0.0256 | 0.0470, 0.0301 | 452 | 55 |
| ff_hot | 0.0188, 0.0175 | 0.0195, 0.0129 | 0.0380, 0.0243 | 509 | 68 |

With 8 warm-up periods, the one run gives step 1 within 0.0013% of the two runs at every corner (the same circuit up
to 25 ns into Phi2; what is left is the integration at a 250 ps against a 20 ps maximum step). Step 2 reads
0.0006-0.0046% lower: it now starts from step 1's settled end and is read against its own settled value, both from
one run, where the two-run deck took its value at 25 ns from the short run, in which step 2 started from step 1
after a 30 ns Phi2, and its settled value from the long run, in which it started from a settled step 1; the old
step 2 figure so carried part of step 1's residual. Step 1 gives the larger figure at every corner, and the row
reads the larger. The rise from the middle column to the last is the warm-up's, not the method's. The worst corner
is now ss_hot, 0.047%, against the limit of 0.1% on the extracted first stage, which is not drawn yet.

**Still open: the held state at ss_cold.** The OTA starts from zero (uic) and, at ss_cold, swings its output DM by
up to 0.37 V over the first three warm-up periods; C1, the feedback capacitor of the warm-up, loses part of its
charge there, by an amount that depends on the time steps taken. With 24 warm-up periods at ss_cold, runs at
maximum steps of 100, 150 and 250 ps held x = -0.132, -0.130 and -0.150 V before step 1 (-0.137 V intended), steps
of 0.355-0.393 V, and read step 1 at 0.0190%, 0.0189% and 0.0252% (signoff sim, ss_cold, schematic, 2026-12-20);
the two-run deck held -0.151 V at ss_cold. At tt the held state was -0.1369 V with 8 periods at all four maximum
steps tried, and -0.1355 V with 24. Two starts were tried and dropped: the CMFB nodes from .ic at typical values (x moved to
-0.107 V at tt), and C2 as the warm-up's feedback capacitor while C1 floated, handing over in the last period
(the output common mode fell to 9 mV at the hand-over, and C1 arrived with -0.010 V). A start that brings the OTA up
before C1 carries its charge is still to be found; until then the ss_cold figure is of a step that may be up to 7%
larger or 3% smaller than intended.

