# Modulator deck: run time dominated by the sparse solver's factorisation

Seen: the first modulator decks ran at about 25 s a clock cycle at the typical corner on one thread, several hours
for 289 cycles. ngspice's rusage showed the matrix factorisation taking 322 s of a 393 s analysis (4 cycles), and
the time step pinned at the deck's 0.1 ns step.

Cause: ngspice's default sparse solver refactors a matrix of several thousand nodes with poor fill-in at every
iteration; and with tstep = 0.1 ns and no maximum step, ngspice caps every step at tstep.

Fix: the modulator deck asks for KLU (.option klu; factorisation fell to 2 s on the same run) and gives the
transient a 2 ns maximum step (.tran 0.1n tstop 0 2n), which the truncation-error control still shortens at every
edge. The run time is timed at the typical corner and set in the bench's minutes.
