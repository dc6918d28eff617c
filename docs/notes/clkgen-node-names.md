# Clock generator: internal nets named like ports were one net

Seen: the first clock generator run drew 0.5-2 mA from VDD between clock edges (0.12 mA once fixed) and its delay cell
sat at mid-rail in the operating point.

Cause: SPICE node names are not case-sensitive. Internal nets were named x1, o1, ds, a, y inside sub-blocks whose
ports were X1, O1, DS, A, Y: the select net x1 and the output port X1 became one node (a select gate and an output
driver fought), and the delay cell's internal a, y shorted its own input and output.

Fix: every internal net has a name that no port of its cell has in any case (sx1, so1, sds, na, ny, ...). Worth a
look in every leaf, since xschem itself is case-sensitive and does not warn.

Seen again in the redesign with gate delays: an inverter's output named p2b inside baciq_clkgen was the port P2B,
and the run crawled at 15-30 ps steps with P2 at mid-rail (403 s of CPU for 215 ns at ss_hot). Renamed (p2s). Checked
once on the new netlists: no internal net of baciq_clkgen, baciq_g_half, baciq_g_latch or baciq_g_latchb equals a
port of its cell in another case.
