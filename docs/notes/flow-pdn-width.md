# Sequencer flow: the platform's power grid did not fit a small core

Seen: flow/run_flow.sh with CORE_UTILIZATION = 10 (about 310 um2 of cells, a core near 56 x 56 um) stopped in
floorplanning: `[ERROR PDN-0185] Insufficient width (52.92 um) to add straps on layer TopMetal2 in grid "grid" with
total strap width 40.0 um and offset 13.6 um.`

Cause: the platform's grid (platforms/ihp-sg13g2/pdn.tcl) puts TopMetal1 and TopMetal2 straps at a 75.6 um pitch
from a 13.6 um offset inside a TopMetal ring; a core sized from the cells' area is too narrow for the first pair.

Fix: flow/config.mk gives the core its size: DIE_AREA 0 0 110 110 and CORE_AREA 20 20 90 90 (a 70 um core, 12%
used after routing), and keeps the platform's grid. The flow then ran to the end (38 cells, routed with no
violation; python3 -m baciq.flow_report --run, 2026-12-20).
