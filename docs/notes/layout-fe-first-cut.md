# Layout: the first cut of the drawn first stage

What is drawn: baciq_fe (spice/baciq_fe.spice with baciq_stage, baciq_ota1, baciq_trim and baciq_tg), by
layout/baciq_fe.py with the kit's PCells (nmos, pmos, cmim, ptap1, ntap1) and plain shapes; `make layout` writes
build/gds/baciq_fe.gds, the LVS schematic build/fe/baciq_fe.spice (layout/fe_netlist.py: the sources without the Cw*
wire loads) and runs the crossing check. Plot: docs/baciq_fe_layout.png (python3 layout/baciq_fe_png.py).

Floorplan (architecture section 7): an input column on the left, the centre row dummy, Cip, Cqp, Cqn, Cin, dummy on
the centre line, the I trim arrays, switches and pins above it (pins at the top edge), the Q ones below (INQP, INQN
and TRIM3..0 at the bottom edge); the halves on the right, A above the centre line and B its mirror. Each half from
the centre line out: its switch row's gate tracks (the clock bus), the 32 switches, the capacitor row dummy, C1a,
C2b, Cdp, Cdn, C2a, C1b, dummy, then OTA1's NMOS row (input pair, tail, cascodes and output sinks in ABBA order), its
PMOS row (mirrors and output stage in ABBA order) and its ten capacitors. Wiring: a channel of Metal3 tracks on each
side of a row, Metal2 stubs from the devices, Metal4 stubs from the capacitor plates, Metal4 jumpers between the
channels of one net placed where they meet no other Metal4 and keep off the capacitors. 223,255 um2 (589 x 379 um).

Run (2026-12-20, `make layout`, then `signoff run signoff/baciq_fe.toml -j 1 --out build/fe/signoff`):
- drc: no violation (kit's KLayout deck, one thread; density and antenna rules not run).
- lvs: match, 1624 devices and 71 ports (netgen: 467 devices and 203 nets after merging, circuits match uniquely).
- pex: runs; wiring 6729 fF over all nets (C only; 6670 fF before the pins moved to the edges). The summing nodes carry 251-292 fF each (SAP 268, SAN 262,
  SBP 292, SBN 251) against the 20 fF that the schematic estimated; the input plates 50-89 fF (ip1 82, ip2 89, qp1 84,
  qp2 88, in1 57, in2 50, qn1 61, qn2 52) against 10 fF. The tracks run the width of the rows and the jumpers go
  round the capacitors: the next cut shortens them.
- fault: tests/faults/fe_missing_cap_via.patch (C1a's bottom-plate via of half A left out) is caught by lvs.
- crossing check: PASS, 14 I and 14 Q input nets traced on the GDS, no overlap in plan view; tests/
  test_layout_crossing.py plants a TopMetal2 strip from ip2 over Cqp (caught), removes a label (fails), and feeds a
  missing and an unreadable GDS (both fail).
- spec: the one row, fe_area (baciq_fe.area_um2 <= 250,000 um2), passes at 223,255 um2, but signoff's spec check
  ends in an error, "no binding row is measured by a bench": no bench measures the drawn block alone yet.

Failures met on the way, with their fixes in the script: trim units under the MIM area (layout-trim-unit-area.md);
NBL.a, the nBuLay that the deck derives from a wide NWell met the ntap1's own nBuLay in slivers (each n-tap now sits
1.5 um inside its well's end and at mid-height, so its nBuLay lies inside the derived one); pSD.b between PMOS 0.6 um
apart (now 0.8 um); M1.d and V1.c1 on a one-finger gate's contact pad (now 0.36 um long); TopMetal1 slivers where a
plate tab met the PCell's own TopMetal1 (the tab now takes the PCell's edge); a Metal4 notch where a jumper ran
0.12 um beside a stub of its own net (a jumper now keeps its spacing from its own net too, unless in line).

Not done in this cut: the capacitors are whole devices, not unit arrays (lvs compares area and perimeter, so units
need the schematic split the same way), so the exchange and DAC capacitors share a centroid only along the row,
and the trim arrays of I and Q mirror each other across the centre line rather than share a centroid; no shield
tracks: summing-node and clock wires cross at right angles in the channels between the columns; FE is not yet a
cell of signoff/baciq.toml (design review R7), so settle and the modulator still run the schematic, and no bench
has run on the extraction.
