# cal_ctrl at 1 MHz
create_clock -name clk -period 1000 [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]
set_input_transition 0.15 [get_ports clk]

# Macro interface
set inputs [all_inputs -no_clocks]
set outputs [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y $inputs
set_load 0.02 $outputs

# dout comes from the macro's output latch within the 6 ns read access after
# the clock edge, and rst_n from a synchroniser on the same clock. We allow
# 10 ns on each side of the macro, and take no hold credit from either.
set_input_delay -clock clk -max 10.0 $inputs
set_input_delay -clock clk -min 0.0 $inputs
set_output_delay -clock clk -max 10.0 $outputs
set_output_delay -clock clk -min 0.0 $outputs

# Derates
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay
