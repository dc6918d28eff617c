# Clock generator: Phi2 shortened to 26.07 ns by the three-step end of Phi1

Seen: hand run of bench clkgen at ss_cold, after the end of Phi1 was split into P1EE, P1E and P1 (one short delay
cell, baciq_g_dlys, between each): p2_width_ns = 26.07, against the architecture's 26 ns; tt gave 27.85 (28.39
before the split).

Cause: P1 now turns off two short cells after CLK falls instead of one long cell (0.9 ns more at ss_cold), and P2
still starts two long cells after P1 turns off and stops as soon as CLK rises. P1 kept 30.3 ns at ss_cold.

Fix: CLK reaches the P2 gate through one short cell (ckd), so P2 turns off about 0.5-1 ns after CLK rises and P1
starts that much later; P2's start, which waits for d1 several nanoseconds after CLK falls, does not move.
signoff sim clkgen with the final sizes: P2 = 26.97 ns and P1 = 29.36 ns at ss_cold, P2 = 28.44 ns at tt. The
comparators still fire on CKC at CLK's rise, now 0.75-1.55 ns before P2 turns off instead of 0.3-0.7 ns.
The three steps were made for a make-before-break hand-over of the feedback capacitor between P1E and P1, since
replaced (docs/notes/clkgen-exchange-hand-over.md). They stay: the reset switches open first, then the samplers'
summing sides, then P1.

Since replaced: the RC cells (and ckd) are gone; P2 turns off a long-channel delay (ckcd) after CKC, and the end of
Phi1 takes its three steps from one signal P1EE side by side (re for P1E, rr for P1). signoff sim clkgen (schematic,
2026-12-20): P2 >= 27.0 ns (ss_hot), P1 >= 30.6 ns, CKC 0.37-0.73 ns before P2 turns off.
