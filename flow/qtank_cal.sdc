current_design qtank_cal

# 20 MHz
set clk_period 50.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# osc comes from the comparator that strobe clocks on the rising edge
set_input_delay -max 10.0 -clock clk [get_ports osc]
set_input_delay -min 0.0 -clock clk [get_ports osc]

# start is asynchronous and clears the synchroniser; its release keeps a bound but no hold check
set_input_delay 0.0 -clock clk [get_ports start]
set_max_delay 10.0 -from [get_ports start] -ignore_clock_latency
set_false_path -hold -from [get_ports start]

set outputs [get_ports {code[*] quench kick strobe done}]
set_output_delay -max 10.0 -clock clk $outputs
set_output_delay -min 0.0 -clock clk $outputs
