current_design wake_seq

create_clock -name clk -period 125 [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

# inputs
set inputs [all_inputs -no_clocks]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs

# inputs come from registers on this clock elsewhere in the chip, which may take 40% of the period,
# and the minimum of zero takes no credit for their clock-to-output time or their own clock tree
set_input_delay -clock clk -max 50 $inputs
set_input_delay -clock clk -min 0 $inputs

# outputs
set outputs [all_outputs]
set_load 0.02 $outputs

# outputs drive the analog channel's logic buffers, which sample nothing, so the minimum is zero,
# and they must settle within 60% of the period so the channel sees each step early
set_output_delay -clock clk -max 50 $outputs
set_output_delay -clock clk -min 0 $outputs
