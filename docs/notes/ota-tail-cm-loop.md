# OTA: a positive common-mode loop through the tail into the folded stage

**Seen.** With the folded first stage and an uncascoded tail, the stage-1 CMFB loop gain showed a phase of -144 deg
at 100 kHz and -161 deg at 1 MHz with |T| of 8-13 dB (hand-run Tian deck, ideal cut, OTA1 Phi1, tt): two CM loops
fighting, one crossing away from an unstable phase only by luck of the gain.

**Cause.** The summing nodes follow the output common mode through the feedback capacitors (feedback about 0.9 in
Phi1); the pair's sources follow them, and the tail's output conductance (L = 1 um, about 33 uS a side) turns that
into current into X, whose common-mode resistance is about 1 MOhm in the folded stage. Output CM up, tail current
up, X down, M6 on harder, output up: a positive loop with a gain of about 77, as large as the stage-1 CMFB's (about 90).

**Fix.** A cascode on the tail (MTC, gate VBNC, tail Vds 0.21 V at tt, 0.14 V at ss_cold) cuts the tail conductance
about tenfold. The stage-1 CMFB loop then reads |T| = 27 at 1 MHz with -60 deg and a margin of 95-101 deg at all four
corners (ota_stb, cm_x_pm_deg).
