# Clock generator: the E1 latch's gate loaded E2N just as P2 turned on

Seen (hand run of the timing deck at tt, schematic): V2 rose in 0.45 ns where the gate was sized for 0.2 ns; E2N,
the select that the P2-gated gates take, rose from 0 to 0.32 V at every P2 edge, and E1N went to 1.50 V.

Cause: E1 was E2 passed through a latch open while P2 is on, with E2N as its input. When P2 opened that latch, its
storage node (about 0.5 pF of gate inputs) shared its charge with E2N through the latch's gate, at the moment the
P2-gated gates switched on E2N.

Fix: no E1 latch. E1 is E2 of the sample before, which is exactly what the holder's H is: each H gate holds its own
output, H1B = !(E2 (H1 | P2H) | H1 P1). In Phi1 H1 = E1 and H2 = !E1, so V1, V2, RX1, RX2 take H2B, H1B, H2, H1 for
E1 and its complement. Six transistors fewer, and E2N drives only static gate inputs.
The bench reads E1 as E2 in the Phi2 before (no node carries it any more).
