# OTA CMFB: a passive switched-capacitor CMFB cannot drive the first stage

**Seen.** A CMFB driving the first-stage tail was tried on paper first (it would have kept one CM loop, compensated
by the Miller capacitors): the loop sign is positive.

**Cause.** Castello's switched-capacitor CMFB is non-inverting (VC follows the output common mode). Raising the tail
current, or lowering the PMOS load current, pulls X down, opens the PMOS common source and raises the output: the
loop through stage 1 is positive. Only a device that pulls the output itself down, the stage-2 NMOS sinks, closes a
negative loop.

**Fix.** The output CMFB drives all of M7 (VC). The folded first stage has no common-mode definition of its own, so
a second Castello CMFB senses X (CC1, CS1) and drives the stage-1 sinks M8 (X up, VC1 up, M8 sinks more, X down).
Its reference is VXR, a 1/25 replica of M6 (1/9 in OTA2), so X lands where M6 carries 25 (9) times the replica
current. Both CM loops are measured by ota_stb (cm_out_pm_deg, cm_x_pm_deg).
