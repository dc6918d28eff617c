# Baciq sequencer constraints (rtl/baciq_seq.sv) for the kit's stock OpenROAD flow, slow and fast corners.
#
# 16 MHz: sample n starts at CLK's rising edge (Phi1 = CLK high, Phi2 = CLK low). SEL and EXC are registered on the
# rising edge; OUTI and OUTQ capture the comparators on the falling edge, so the paths into them and out of them are
# half-period paths (31.25 ns).
current_design baciq_seq

set clk_period 62.5
create_clock -name CLK -period $clk_period [get_ports CLK]
# Jitter of the bench's clock and the tree's spread at signoff: small against 62.5 ns.
set_clock_uncertainty -setup 0.25 [get_clocks CLK]
set_clock_uncertainty -hold 0.05 [get_clocks CLK]

# Every port is driven and loaded by small cells of the modulator: the clock generator's inverters and latches,
# the comparators' SR latches. The kit's Liberty limits fanout to 8.
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [all_inputs]
set_load 0.010 [all_outputs]
set_max_fanout 8 [current_design]

# 5% on-chip variation, on cells and nets, on clock and data alike.
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

# CMPA, CMPB: the comparators fire at the end of Phi2 (CLK rising) and their SR latches hold the decision through
# the next Phi2: settled 2 ns (comparator) plus the clock generator's 2.4-3.7 ns after CLK rises, 10 ns allowed;
# they change no earlier than 0.5 ns after it. Captured on the falling edge.
set_input_delay -clock CLK -max 10.0 [get_ports {CMPA CMPB}]
set_input_delay -clock CLK -min 0.5 [get_ports {CMPA CMPB}]

# TEST[1:0] is static in use and RSTN is released by the bench; both are timed as if they moved with CLK rising.
set_input_delay -clock CLK -max 10.0 [get_ports {TEST[0] TEST[1] RSTN}]
set_input_delay -clock CLK -min 0.0 [get_ports {TEST[0] TEST[1] RSTN}]

# The selects go to the clock generator's retiming latches, open while Phi1 is high (from about 2 ns after CLK
# rises) and closed at the end of Phi1 (after CLK falls): each must settle 5 ns before CLK falls.
set_output_delay -clock CLK -clock_fall -max 5.0 [get_ports {SEL SIGA SIGB EXC SHORT}]
set_output_delay -clock CLK -clock_fall -min 0.0 [get_ports {SEL SIGA SIGB EXC SHORT}]

# OUTI and OUTQ change after CLK falls and are read at the next rising edge, 10 ns allowed outside.
set_output_delay -clock CLK -max 10.0 [get_ports {OUTI OUTQ}]
set_output_delay -clock CLK -min 0.0 [get_ports {OUTI OUTQ}]
