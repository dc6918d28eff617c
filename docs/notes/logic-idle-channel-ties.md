# Logic bench: the idle channel's streams are not the reference loop's

Seen: while choosing the streams for the logic bench, the ideal swapped loop (loops.swapped_loop, TEST 11, u = 0)
and the reference loop (loops.reference_loop, u = 0) differed at 1,020 of 1,024 samples of OUTI and of OUTQ, from
sample 4 on; with the -6 dBFS tone (TEST 00) they agree at every sample for every start of SEL and EXC.

Cause: with no input the loop runs a limit cycle whose x2 returns exactly to zero (sample 4: 0 + 0j in the reference).
A decision at zero is a tie: the reference's complex products leave +0, the charge-by-charge sums of the swapped
loop leave a rounding residue below zero in one half, which decides 0, and the two limit cycles part from there.
Neither is wrong; the circuit's own sums are the swapped loop's.

Fix: python/baciq/logic_bench.py takes TEST 00 from reference_loop (DR2), TEST 01 and 10 from reference_loop on
conj(u) with rotation 1 (the low-pass prototype of each half, the Q input crossed; equal to swapped_loop at every
sample), and TEST 11 from swapped_loop with u = 0, whose sums the model makes in the same order.
