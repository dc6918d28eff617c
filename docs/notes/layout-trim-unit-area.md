# Layout: the trim unit is under the kit's smallest MIM area

Failure: the first DRC run of the drawn first stage (layout/baciq_fe.py, 2026-12-20) gave 60 MIM.f errors, "Min.
MIM area per MIM device = 1.30 um2", one for each trim unit of the four trim arrays.

Cause: baciq_trim's unit is a cap_cmim of 1.14 x 1.14 um (xschem/baciq_trim.sch), 1.2996 um2. The kit's PCell accepts
1.14 um as the smallest side (Wmin, Lmin), but the deck's MIM.f asks for 1.30 um2 per device, which a 1.14 um square
misses by 0.0004 um2.

Fix: each unit is 1.14 x 1.145 um (1.3053 um2, +0.44% area, +0.22% perimeter), in the layout and in
xschem/baciq_trim.sch (2.14 fF); DRC is then clean. iqcap on that schematic at tt (nominal, 2026-12-21): -3.40% to
+2.98% of C_inI in 0.425% steps. The drawn unit's top-plate metal adds about 0.25 fF
(docs/notes/layout-trim-off-bits.md).
