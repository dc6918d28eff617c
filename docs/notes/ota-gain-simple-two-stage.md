# OTA gain: the simple two-stage OTA fell to 31 dB at ss_hot

**Seen.** The first OTA1 cut (NMOS pair with PMOS loads biased at a resistor midpoint, PMOS common source, NMOS
sinks) gave 41.5 dB DC gain at tt and 30.6 dB at ss_hot (hand-run Tian decks, Phi1 network, outputs at 0.25 V).
The plan asks 72 dB at the output window's edges.

**Cause.** The kit's sg13_lv NMOS has an Early voltage of only 1-1.5 V at Vds = 0.2-0.35 V, even at L = 1 um
(gm/gds 17-23 at gm/Id = 16), so an NMOS pair limits the first stage to about 20 dB. At ss_hot the pair also ran out
of headroom: its drains (X = VDD - VSG of the second stage, 0.50 V) sat 0.12 V above its sources. A telescopic NMOS
cascode does not fit either: at ss_cold X = 0.47 V leaves no room for a cascode over the pair.

**Fix.** A folded first stage: the pair drains sit at VDD - 0.2 V, PMOS cascodes fold the current down to X, and
cascoded NMOS sinks (M5/M8) load X. The tail is cascoded too (see ota-tail-cm-loop.md). Stage 1 now gives 45 dB and
stage 2 20 dB at tt; at the window's edge (0.36 V / 0.14 V) ota_stb reads 63.8 dB (tt) and 61.8 dB (ss_hot) for
OTA1, 62.7 dB and 60.7 dB for OTA2. The 72 dB of the plan is not reached: the second stage is held to about 20 dB
by its NMOS sinks at 0.14-0.36 V, where no cascode fits; more gain would need a gain-boosted first stage.
