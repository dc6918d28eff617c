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
