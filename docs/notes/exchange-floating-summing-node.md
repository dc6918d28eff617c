# Stage exchange: summing nodes kicked in the gaps, and a make-before-break that broke sigma = -1

Seen (1): in the first transistor runs of the modulator (typical corner, 12 cycles, schematic), the OTA summing nodes
jumped to 1.4-1.6 V in every gap between Phi1 and Phi2 and the loop's states saturated. The exchange pair was then
switched with phase-gated controls FB1 = P1 E1 + P2 E2, so the feedback capacitor was also released in the Phi2-Phi1
gap, where it has no reason to be.

First fix tried: make before break. At the end of Phi1 the reset capacitor joined as the new feedback capacitor
before the holder left the output (H1 = P1 E1 + P1E' E2 + E1 E2).

Seen (2): the settle bench then read a sigma = -1 step of 0.25 V where 0.37 V was driven, and the next holder
started at a third of its value. In the modulator run the crossed steps went missing.

Cause: with both capacitors on the same summing node and output, they share the state's charge, so the holder
leaves with only half of it. A straight transfer (sigma = +1) still adds up to the whole charge. A crossed transfer
(sigma = -1) sends only the holder's half across, while the other half stays on the new feedback capacitor with the
old sign, and the two cancel. Most of the kick in (1) did not come from the gaps either: it came from the plate-node
name clash of docs/notes/stage-node-name-clash.md, which tied a capacitor's output plate to a control line.

Fix: break before make at the Phi1-Phi2 boundary, as the exchange needs, and no break at the Phi2-Phi1 boundary.
The feedback capacitor of Phi2 is the holder of the next Phi1, so its controls run through that gap:
H1 = P1 E1 + P2 E2 + E1 E2 (the consensus term E1 E2 covers the gap). The output-plate controls to VCMO are
V1 = P2 E2' + P1 E1'. The summing nodes float only in the Phi1-Phi2 non-overlap, with no capacitor's charge in
flight. The settle bench then read the driven 0.366 V step (typical corner, schematic).
