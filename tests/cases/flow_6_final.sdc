###############################################################################
# Created by write_sdc
###############################################################################
current_design baciq_seq
###############################################################################
# Timing Constraints
###############################################################################
create_clock -name CLK -period 62.5000 [get_ports {CLK}]
set_clock_uncertainty -setup 0.2500 CLK
set_clock_uncertainty -hold 0.0500 CLK
set_propagated_clock [get_clocks {CLK}]
set_input_delay 0.5000 -clock [get_clocks {CLK}] -min -add_delay [get_ports {CMPA}]
set_input_delay 10.0000 -clock [get_clocks {CLK}] -max -add_delay [get_ports {CMPA}]
set_input_delay 0.5000 -clock [get_clocks {CLK}] -min -add_delay [get_ports {CMPB}]
set_input_delay 10.0000 -clock [get_clocks {CLK}] -max -add_delay [get_ports {CMPB}]
set_input_delay 0.0000 -clock [get_clocks {CLK}] -min -add_delay [get_ports {RSTN}]
set_input_delay 10.0000 -clock [get_clocks {CLK}] -max -add_delay [get_ports {RSTN}]
set_input_delay 0.0000 -clock [get_clocks {CLK}] -min -add_delay [get_ports {TEST[0]}]
set_input_delay 10.0000 -clock [get_clocks {CLK}] -max -add_delay [get_ports {TEST[0]}]
set_input_delay 0.0000 -clock [get_clocks {CLK}] -min -add_delay [get_ports {TEST[1]}]
set_input_delay 10.0000 -clock [get_clocks {CLK}] -max -add_delay [get_ports {TEST[1]}]
set_output_delay 0.0000 -clock [get_clocks {CLK}] -clock_fall -min -add_delay [get_ports {EXC}]
set_output_delay 5.0000 -clock [get_clocks {CLK}] -clock_fall -max -add_delay [get_ports {EXC}]
set_output_delay 0.0000 -clock [get_clocks {CLK}] -min -add_delay [get_ports {OUTI}]
set_output_delay 10.0000 -clock [get_clocks {CLK}] -max -add_delay [get_ports {OUTI}]
set_output_delay 0.0000 -clock [get_clocks {CLK}] -min -add_delay [get_ports {OUTQ}]
set_output_delay 10.0000 -clock [get_clocks {CLK}] -max -add_delay [get_ports {OUTQ}]
set_output_delay 0.0000 -clock [get_clocks {CLK}] -clock_fall -min -add_delay [get_ports {SEL}]
set_output_delay 5.0000 -clock [get_clocks {CLK}] -clock_fall -max -add_delay [get_ports {SEL}]
set_output_delay 0.0000 -clock [get_clocks {CLK}] -clock_fall -min -add_delay [get_ports {SHORT}]
set_output_delay 5.0000 -clock [get_clocks {CLK}] -clock_fall -max -add_delay [get_ports {SHORT}]
set_output_delay 0.0000 -clock [get_clocks {CLK}] -clock_fall -min -add_delay [get_ports {SIGA}]
set_output_delay 5.0000 -clock [get_clocks {CLK}] -clock_fall -max -add_delay [get_ports {SIGA}]
set_output_delay 0.0000 -clock [get_clocks {CLK}] -clock_fall -min -add_delay [get_ports {SIGB}]
set_output_delay 5.0000 -clock [get_clocks {CLK}] -clock_fall -max -add_delay [get_ports {SIGB}]
###############################################################################
# Environment
###############################################################################
set_load -pin_load 0.0100 [get_ports {EXC}]
set_load -pin_load 0.0100 [get_ports {OUTI}]
set_load -pin_load 0.0100 [get_ports {OUTQ}]
set_load -pin_load 0.0100 [get_ports {SEL}]
set_load -pin_load 0.0100 [get_ports {SHORT}]
set_load -pin_load 0.0100 [get_ports {SIGA}]
set_load -pin_load 0.0100 [get_ports {SIGB}]
set_driving_cell -lib_cell sg13g2_buf_2 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {CLK}]
set_driving_cell -lib_cell sg13g2_buf_2 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {CMPA}]
set_driving_cell -lib_cell sg13g2_buf_2 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {CMPB}]
set_driving_cell -lib_cell sg13g2_buf_2 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {RSTN}]
set_driving_cell -lib_cell sg13g2_buf_2 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {TEST[1]}]
set_driving_cell -lib_cell sg13g2_buf_2 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {TEST[0]}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
###############################################################################
# Design Rules
###############################################################################
set_max_fanout 8.0000 [current_design]
