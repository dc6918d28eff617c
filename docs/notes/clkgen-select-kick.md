# Clock generator: a select stored on a latch's keeper node kicked by the stacks it feeds

Seen (hand run of the timing deck at tt, schematic): the half's sign G, which should sit at 0 V, went to -0.30 V
when O2 turned off and to +0.33 V when P2 turned on; O2's edge took 0.43 ns.

Cause: G was the storage node of its latch, held only by the weak keeper, and it drove 20u PMOS devices in the
middle of three-high stacks whose inner nodes swing with the phase. Their overlap capacitance kicked G, and the
keeper restored it only slowly.

Fix: in every stack the phase input sits next to the output and the selects next to the rail, so the nodes between
the selects stay charged; the selects that feed many large gates (E2, the halves' signs) come from baciq_g_latchb,
whose outputs are both driven by inverters. G now stays within 0.03 V of its rail.
In the H gates P1 sits next to the rails for the same reason: with it next to the output, P1's edges kicked the
held H1B by more than 10% (a runt that the bench's edge measurement read as a 0.6 ns edge) and the holder's H by 20 mV.
