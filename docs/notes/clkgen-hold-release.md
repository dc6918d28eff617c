# Clock generator: the holder's H left before P1 was off

Seen (bench clkgen at tt and ff_hot, hand run, schematic): hold_min_v = 0.187 V and 0.12 V instead of VDD/2; float_count
was 0.

Cause: the H gates took the P1 rail, while P1 itself is one inverter after it: the holder's H began to turn off a few
tens of ps before the P1 switches had, so the capacitor holding x(n) was half released while stage 2 still sampled it.

Fix: the H gates take the loaded P1 output (late P1); the holder's H leaves only after every P1 switch is open.
hold_min_v is within 5 mV of VDD/2 at every corner since (the few mV are P1's kick through the gate's overlaps).
