# Clock generator: P1 and P2 edges over 0.3 ns with one-unit drivers

Seen: hand run of bench clkgen at ss_cold, P1 and P2 on one-unit drivers (baciq_g_drv1): edge_ns = 0.32 (P1 rising
0.32 ns, P2 rising 0.29 ns); every other output stayed under 0.25 ns.

Cause: the one-unit size came from a hand run of a driver on 28 baciq_tg units alone (about 0.22 ns). P1 and P2
also carry the four OTAs' CMFB switches and inverters and the clock inputs of the retiming latches (seven latches
on P1 and P1B, two on P2 and P2B), about 40 fF more.

Fix: two-unit drivers (baciq_g_drv2) on P1 and P2, as for the 72-unit outputs.

Since replaced: baciq_g_drv1 and drv2 are gone. P1 and P2 are now the last inverters of their rails (P1 75u/37.5u
after P1B 34u/17u; P2 10u/5u after P2B 16u/8u, the P2-gated gates on their own rail p2r of 85u/42.5u), and every
output's two drivers are sized from its load: edge_ns 0.15-0.26 ns over tt, ss_cold, ss_hot, ff_hot (signoff sim
clkgen, schematic, 2026-12-20).
