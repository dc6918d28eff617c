# Modulator deck: the transient ran twice

Seen: the first signoff run of the modulator deck wrote its streams after 31 minutes and then kept ngspice busy for
as long again, printing nothing.

Cause: the deck has a .tran line and a .control section that calls run (to write the streams with wrdata). In
batch mode ngspice executes the control section and then runs the netlist's analyses once more after .endc
(shown on a five-line RC deck: two "Initial Transient Solution" blocks).

Fix: the control section ends with quit; the .meas lines are still evaluated and printed after run.
