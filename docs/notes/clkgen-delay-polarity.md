# Clock generator: the RC delay cell inverted

Seen: P1 turned on again about 1 ns after turning off, and P2 never turned on.

Cause: the first delay cell was an inverter driving the RC and two inverters after it: three inversions, so the
"delayed P1" was the complement of P1 and P1 = P1E | delayed P1E was on whenever P1E was off.

Fix: four inversions (driver, and three unit inverters that square the slow RC edge): Y = A delayed.

Since replaced: the clock generator has no RC cell any more; each delay is one long-channel inverter into the gate
of a small squaring gate, and the polarity of each is checked by the bench's logic_errors (docs/notes/clkgen-gate-delays.md).
