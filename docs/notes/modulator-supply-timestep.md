# Modulator deck: 'timestep too small' at node vdd

Seen: the modulator run stopped with "Timestep too small ... trouble with node vdd" while VDD came from the bench's
1.2 V source through 0.5 Ohm: at tt after 2.135 us (gear, reltol 1e-4, no decoupling) and after 3.135 us (trapezoidal,
reltol 1e-3, 1 nF at the pad); at the first clock edge, 12.3 ns, in three-cycle runs at reltol 3e-4 and 1e-3 with
no decoupling; and at ss_cold after 139 ns with the 1 nF (signoff sim and ngspice on the run's deck, one thread).

Cause: not found in full. The node that ngspice names is the supply: every edge's current of some 1,800 transistors
runs through it, and at each clock edge the drivers of the switch gates turn at once. With 0.5 Ohm in series the
node's Newton step did not settle, and ngspice cut the step down to its floor. The same ss_cold deck with the supply
through 1 mOhm passed the point where it had stopped.

Fix: the bench's supply is stiff: 1 mOhm from the source, with 1 nF of decoupling at the pad, as a supply has. The
power row still reads the source's mean current over the analysed samples, after the capacitor has charged. The
full runs at each corner with this supply are in the datasheet.
