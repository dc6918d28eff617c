# Modulator deck: 'timestep too small' part-way through the run

Seen: whole modulator runs (signoff sim and ngspice on the run's deck, one thread, KLU, trapezoidal rule and reltol
1e-3 unless named) stopped with "Timestep too small ... trouble with node X" a few nanoseconds after a clock's
rising edge, at points that moved with every change to the deck:

| VDD | references | stopped at | node X |
|---|---|---|---|
| 0.5 Ohm | 10 Ohm | tt 2.135 us (gear, reltol 1e-4); 12.3 ns (reltol 1e-3 and 3e-4, three-cycle runs) | vdd |
| 0.5 Ohm, 1 nF | 10 Ohm | tt 3.135 us; ss_cold 139 ns | vdd |
| 1 mOhm, 1 nF | 10 Ohm | tt 948 ns | vdd |
| 1e-12 Ohm, 1 nF | 10 Ohm | ss_cold 4.20 us, ss_hot 8.39 us, ff_hot 15.89 us (the CI run); tt 1.45 us (abstol 1e-10, vntol 1e-5); tt with the deck's own settings ran all 289 cycles | vdd |
| on the node | 10 Ohm | tt 450 ns; ss_cold 2.82 us | vcmo, vcmi |
| on the node | on the node | tt 2.95 us, 1.07 us (xmu 0.3), 1.26 us (xmu 0.45); ss_cold 4.58 us; ff_hot 887 ns | ibias |

Cause, as far as found: node X is the first node, in the netlist's order, whose voltage had not settled when
ngspice gave up; making one node's source ideal only moved the name to the next node in the list, so X is not the
cause. The raw data of the 948 ns stop (every node over the last 12 ns) showed nothing outside the rails: the
comparators regenerating, the sequencer's flip-flops clocked, the supply current normal. A Newton iteration that
fails at a normal step and keeps failing as ngspice cuts the step eightfold, down to 2.5e-21 s, points at a part of
the circuit whose equations have no smooth solution at that instant (a model discontinuity or a node without
capacitance); which part, was not found. One hint: with the poly resistors of the clock generator and of the OTAs'
Miller zeros replaced by ideal resistors (a scratch copy, not the design), the 948 ns stop was passed. The kit's
rppd model (r3_cmc) warns at the operating point that V(i1,c) exceeds its vmax.

Also seen: with the supply through 1e-12 Ohm, the supply current that ngspice reports is wrong (a 1.2 V source
into 1 kOhm through 1e-12 Ohm reads 1.11 mA); the run that finished that way printed power_mw = -3.09 and is not
used for the power row.

Fix, for now: none found. The deck keeps the one setting with which the whole typical run finishes (VDD through
RVDD = 0, which ngspice raises to 1e-12 Ohm, with 1 nF at the pad; references through 10 Ohm; benches/modulator.sp
names the integration settings), because the function_tt row needs a whole run. Its supply current is wrong, so the
power row stays open, and the slow and fast corners that stop are on the pending list. The deck with ideal sources
on the supply and reference nodes, which would read the supply current right, stopped at tt after 2.95 us. The cause
stays open: the next step is a short deck that reaches one stop quickly, with the rppd resistors and the comparators'
latches swapped one at a time.
