# Layout: the trim unit is under the kit's smallest MIM area

Failure: the first DRC run of the drawn first stage (layout/baciq_fe.py, 2026-12-20) gave 60 MIM.f errors, "Min.
MIM area per MIM device = 1.30 um2", one for each trim unit of the four trim arrays.

Cause: baciq_trim's unit is a cap_cmim of 1.14 x 1.14 um (xschem/baciq_trim.sch), 1.2996 um2. The kit's PCell accepts
1.14 um as the smallest side (Wmin, Lmin), but the deck's MIM.f asks for 1.30 um2 per device, which a 1.14 um square
misses by 0.0004 um2.

Fix in the layout: each unit is drawn 1.14 x 1.145 um (1.3053 um2, +0.44% area, +0.22% perimeter), inside lvs's 1%
on area and perimeter; DRC is then clean. The schematic still says 1.14 x 1.14: its unit (2.13 fF) and the iqcap
bench's trim steps are 0.44% smaller than what is drawn. Open: the schematic's unit should become 1.14 x 1.145 um
(or the sizes the trim plan wants above 1.30 um2), and iqcap rerun on it.
