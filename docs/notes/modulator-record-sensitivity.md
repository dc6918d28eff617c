# The transistor modulator's 256-sample SNDR moved with a change that changed no circuit

**Seen.** The CI run of commit 3813a4b (2026-12-21) read the modulator's SNDR as 50.34 dB at tt, 52.67 dB ss_cold,
55.15 dB ss_hot and 50.44 dB ff_hot, where the CI run of commit 8350b1a (2026-12-20) and the signoff sim runs of the
same day had read 55.16, 51.08, 55.56 and 49.72 dB. The tone (-8.135 to -8.138 dBFS against -8.12 to -8.15) and the
supply power (2.875 against 2.879 mW at tt) stayed where they were.

**Cause.** Between the two, benches/modulator.sp changed only in its sources' values, for the test modes (make
testmodes): the TEST pins take {test1v} and {test0v} (0 by default) and the input sources' DC levels are written
{0.2 + dci/2} (dci = 0) in place of 0.2. No circuit, model or tolerance changed (git diff 8350b1a 3813a4b --
spice xschem rtl: nothing; the deck's diff: those lines). The one-bit loop is a chaotic system: a difference in the
last bits of a source's value (a parameter expression evaluated against a parsed number) or in the time points it
brings moves the quantisation-error pattern, and the in-band error of a 256-sample record, about 6 noise bins, spreads by
several dB from one such pattern to the next (the ideal loop's single tone phases at 256 samples spread over about
8 dB, docs/notes/measurement-tone-bins.md), while the tone, which the loop tracks, does not move.

**Fix.** None to the circuit: the row (at least 40 dB at every corner) holds with 10 dB to spare in both runs. The
datasheet and README give the CI run's figures and name the earlier ones; a figure of one 256-sample record is a
sample of that spread, which the specification's record length fixes.

**Seen again.** The CI run of commit c583533 (2026-12-21), the first with the trim's off-bit ties
(docs/notes/layout-trim-off-bits.md), read 45.50 dB at tt (51.78 ss_cold, 52.15 ss_hot, 54.58 dB ff_hot); tone
-8.140 dBFS and 2.879 mW at tt, as before. The same deck on the circuit before the ties (commit dae467f, signoff sim
at tt on the same machine, 2026-12-21) read 50.341 dB again, digit for digit, so the runs repeat and the difference is
the circuit's. Whether the ties cost SNDR or the record moved, hand runs at tt that day (signoff sim of copies of the
deck, one change each, both circuits side by side; schematic):

| deck | before the ties | with the ties |
|---|---|---|
| as in CI | 50.34 | 45.50 |
| tone phase +37 degrees (I and Q alike) | 49.70 | 49.21 |
| tone phase +73 degrees | 50.66 | 53.72 |
| reltol 1.9e-3 for 2e-3 | 46.37 | 46.84 |
| 1 uV, 2 uV DC on the I input | 53.71, 53.71 | 47.98, 47.09 (3 uV: 47.34) |

A change of the tolerance alone, which no circuit sees, moved the circuit before the ties by 4.0 dB; the tone's
phase moves either circuit by 3-4 dB, now one way, now the other. Over the four decks that differ in more than
a microvolt the two circuits read 46.4-50.7 dB and 45.5-53.7 dB (means 49.3 and 48.8): the ties cost no SNDR that
these records resolve. The microvolt runs are left out of that count: on the circuit before the ties 1 and 2 uV
gave the same figure to the last digit, so such a run is no independent record. The model's long records, which take the trim arrays from
their block runs, read 51.76 dB at tt with the ties and 51.42 dB before (nominal; the CI runs of c583533 and
3813a4b).
