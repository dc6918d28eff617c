# OTA: Castello CMFB offsets of 25-57 mV from mismatched mirror voltages

**Seen.** With the CMFB references taken from plain diodes (VBN for the stage-1 sinks, an L = 0.5 um diode for the
output sinks), the stage-1 CM sat 42 mV above its target at tt and 57 mV at ff_hot, and the output CM 25 mV below
0.25 V at tt and 42 mV below at ff_hot (hand-run Tian decks, OTA1).

**Cause.** A Castello CMFB settles where VCM = Vref + (Vc - Vb): any difference between the gate voltage that the
controlled sinks need and the reference Vb appears one to one at the output. The folded stage's sink current is a
difference, I(M4) - I(M1), of two mirrored currents whose mirrors sit at different drain voltages (the VBP mirror
MB1 at 0.7-0.9 V, the tail at 0.2 V): 20% off. The X error then moved M6's current and the output sinks' gate.

**Fix.** Each reference is now a replica of the branch it controls: XR is the gate of a 1/10 (OTA2: 1/4) copy of a
stage-1 side (MR4, MR2, MR1C/MR1, MR5/MR8) wired as a wide-swing diode, and VB7 the gate of a 1/25 (1/9) copy of a
stage-2 side (MR6 at VXR into MR7C/MR7). ota_stb's operating-point line now reads stage-1 CM errors of 1-9 mV and
output CM errors of 0.4-2.6 mV for OTA1 and 6-27 mV for OTA2 (worst at ss_cold) over the four corners.
