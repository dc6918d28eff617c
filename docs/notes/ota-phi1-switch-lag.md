# OTA1: the Phi1 margin is set by the feedback switches, not by the OTA alone

**Seen.** In a sizing run at ss_cold (hand-run Tian deck, Phi1 crossover 314 MHz, margin 61 deg) the OTA's own gain
lagged only 73 deg at 300 MHz; the feedback network lagged 22 deg there. Designs with a higher gain-bandwidth
(310 MHz at ss_cold) fell to 51 deg.

**Cause.** In Phi1 the holding capacitor reaches the summing node through an m=4 and an m=8 baciq_tg (an estimated 700 Ohm
at ss_cold) and the summing node carries only about 0.25 pF: the feedback network itself has a pole near 900 MHz and
lags about 20 deg at a 300 MHz crossover. Its magnitude also drops to 0.84.

**Fix.** Sized the compensation for it: Cm = 440 fF and Rz = 1.5 kOhm keep the Phi1 crossover at 186-273 MHz over
corners with 62-66 deg (ota_stb), while Phi2 (feedback 0.4) crosses at 70-94 MHz with 72-78 deg. A faster OTA1 would
need larger Phi1 switches on the summing side (fewer Ohms), which belong to the first stage's switch sizing.
