# Layout: the drawn trim's off bits passed charge, and its bits lost their binary weights

Failure: the drawn first stage's trim, measured on its extraction (benches/trim_fe.sp, signoff sim at the four
corners, 2026-12-21), reached only +1.93-1.96% at code 15 against the specification's +3%; the carry from code 7 to
8 was 1.09-1.16% and the smallest step 0.26% against its 0.4% steps; bit 0 alone gave 0.27%, bit 1 0.37% a unit.
The schematic (bench iqcap) gave -3.39% to +2.97% in 0.424% steps, and no bench had read the trim on the
extraction: settle_fe holds it at code 8.

Cause: in baciq_trim an off bit left its units' bottom plates floating. In the first cut each bit's bottom-plate net
ran as a track in the input row's S/D channel beside its input plate's track, and took 6.8-12.2 fF of coupling to the
input plate (units of 2.14 to 17 fF): an off unit still passed a large share of its charge, and the bits no longer
added (code 15 lay 0.75% under the sum of the bits alone). The same extraction with those nets' signal couplings
removed gave the schematic's 0.423% steps. Holding the off plates (a tie added by hand to a copy of that extraction)
took away the coupling to the input plate, but left the couplings of the bit nets to the summing-side plate, which
an on bit adds to its weight and which did not follow the bit's size: bit 3 of the N pair ran 75 um two tracks
from its summing-side plate (5.2 fF, 2.0 fF on the P pair), and the carry from 7 to 8 read 0.79%.

Fix, in the circuit and its layout:
- xschem/baciq_trim.sch: an NMOS 0.5u/0.13u a bit (MTO0-3, gate TkB) holds an off bit's bottom plates on VSS, so an
  off unit is a capacitor from the summing-side plate to ground and takes no charge from the input plate, whatever
  couples to its node; the unit is 1.14 x 1.145 um as drawn (docs/notes/layout-trim-unit-area.md).
- layout/baciq_fe.py: every unit is the same cell, the PCell's MIM with its own Metal5 bottom plate and one 1.64 um
  TopMetal1 strap out to a TopMetal1 bus beside its column (two columns, bit 3 in one, bits 0-2 in the other with
  bit 0 at the top); the units of a bit join by Metal5 bridges in the gaps, under no top-plate metal, and each bit
  leaves by a Metal4 stub under its column's bottom plates. In the input row's channel the bit tracks lie next to
  each other and the input plates only, and each summing-side plate's track lies between VDD or VCMX and its summing
  nodes, away from every bit and pin track.

Attempts on the way to that layout, each with the ties (signoff sim trim_fe at tt, extracted): one TopMetal1 sheet
over the units, each with its own Metal5: steps 0.40-0.525% (bit 0, in a corner beside the empty sixteenth place,
took 0.5 fF where the others took 0.31 fF a unit); the same with Metal5 on the input plate's net in that place:
0.44-0.504%; straps and buses, bit 0 at the foot of its column: 0.43-0.526%; bit 0 at the top: 0.457-0.483%; with the
buses 1.5 um from the bottom plates in place of 0.6 um: 0.455-0.480%.

What the kit sets: a unit's top-plate metal over its own bottom plate adds about 0.25 fF to its 2.14 fF MIM (Magic's
extraction of a lone PCell: 0.10 fF; with a 1.64 um strap 0.20 fF; in a column of eight beside a bus about 0.25 fF a
unit): 2.39 fF, 0.47% of the 0.5 pF input capacitor. MIM.f (1.30 um2) and TM1.a (1.64 um) forbid a smaller unit or a
narrower strap, so the drawn steps lie 12-22% over 0.4%. With code 8 at C_inQ = C_inI, +3% at code 15 needs steps
of at least 0.43%. The rows on the drawn trim (signoff/baciq_fe.toml) hold the span to +-3% and each step to 0.4%
within a quarter (0.3-0.5%: no missing or doubled code, and at most 0.25% of gain error left after the tester's
search, 58 dB of image from it against the 54 dB image row).

Result (signoff run of signoff/baciq_fe.toml, 2026-12-21, extracted): code 0 -3.83% tt (-3.77 to -3.91% over the
four corners), code 15 +3.31% tt (+3.26 to +3.37%), code 8 -0.036% tt (-0.032 to -0.040%); steps 0.455-0.480% at tt,
0.449-0.490% over the corners (the largest 0.490% at ff_hot, bit 2; the smallest the carry from 7 to 8). A line
through codes 0 and 15 crosses zero at code 8.05. drc clean, lvs matched, no I shape over a Q shape; settle_fe
0.013% tt, 0.011% ss_cold, 0.012% ss_hot, 0.077% ff_hot (0.013, 0.011, 0.012, 0.076% before). The schematic
(iqcap at tt, nominal, 2026-12-21): -3.40% to +2.98% in 0.425% steps.
