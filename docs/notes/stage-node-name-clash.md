# Stage network: a plate node named like a control port

Seen: in the first modulator runs the OTAs' output common modes sat 80-100 mV under VCMO and their outputs
clipped at about -0.12 V differential; the complement line O1AB of the clock generator read 0.17-0.34 V,
whatever its driver did.

Cause: in spice/baciq_stage.spice the output plate of C1 on side b was named o1b, and the complement control
port of the summing-side switch was named O1B. ngspice folds case, so the two were one node: the capacitor's
output plate hung on a control line, loading the driver and tying the capacitor to a gate signal (and o2b to O2B
likewise). ngspice gives no warning for this.

Fix: the plate nodes are c1sa, c1oa, c1sb, c1ob, c2sa, c2oa, c2sb and c2ob. Every hand-written level was checked
for a node that equals one of its subcircuit's ports under case folding (a short script, run once; none is left).
