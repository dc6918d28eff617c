# Clock generator: the exchange hand-over, and a new feedback capacitor that joined after Phi2's switches

Tried first: make before break at the end of Phi1. The reset capacitor joined as the new feedback capacitor
between P1E and P1, before the holder left the output: H1 = P1 E1 + P1E' E2 + E1 E2. The three-step end of Phi1
(P1EE, P1E, P1) was made for it. The clkgen bench checked make_lead_ns and make_full_ns (the new H on at 50% and
90% before P1 falls: 0.44-0.94 ns and 0.34-0.76 ns over tt, ss_cold, ss_hot, ff_hot), mbb_ns (both on at each
hand-over), and float_count (H1/H2, O1/O2 never both off).

Replaced: with both capacitors on one summing node and one output, they share the state's charge, and a crossed
transfer (sigma = -1) loses half of it (docs/notes/exchange-floating-summing-node.md). The controls are now break
before make at the Phi1-Phi2 boundary: H1 = P1 E1 + P2 E2 + E1 E2, V1 = P2 E2' + P1 E1'. V now leaves with P1,
not with P1EE. The bench now prints break_ns and float_ns, and it counts H1/H2 as a pair that must never overlap.
float_count and hold_min_v now count only outside the Phi1-Phi2 window (P1 off to P2 on).

Seen: the first run of the new bench (signoff sim clkgen, tt, schematic) gave float_count = 376 and
hold_min_v = -0.6 V. At every hand-over both H stayed off for 0.19 ns after P2 turned on, so the summing node
floated while the input, transfer and DAC switches of Phi2 brought their charge in.

Cause: H's P2 term came from p2i through the AOI222 and an inverter ahead of H's driver (0.15 ns at tt). H's
driver carries 72 switch units against P2's 28 (0.05 ns more). So H, and the new capacitor's O in both halves,
trail every switch driven from p2i directly.

Fix: the hold controls take an early P2, p2h = !(ckd | d1a). It is a unit NOR2 on the first of the two RC cells
that delay P2 after P1. The new feedback capacitor now joins one cell after P1 falls and one cell before P2: inside
the non-overlap, after the holder has left. P2 and the other outputs move by less than 0.1 ns (the NOR2 loads d1a).
Hand run at tt (schematic): the holder's H is off 0.23 ns after P1, and the new H is on 0.89 ns later and 0.77 ns
before P2. Through the Phi2-Phi1 gap and the rise of P1 the holder's H stays at VDD and its HB at 0 V, with E2
changing or not.
signoff sim clkgen (schematic): float_count = 0 and hold_min_v = VDD/2 at tt, ss_cold, ss_hot and ff_hot.
break_ns (the holder's H off to the new H on) is 0.69 ns at ff_hot, 0.89 ns at tt, 1.24 ns at ss_hot and 1.36 ns at
ss_cold. P2 stays at 27.03 ns or more.

Since revised (docs/notes/clkgen-gate-delays.md): the early P2 of the hold controls is now P2H = ckcd & yh, yh a
long-channel delay of the loaded P1, and E1 is no longer a latch: each H gate holds its own output
(H1B = !(E2 (H1 | P2H) | H1 P1)), with P1 from the loaded output so that the holder leaves after every P1 switch
(docs/notes/clkgen-hold-release.md, clkgen-e1-latch.md). The equations are unchanged. signoff sim clkgen (schematic,
2026-12-20): break_ns 0.315 ns at ff_hot, 0.38 at tt, 0.49 at ss_cold, 0.58 at ss_hot; float_count 0, hold_min_v
within 5 mV of VDD/2.
