# The test modes in transistors: idle channel (TEST 11) and frozen roles with a DC input (TEST 01 and 10)

**Runs.** `make testmodes` as first written, 2026-12-20/21: the modulator deck (benches/modulator.sp, schematic,
every block as transistors, the sequencer's cell netlist) at the typical corner three times, side by side, by one
`signoff sim` of build/testmodes/testmodes.toml over three corners of the tt process that differ only in the deck's
parameters: tt_idle (TEST = 11, the tone source at 0, inputs at VCMI), tt_frozen01 (TEST = 01) and tt_frozen10
(TEST = 10), both with 0.1 V differential DC (0.25 full scale) on I and on Q. 288 cycles each, the last 256 analysed
(python3 -m baciq.post_modes), about 100 CPU-minutes each. Then `python3 -m baciq.frozen_dc` on the two frozen runs.

**Idle channel (TEST 11).** The largest in-band tone reads -62.77 dBFS, against the project's row idle_tone (at most
-60 dBFS: 54 dB under the -6 dBFS tone, about the whole in-band error of the normal run at tt; the model's idle
channel, ideal or with the comparator offsets the mismatch runs allow, has no in-band tone at all). Met. The streams'
means are +0.016 (OUTI) and +0.031 (OUTQ): an offset inside a half lands at DC and fs/2, out of band, as the
swapping means it to. Supply power 2.89 mW, as in the normal run.

**Frozen roles with a DC input (TEST 01 and 10).** Each half is the low-pass prototype of the loop on the input
routed to it (architecture section 1): TEST 01 puts half A on I (+x) and B on Q (the crossed pair: -x), TEST 10 the
reverse. The halves' decision densities: TEST 01 A +0.19531, B -0.18750; TEST 10 A -0.19531, B +0.19531. Read back
(python/baciq/frozen_dc.py): gain_a = 0.7812, gain_b = 0.7656 against the loop's a1/b1 = 0.775 (ideal swapped loop in
Python at 256 samples: 0.781 for both), offsets 0.0000 and 0.0039 full scale (1.6 mV at the input). The figures'
resolution is that of 256 one-bit samples of a second-order loop: a mean within about 1/128, i.e. about 2% of the
gain at x = 0.25. Both halves and both input paths work in the frozen modes, with gains equal to the design's within
that resolution.

**Failure in the target, and fix.** One `signoff sim` over the three corners held the idle_tone row to all three
(--corner replaces each row's corners): it printed the row as missed at tt_frozen01 (-16.63 dBFS, the low-pass
prototype's own noise at 4 MHz, which is no idle tone) and the target ended in an ignored error. The target now runs
the idle corner in a `signoff sim` of its own and the frozen pair in another beside it; the runs are the same decks
at the same corners, so the figures above stand. Not in CI: three whole modulator runs would add about 300
CPU-minutes to a budget the modulator already overruns (docs/ci-budget.md); the specification lets long sweeps be
make targets whose results are recorded.
