# ota_stb: false operating points from the DC servos

**Seen.** (1) With the CMFB nodes and summing nodes held by inductor servos, the .op of OTA1 failed at tt in Phi2 and
at ss_cold; ngspice fell back to its transient op and returned a point with the summing nodes at 0.37-0.52 V and the
outputs at 0 V, and the AC runs that followed printed plausible margins of a wrong circuit. (2) With the summing
nodes served through 100 MOhm, junction leakage at ff_hot pulled them 49 mV below VCMX.

**Cause.** (1) Newton could not close four high-gain loops and their servos from a cold start; the transient op cannot
settle servos whose filters take seconds. (2) Leakage of the m=8 switches at 85 C is about 0.5 nA per summing node.

**Fix.** Servos are E-sources filtered by 1 MOhm / 1 uF and fed through 10 MOhm (exact at DC, a 10 MOhm shunt at AC);
`.option rshunt=1e11` and nodesets written in terms of {vdd} make the .op converge at all four corners; and the deck
checks its .op (summing nodes within 20 mV of VCMX, output CM within 50 mV, DM within 20 mV, stage-1 CM within 50 mV)
and prints no figure when the check fails, so a false point fails the rows instead of passing them.
