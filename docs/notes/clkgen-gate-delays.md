# Clock generator: RC delay chains replaced by gate delays, 804 transistors down to 318

Seen (design review R1, R2): the first clock generator held 804 of the modulator's 1,780 PSP transistors, 7 rppd
resistors and 7 cap_cmim capacitors, and its chains of RC delay cells and gates spread the modulator's time points
over 6-8 ns after each CLK edge (a 4-cycle tt run: about 60 points in the 8 ns after CLK rises, 80 after it falls,
of 164 a cycle). Its bench (benches/clkgen.sp) took 566 s of CPU at tt (signoff sim, 2026-12-20).

Cause: every delay was an RC cell (driver, rppd, MIM, three squaring inverters: eight transistors) and every output a
four-input driver with five inverters behind it (eighteen transistors, 29 of them); the delays ran one after another
(CLK, the NOR pair, two RC cells per phase, the P1EE/P1E/P1 steps), and every select passed a twelve-transistor latch.

Fix (xschem/baciq_clkgen.sch, baciq_g_half, baciq_g_latch, baciq_g_latchb; no other sub-block is left):
- Delays from gates: each is one inverter whose slow side is a long-channel device (PMOS 0.3u/0.7-2u, NMOS 0.5u/0.4u)
  into the gate capacitance of the small gate that squares it. Six of them: P2 off after CKC (ckcd), P2 on after the
  loaded P1 turns off (y1), the early P2H of the hold controls (yh), Phi1 after the loaded P2 turns off (y2), and the
  two steps of the end of Phi1 from one signal P1EE (re for P1E, rr for P1), side by side, not in series.
- Every output is one complex gate (NAND, AOI) from a phase rail and the retimed selects, driving NAMEB (the PMOS
  gates, the larger load), and one inverter from NAMEB to NAME: two stages after the rail.
- E1 has no latch: the H gates hold their own outputs (H1 = H1 (P1 | E2) | E2 P2H), and V and RX take E1 from H in
  Phi1 (docs/notes/clkgen-e1-latch.md).
- Latches of six devices (gate, inverter, keeper); the heavily loaded E2 and the halves' signs have both outputs
  driven (eight devices, baciq_g_latchb).
- The XOR of sign and decision is two transmission gates; O = H | SS E2N (SS = P2 !G) needs one AOI21.
Count (instance lines, an m or ng device is one): 318, no rppd, no cap_cmim.

Timing after each edge (timing deck of the bench, schematic, 2026-12-20), ff_hot / tt / ss_hot:
- CLK falls: RX off 0.38 / 0.49 / 0.70 ns, P1E off 0.39 / 0.46 / 0.68 ns later, P1 off 0.68 / 0.80 / 1.29 ns later,
  P2 on 1.45 / 1.70 / 2.62 ns after P1; every output done 3.1 / 3.7 / 5.6 ns after CLK falls.
- CLK rises: P2 off 0.37 / 0.47 / 0.73 ns after CKC, Phi1 on 1.19 / 1.40 / 2.16 ns later; done 2.0 / 2.4 / 3.7 ns.
The timing rules set the floor: RX, P1E, P1 and P2 must follow each other by at least 0.3, 0.5 and 1 ns at ff_hot,
and a delay from a long-channel current moves about 1.8 times from ff_hot to ss_hot.

signoff sim clkgen (schematic, 2026-12-20), tt / ss_cold / ss_hot / ff_hot: gap_ns 1.64 / 2.14 / 2.51 / 1.36,
nonoverlap_ns 1.26 / 1.50 / 1.92 / 1.12, break_ns 0.38 / 0.49 / 0.58 / 0.32, p1ee_lead_ns 0.46 / 0.58 / 0.68 / 0.39,
p1e_lead_ns 0.80 / 1.04 / 1.29 / 0.68, P1 >= 30.6 ns, P2 >= 27.0 ns, ckc_lead_ns 0.47 / 0.67 / 0.73 / 0.37,
edge_ns 0.17 / 0.24 / 0.26 / 0.15, clkgen_current_ua 126 / 108 / 108 / 153 (the RC design: 93-124), overlaps 0,
float_count 0, hold_min_v within 5 mV of VDD/2, logic_errors 0 at every corner. CPU time of each run: 117-124 s of
signoff sim (ngspice and the tool) with the machine shared by other runs (load 7-10 on 8 cores); the RC design's
bench took 566 s at tt.

Modulator, 8 cycles at tt (copy of benches/modulator.sp as in the working tree on 2026-12-20, with its pad, bond wire
and MOS decoupling; tstop = t0 + 8 cycles, rusage all; signoff sim, schematic, machine shared): with the RC clock
generator 218 s of transient analysis, 1,281 accepted of 1,632 time points, 9,138 iterations (27 s and 160 accepted
points a cycle); with this one 156 s, 1,422 of 1,895 time points, 8,977 iterations (19.5 s and 178 points a cycle).
The saving is the device count (1,294 PSP instances instead of 1,780); the time points a cycle did not fall, so the
modulator's points are not set by the clock generator's chains alone. Open: where the points go (not yet analysed).
