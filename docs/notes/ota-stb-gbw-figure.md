# ota_stb: an OTA "UGF" figure read 0 at ss_cold

**Seen.** The first signoff run at ss_cold printed `ota1_ugf_mhz = 0`.

**Cause.** The figure took the unity crossing of v(out)/v(in) from the voltage-injection run. Near 1 GHz that ratio
is dominated by the OTA's output impedance times the injected current, so it never fell below 1 within 5 GHz, and the
search returned its default.

**Fix.** The deck prints the gain-bandwidth instead, |v(out)/v(in)| times f at 10 MHz (where the gain falls at 20 dB
per decade and the impedance term is negligible): 271 MHz at tt, 206 MHz at ss_hot for OTA1 in its Phi2 network.
The loop crossovers are printed as fc_mhz. The bench prints no figure that a search failed to find.
