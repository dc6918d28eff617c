# ota_stb: feedback networks lighter than the circuit as built

Seen: the ota_stb bench's networks (benches/ota_stb.sp, stb_net1 and stb_net2) still carried an earlier sizing:
stage 1 with Cf1 = 2.0 pF (36.46 um), DAC1 0.25 pF, the stage-2 sampling capacitor 0.2 pF and switches of m = 4 and 8;
stage 2 with C_a2 0.2 pF, DAC2 0.05 pF, switches of m = 2 and 4, and 20 fF for the comparator on each output. The
circuit as built (spice/baciq_fe.spice, baciq_stage.spice, baciq_be.spice) has Cf1 = C_CP = 2.78 pF, DAC1 0.323 pF,
C_a2 0.352 pF, DAC2 82 fF, switches of m = 12 and 16 on stage 1 and 6 and 8 on stage 2, and the comparator's input
after its redesign is 54 fF in its decided state (19 fF in reset). A lighter output load puts the output pole higher
and flatters the phase margin of a Miller OTA: the bench measured an easier case than the circuit's.

Fix: the networks take the capacitors, switch multiplicities and comparator load as built (the larger, decided-state
input of the comparator). ota_stb at the four corners (signoff sim, schematic, 2026-12-20): the least differential
margin fell from 62.2 to 59.7 deg (OTA1 in Phi1, ff_hot) with the rppd Miller zero, and is 62.2 deg with the triode
NMOS Miller zero that replaced it; common-mode margins 96.1 deg or more. At the crossed corners the earlier bench had
missed ota_pm at ss, 1.08 V, -40 C with bcs passives (54.6 deg); the bench as built reads 57.5 deg there and 56.3 deg
at the worst crossing (docs/notes/crossed-corners.md, both with the rppd Miller zero).
