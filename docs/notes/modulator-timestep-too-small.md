# Modulator deck: 'timestep too small' part-way through the run

Seen: whole modulator runs stop with "Timestep too small ... trouble with node X" a few nanoseconds after a clock's
rising edge: at ss_cold after 4.20 us, ss_hot after 8.39 us and ff_hot after 15.89 us of 18.07 us in the CI run
(VDD through ngspice's 1e-12 Ohm floor with 1 nF at the pad), at other points with other supplies and references.
The typical run finishes only with that supply, through which the supply current reads wrong (a 1.2 V source into
1 kOhm through 1e-12 Ohm reads 1.11 mA), so the power row cannot be read from it.

## Short decks that stop

Schematic, ngspice-45, one thread, KLU, the deck's trapezoidal rule at reltol 1e-3, references through 10 Ohm, VDD
through 0.5 Ohm with no capacitor at the pad, three cycles (about 60-95 CPU-seconds each), 2026-12-20. Each was run
through ngspice's shared library with a callback on every rejected time point: a rejection after a Newton failure
comes back with the step cut to exactly 1/8, a truncation-error rejection with the step that the error estimate
asks for. The sequencer was the one built from the work tree that day (two flip-flops fewer than the committed one).

| deck | corner (supply) | stop | at the last accepted point |
|---|---|---|---|
| S1 | tt models, 27 C, 1.08 V | 75.39 ns | clock generator delay cell xd2b switching (its RC node crossing the inverter's threshold), 2.9 ns after CLK rises: the start of Phi1 |
| S2 | ss_cold | 139.05 ns | the same cell, 4.0 ns after CLK rises |
| S3 | ss_hot | 76.07 ns | 3.6 ns after CLK rises |
| S4 | ss_cold, gear instead of trap | 76.24 ns | 3.7 ns after CLK rises |

Every stop is one instant at which Newton fails at the deck's step and at every step after it: eleven failures,
the step cut eightfold each time from about 0.5 ns to 6e-20 s, then the stop. Before it the runs have no Newton
failure or one or two that recover after one cut; all other rejections are truncation-error rejections. The node
named ("vdd", once "ibias") is only the first unconverged node in ngspice's order: at the failing instant the
iterates diverge everywhere. The kit's r3_cmc model (rppd) warns that V(i1,c) exceeds vmax; its vmax is 9.9e9 V, so
the warning only says that an iterate put an rppd's internal node above 9.9e9 V. It comes from every rppd at once
(the OTAs' first, being first in the device list), also during the gmin stepping of the operating point: a symptom
of the divergence, not its origin. With a copy of the model at vmax = 1.6 V the clock generator's delay resistors
also pass 1.6 V in single iterates of accepted points (ordinary Newton overshoot).

The 4-cycle typical deck of the CI's setting (1e-12 Ohm, 1 nF; committed sequencer): 856 time points, 186
rejected: 185 truncation-error rejections, 80 of them in the 5 ns after CLK rises and 101 in the 6 ns after it
falls, and one Newton failure, at 137.61 ns (2.6 ns after a rising edge), which recovered after one cut. Its 4,700
iterations are 5.5 a point; the one failure cost 100 of them: ngspice raises any itl4 below 100 to 100, so the deck's
itl4 = 25 has no effect.

## Swaps, one kind of device at a time (scratch copies)

| swap | S1 | S2 | S3 | S4 |
|---|---|---|---|---|
| none | stops 75.39 ns | stops 139.05 ns | stops 76.07 ns | stops 76.24 ns |
| OTAs' Miller-zero rppd as ideal resistors of the same value | passes (1 failure recovered, 75.37 ns) | passes (no failure) | passes (1 recovered) | |
| OTAs' Miller-zero rppd as a triode NMOS (gate at VDD, on the output side) | passes (no failure) | passes (no failure) | passes (1 recovered at 76.07 ns) | stops 13.78 ns |
| clock generator's 7 rppd as ideal resistors | passes (no failure) | stops 13.87 ns | passes (2 recovered) | |
| all rppd as ideal resistors | | passes (2 recovered, 13.87 and 77.0 ns) | | |
| cap_cmim without its 55 mOhm series resistor | passes (no failure) | | | |
| a clock generator without poly resistors or RC cells (a draft), with the triode-NMOS Miller zero | | | | stops 12.15 ns |
| the triode-NMOS Miller zero, and the modulator's instance moved before the bench sources in the deck (no circuit change) | | | | stops 76.21 ns ("ibias") |

No swap removes the stops: each one that passes a stop makes another deck stop earlier, and moving one line of the
netlist moves a stop by 60 ns. So the stops are not one device's model: at the start of Phi1 the circuit's equations
are hard for Newton, and whether ngspice gets past depends on round-off (the solver's ordering), which every change
moves. The rppd resistors are not the cause (with none at all, S2 still has its failures at 13.87 ns, recovered by
chance). The comparators' latches, the sequencer's kit cells and the switches were not swapped.

## The solver: KLU does not recover where Sparse does

One of the short decks that stops (ss_cold models at 1.08 V, gear, VDD through 0.5 Ohm and no pad capacitor, the
draft clock generator without poly resistors and the triode-NMOS Miller zero; it stops at 12.147 ns, 2.1 ns after
the first rising edge of CLK, 44-54 CPU-seconds) was run twice more by hand, 2026-12-20, to 25 ns: as it is (KLU), it
stops at 12.1472 ns as before; with `klu` dropped from its option line (ngspice's default Sparse 1.3 solver, all else
the same) it runs through. Run through the shared library with the rejection callback, the Sparse run has one Newton
failure at the same instant (12.147216 ns, at a step of 0.486 ns), recovers at the step cut to 61 ps, and goes on;
under KLU the same first failure is followed by ten more at every smaller step down to 6e-20 s. The Newton failure
itself is the circuit's (a step of half a nanosecond across the start of Phi1, where latches regenerate, switches
close onto charged capacitors and the drivers draw their current through the supply); that the run cannot recover is
KLU's: ngspice refactors with KLU's pivot order from the start of the transient (a full reordering only follows a
singular matrix), and as the step falls by eight each time the capacitive terms C/h grow by eight, so the stale
pivots lose the solution. Sparse checks its pivots at each factorisation and reorders where one has become too small.
Other settings on the KLU deck did not help: gmin 1e-10 and pivrel 0.1 stopped at the same instant, pivrel 0.9 failed
its operating point.

## With the new clock generator, the comparator and a real supply

After the clock generator without poly resistors or RC cells (318 transistors), the comparator with its two-step
tail, and VDD through 0.5 Ohm with the IP's 500 pF MOS decoupling (all schematic, signoff sim or ngspice by hand on
signoff's run folders, one thread, 2026-12-20):

| deck | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| DC operating point, KLU, trap, reltol 1e-3 (whole runs) | stopped by hand after 18 min, no stop till then | operating point failed (gmin and source stepping) | stops 75.3 ns | stops 198.9 ns |
| the ff_hot deck to 230 ns: VDD through 1 mOhm in place of 0.5 Ohm | | | | runs through |
| the same: an ideal 500 pF in place of the MOS decoupling; none at all | | | | stops 198.9 ns; stops 74.1 ns |
| the same: cap_cmim without its 55 mOhm series resistor (a renamed copy) | | | | stops 198.9 ns |
| the same: Sparse in place of KLU | | | | stops 198.9 ns |
| the same: the OTAs' rppd Miller-zero resistors as ideal resistors | | | | stops 198.9 ns |
| no operating point: uic, the supply ramped over 5 ns | stops 2.2 ns | stops 2.4 ns | stops 2.5 ns | runs 230 ns |
| uic, the supply stepped (charging the decoupling through 0.5 Ohm), every floating plate given its level, reltol 1e-3 (four cycles) | runs | runs | runs | runs |
| the same, a whole run | stops 324.1 ns | | | |
| the 324 ns deck with the OTAs' rppd as ideal resistors (to 350 ns) | runs | | | |
| the committed deck: uic, reltol 2e-3, the OTAs' Miller zero as a triode NMOS (six cycles) | runs | stops 18.79 ns | runs | runs |
| the same, whole runs (a clean-clone CI run, stopped once the modulator had failed) | stops 3.449 us | stops 18.79 ns | stops 2.075 us | stops 1.136 us |
| the 18.79 ns deck: cshunt 1e-17 F on every node (to 60 ns) | | runs | | |
| the 18.79 ns deck run again from its .control with a 1.9 ns maximum step | | stops 18.79 ns | | |

The ss_cold stop of the committed deck comes at the same instant with another maximum step, so it is no accident of
the step sequence; the one at 198.9 ns stayed with every device swap tried at ff_hot, and with Sparse. The DC
operating point was the worst start (the circuit's floating plates and latches leave it ill-posed): the deck now
starts from uic with every node that only charge holds at its level. The OTAs' Miller-zero resistors are triode
NMOS devices now (xschem/baciq_ota1.sch, baciq_ota2.sch: phase margins 62.2 deg worst, ff_hot, ota_stb with the
networks as built, 2026-12-20), which removed the one stop that the rppd resistors were shown to cause (324 ns).

## Cause

The ss_cold stop of the committed deck at 18.79 ns (six cycles, uic, reltol 2e-3) was run again with every node
saved (`.save all`, the same 60 ns deck: saving more does not move the stop, a shorter tstop does, since ngspice caps
the step at tstop/50). Between the last two accepted points, 17.71 and 18.79 ns, a step of 1.08 ns, the nodes that
moved most were the internal nodes of both comparators: x1, x2 from 0.77 to 0.93 V and y1, y2 from 0.21-0.25 to
0.30-0.42 V, 8.8 ns after CKC rose, i.e. the comparators still regenerating, slowly, from a near-zero input (the
start gives the OTA2 outputs equal voltages). A regenerating latch grows exponentially; the truncation-error control
bounds each device's charge error by the larger of reltol times its charge and chgtol, and ngspice's chgtol of
1e-14 C is above every charge that a node of a few fF holds (1 fF x 1 V = 1e-15 C): the control was blind to these
nodes, let the step grow to a nanosecond over the slow start of the regeneration, and Newton then had to cross the
snap in one step. It fails there at every step, since the cut steps start from the same point past which the
solution has jumped; KLU makes it worse (its stale pivots, above), but Sparse met the same wall at 198.9 ns. Every
stop seen was a few nanoseconds after CLK rose, when the comparators fire, and moved with any change because which
sample's input is small enough to slow a decision does.

The same 60 ns deck with chgtol = 1e-15 C ran through (and with 1e-16); two cycles at tt cost 33.1 s against
26.2 s at the default and 38.4 s at the former reltol 1e-3 (ngspice by hand on signoff's run folders, 2026-12-20,
the machine shared).

The same deck with chgtol 1e-15 in a whole run (a clean-clone CI run, 2026-12-20) stops later: ss_cold after
1.481 us, ss_hot after 1.888 us, ff_hot after 2.135 us; tt runs on. The ss_cold stop, run again from its run folder
with every node saved after 1.47 us: the last accepted step, 1480.666 to 1480.932 ns (0.27 ns, 2.2 ns after CLK
fell), carried the clock generator's P1 driver input (rs3) from 1.10 to 0.10 V and P1B from 0.00 to 0.81 V, i.e. the
whole end of Phi1 in one step, the squaring chain after the long-channel delay (rr, rs1, rs2) having moved by a few
tenths of a volt in the step before. Again an edge that grows faster than the step control foresaw, here in the
clock generator's delay chain; why Newton then fails at every smaller step from the last accepted point, where the
capacitors hold every node, is not understood (a solution that was not converged, or a node without capacitance).

## Fix

The deck sets chgtol = 1e-15 C (benches/modulator.sp, with the reason beside it). Made on the way, each for its own
reason: the clock generator without poly resistors, the OTAs' Miller zero as a triode NMOS, the real supply with the
IP's decoupling, and the start from uic. The whole runs at the four corners with it are those of the CI run in
docs/ci-budget.md.

## Third pass: why one failed attempt ends the run, and the step guard

Seen: with chgtol 1e-15 every corner still stopped, each at its own instant (the CI run of 0cfb2c7: tt 3.135 us,
ss_cold 1.481 us, ss_hot 1.888 us, ff_hot 2.135 us).

Runs (schematic, 2026-12-20, ngspice by hand on copies of that CI run's folders, one thread; the rejection callback
of build-only scripts through ngspice's shared library):
- ff_hot to its stop, every time point logged: 2,782 accepted points and 673 truncation-error rejections over the
  first microsecond, and no Newton failure at all until 2134.95 ns, the start of the clock's 34th rising edge (a
  breakpoint of the clock source). There the first step after the breakpoint was 0.2 ns, a tenth of the 2 ns step
  before it (the edge's end was not yet a breakpoint), across the whole 100 ps edge; Newton failed on it, and then
  on every retry at 1/8 of the step before, down to 2e-20 s. The tt stop, 3134.95 ns, is the same instant of its
  50th edge.
- The ff_hot deck varied one setting at a time, to 2.2-2.3 us: gear in place of trapezoidal, itl4 = 1000, and
  trtol = 1 (2.6 times the CPU) stop at the same 2134.95 ns; a 0.5 ns maximum step stops 1.8 ns later; Sparse in
  place of KLU, xmu = 0.45 and cshunt = 1e-16 F stop at 886.4-886.6 ns; chgtol 1e-16 at 1761.56 ns; a PWL clock
  whose mid-edge and edge ends are breakpoints at 386.75 ns (and at 72.45 ns with chgtol 1e-16); a clock source
  without breakpoints (a tanh of a sine) at its first edge, 10.08 ns, after a 0.5 ns step across it.
- The last accepted steps before the stops at 1761.56 and 2136.77 ns (every node saved): 0.20-0.22 ns steps that
  carried the start of Phi1, the clock generator's P1 chain after its slow non-overlap ramp (p1een, y2, meem) and
  the OTAs' P1B lines from 1.32 to 0.1-0.44 V, in one step. A restart of the stopped deck from all its node
  voltages at 2134.27 ns (uic) ran through the instant: the failure needs the exact state and step sequence.
- Nodes that float between off transistors (stack nodes in the clock generator and the sequencer's flip-flops)
  sit up to 0.44 V below ground or 0.1 V above VDD between edges, kicked there by their gates; trapezoidal
  integration rings by +-3 mV on some stack nodes at 2 ns steps. Neither was shown to cause a stop.

Cause: every stop is the run's first failed Newton attempt, on a step of 0.2 ns or more across an edge that the
truncation-error control did not foresee (an edge that grows from a slow start, or the clock edge taken after a
long step). One failure ends the run because of how ngspice retries: after a failed attempt its transient loop
cuts the step by eight and starts the next attempt from the failed attempt's last iterate, which it does not
restore to the last accepted solution; ngspice's built-in devices ignore it on a retry and predict their voltages
from the accepted points, but OSDI devices (the kit's PSP transistors and r3_cmc resistors) take theirs from it
(read in ngspice's published sources, src/osdi/osdiload.c and src/spicelib/analysis/dctran.c). So every retry
starts from the diverged iterate and fails too, whatever the step. This is ngspice's behaviour with OSDI models,
not the circuit's; the circuit's part is that its latches and delay chains make edges that grow faster than the
step control foresees, which any step control meets.

Fix: the deck keeps the step short wherever those edges can come, the windows from 1 ns before to 4.5 ns after
each clock edge, with bench elements that no circuit node sees (benches/modulator.sp, "step guard"): a 2 GHz sine
on a 1 pF capacitor, gated on in the windows by a pulse source whose corners are breakpoints, so that the
truncation-error control holds the step under about 105 ps in the windows and leaves it free between them; the
window opens a nanosecond ahead of the edge, so the step after the clock's breakpoint is a tenth of a short one.
Tried on the way: a gate without breakpoints (the window's opening was stepped over, and the step after the
clock's breakpoint was 0.2 ns again: stops at the rising edges at 2.260 us ff_hot, 2.385 us ss_cold, 2.947 us
tt); a 3 GHz gate from 1.5 ns before the edge (steps under 82 ps, 41% more Newton iterations over the first
150 ns at tt than no gate; the 2 GHz gate 23%, a 1.5 GHz gate 15% with steps up to 150 ps, too close to the
steps that failed).
