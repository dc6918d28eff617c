# Sequencer flow: no per-corner report_worst_slack

Seen: the first flow/report_corners.tcl called `report_worst_slack -max -corner slow`; the flow's final step stopped
with `Error: final_report.tcl, 67 STA-0562` (report_worst_slack -corner is not a known keyword or flag, OpenROAD
26Q2).

Cause: this OpenSTA's report_worst_slack takes the worst over every corner loaded; only report_checks takes -corner.

Fix: flow/report_corners.tcl writes report_worst_slack -max and -min over both corners, then report_checks -path_delay
max and min with -corner slow and -corner fast (one path a path group). python/baciq/flow_report.py takes each
corner's least path slack and requires the worse corner to equal report_worst_slack (within 1 ps), so a corner
whose paths were left out of the report shows as a failed read, not as a better slack.
