# Clock generator: retimed selects changed before the phase that opened their latch

Seen: bench clkgen at ff_hot gave gap_ns = 1.09 ns while the non-overlap was 1.22 ns; the select_gap row needs
at least 1 ns, so there was no margin.

Cause: the retiming latches were clocked by the internal phases (p1i, p2i), which lead the loaded outputs P1, P2 by
the driver delay (0.1-0.3 ns). A select therefore changed that much before the switches of the other phase had
been off for the full non-overlap.

Fix: the latches are clocked by the loaded phases themselves (P1/P1B for S, E2, SH1 and the halves' sign and
decision; P2/P2B for E1 and SH). A select now changes one latch delay after its phase turns on, so the gap is the
non-overlap plus that delay (1.51 ns at ff_hot; the same after the P1EE/P1E/P1 revision).

Still so after the redesign with gate delays (docs/notes/clkgen-gate-delays.md); E1 has no latch any more, so the
third group is SH alone. signoff sim clkgen (schematic, 2026-12-20): gap_ns 1.36 ns at ff_hot, 1.64 at tt, 2.14 at
ss_cold, 2.51 at ss_hot.
