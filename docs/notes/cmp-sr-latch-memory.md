# Comparator: SR latch on the StrongARM outputs gave a memory of the last decision

Seen: the first comparator drove a NOR SR latch straight from the StrongARM's output nodes y1, y2. Bench cmp with
+-1 mV inputs alternating every sample: at ff_hot every decision came out opposite to the input (Q = 1 at -1 mV,
Q = 0 at +1 mV); tt and the ss corners were right.

Cause: the NOR gate's input on each side sees a load that depends on the latch state. On the side whose NOR output is
about to switch, its gate-drain (Miller) capacitance is charged through the switching output; on the other side the
output is already held. The two regeneration nodes were loaded unequally by more than 1 mV of input at ff_hot.

Fix: a 0.5u/1u inverter on each of y1, y2 (same load on both sides whatever the latch holds), then a NAND SR latch
(s2b low sets Q, s1b low sets QB). Bench cmp then decided right at every corner (with the first input pair, 4u: 0.32 ns
ff_hot to 1.12 ns ss_cold at 1 mV; with the final 8u pair: 0.33 to 0.90 ns).
