current_design wake_seq

create_clock -name clk -period 31.25 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Ports
# PD, RST_N and FC meet registers of the chip's 32 MHz logic: a third of the period for the logic outside, a clock-to-output (0.5 ns) at least on the inputs
set_input_delay -clock clk -max 10.0 [get_ports {pd rst_n}]
set_input_delay -clock clk -min 0.5 [get_ports {pd rst_n}]
set_output_delay -clock clk -max 10.0 [get_ports fc]
set_output_delay -clock clk -min 0.0 [get_ports fc]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]
