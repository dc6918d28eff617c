# Clock generator: the delay resistor's body left on sub!

Seen: singular matrix at node xe1.sub! and a failed operating point.

Cause: the kit's rppd symbol defaults its body to sub!, which inside a subcircuit is a local node that nothing
drives.

Fix: body=VSS on the resistor (the substrate is VSS).

Since replaced: the clock generator has no rppd resistor (design review R1); its delays are gates
(docs/notes/clkgen-gate-delays.md).
