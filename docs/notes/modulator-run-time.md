# Modulator deck: run time

Seen: the first modulator decks ran at about 25 s a clock cycle at the typical corner on one thread, several hours
for 289 cycles. ngspice's rusage showed the matrix factorisation taking 322 s of a 393 s analysis (4 cycles), and
the time step pinned at the deck's 0.1 ns step. With the real clock generator in place of a stand-in of kit cells,
the deck with KLU ran at 45 s a cycle (signoff sim, tt, ten cycles), about 3.6 hours for the bench.

Cause: (1) ngspice's default sparse solver refactors a matrix of several thousand nodes with poor fill-in at every
iteration; and with tstep = 0.1 ns and no maximum step, ngspice caps every step at tstep. (2) Then device
evaluation: rusage of a three-cycle run gave 134 s of matrix load in a 147 s transient, for 1,780 PSP transistors
(clock generator 804, sequencer 292, the two stages and comparators 666, bias 18), 2,066 accepted and 782 rejected
time points, 5.4 iterations a point. The points crowd into the 5 ns after each clock edge, where the clock
generator's chains of gates switch one after another.

Fix: (1) the deck asks for KLU (.option klu; factorisation fell to 2 s on the same run) and gives the transient a
2 ns maximum step (.tran 0.1n tstop 0 2n). (2) The deck integrates by the trapezoidal rule at reltol 1e-3 (the other
benches keep gear and 1e-4). The three-cycle run (1 nF supply decoupling, docs/notes/modulator-timestep-too-small.md)
took 159 s at gear and 1e-4, 98 s at gear and 3e-4, 71 s at gear and 1e-3, and 47 s at the trapezoidal rule and
1e-3 (498 accepted points). Gear and reltol 3e-4 or 1e-3 without the decoupling stopped at the first clock edge. A
full run at the trapezoidal rule and reltol 3e-4, meant as the cross-check of the chosen tolerance, was stopped
unfinished to free its core; the cross-check is still open. The whole run at tt took 57.5 minutes with seven other
runs on the machine's eight cores, and 87 minutes, just inside the bench's 90, in the CI run of the same deck when
the machine ran about 1.5 times slower (an identical ss_cold run took 1.45 times its earlier CPU time); the bench's
minutes are now 150.

## Second cut (design review R2), 2026-12-20

Seen: a clean-clone CI run of the first cut took 128.7 minutes on eight cores and 429 CPU-minutes, the tt modulator
alone 125; CI's bound is 120 minutes and a later machine may have two cores.

What was changed, each measured on short decks at tt (ngspice by hand on signoff's run folders or signoff sim, one
thread, schematic; the machine shared with other runs, so seconds compare only within one line):
- The clock generator: 804 transistors, 7 rppd and 7 cap_cmim down to 318 transistors and none
  (docs/notes/clkgen-gate-delays.md). The sequencer: seven flip-flops to four (SIGA, SIGB and SHORT decoded),
  292 transistors to 198. The modulator: 1,780 PSP transistors to about 1,220 (the comparator's two-step tail adds
  4 a comparator, the OTAs' triode Miller zero replaces the rppd, and the decoupling is one more). Eight cycles at tt
  with the same deck on the loaded machine: 27 s a cycle before, 19.5 s after; the time points a cycle did not fall
  (160 before, 178 after, with the bond wire's inductance then in the deck, which rang after every edge and has
  since been taken out): the edges still need their points, now set by the comparators and the phase sequence.
- reltol 2e-3 in place of 1e-3: two cycles at tt, 1,575 against 2,219 Newton iterations (26.2 s against 38.4 s).
- chgtol 1e-15 C in place of 1e-14, for the stops (docs/notes/modulator-timestep-too-small.md): the same two
  cycles 1,937 iterations, 33.1 s.
- Not taken: trtol 20 (fewer points, as many iterations), bypass (no effect on these devices), abstol 1e-9 (no
  gain), Sparse in place of KLU (2.7 times the transient's CPU time, 37 s of factorisation where KLU takes 1.8).

## Third cut: whole runs, with the step guard (2026-12-20)

The deck's step guard (docs/notes/modulator-timestep-too-small.md) holds the step under about 105 ps in the windows
from 1 ns before to 4.5 ns after each clock edge: over the first 150 ns at tt it took 23% more Newton iterations than
the deck without it (4,055 against 3,294; a 3 GHz guard 41%, a 1.5 GHz one 15%). Whole runs now finish: signoff sim
at the four corners, side by side on the eight-core machine with four other long runs, took 6,295-6,519 s of wall
time each, about 98-102 CPU-minutes (read from ps during the runs), against the plan's 20 a corner: missed
(case-modulator-cpu in signoff/pending). What still costs: device evaluation (about 90% of the time), about 1,000
Newton iterations a cycle, most of them in the windows after each clock edge, where the comparators regenerate and
the phase sequence steps; the switches (half of the analog transistors, kept as transmission gates as the
specification asks) and the trim arrays' static switches are evaluated at every iteration like the rest. ngspice
evaluates every OSDI device at every iteration (no bypass).

In the CI run of commit c583533 (2026-12-21; the trim's off-bit ties add 16 transistors to about 1,220) the four
whole runs took 51.3-53.1 minutes each (docs/ci-budget.md), where the CI run of 3813a4b took 98.3-101.7; every other
run of that CI run took a third to a half of its earlier time too, the clock generator's bench, which no change
touched, among them (0.86 against 2.75 minutes at tt): the machine that ran it, not the deck. Still past the plan's
20.
