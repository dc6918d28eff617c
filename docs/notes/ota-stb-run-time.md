# ota_stb: run time over its share

**Seen.** The ota_stb bench took 104 CPU-seconds at ss_cold and 70 at tt and at ss_hot on this machine, one thread
(signoff sim ota_stb, 2026-12-20, schematic): about 2.6 CPU-minutes at ss_cold in a CI run that goes 1.5 times
slower, over the share of 2 a corner (architecture, section 6). The log showed 27 rounds of dynamic gmin stepping.

**Cause.** The deck ran six AC sweeps for each of its four networks (the differential, output-CMFB and first-stage
CMFB loops, each with a voltage and a current injection), 24 in all, and ngspice solves the operating point again
before every `ac`, from its starting guesses, with gmin stepping for these four high-gain OTAs and their servos.
Each sweep also solved all four networks, of which it read one.

**Fix.** Six sweeps, one for each injection, each injecting into all four networks at once, read network by network.
So that one network's injection reaches no other, each network has its own reference sources (VCMX, VCMO, VCMI,
VREFP, VREFN through 10 Ohm); the four still share the bias block and the switch-control supply. At tt and ss_cold
every printed margin, crossover and gain-bandwidth agreed with the old deck within 0.001 deg and 0.0001 MHz (signoff
sim ota_stb, 2026-12-20, schematic). CPU time on this machine: 35 s at tt, 46 s at ss_cold, 32 s at ss_hot and 35 s
at ff_hot.
