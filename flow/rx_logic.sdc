# CLOCKS
create_clock -name clk_ctrl -period 10.0 [get_ports clk_ctrl]
create_clock -name clk200 -period 5.0 [get_ports clk200]

# The two clocks are unrelated. Every crossing goes through one of these schemes:
#   u_settings (sync_static)      clk_ctrl to clk200, no flops, settings move only while clk200 is stopped
#   u_results (sync_handshake)    clk200 to clk_ctrl, toggle through two flops, word held until the next read
#   u_fifo (read_fifo)            clk200 to clk_ctrl, Gray pointers through two flops each way
#   u_overflow (sync_level)       clk200 to clk_ctrl, two flops on a sticky level
#   divider_rst                   resets the clk200 per-read registers, released while clk200 is stopped
#   u_ctrl_reset, u_clk200_reset  rst_n asserts at once and is released through two flops of each clock
set_clock_groups -asynchronous -group [get_clocks clk_ctrl] -group [get_clocks clk200]

# The clock trees are not built yet, so their skew is budgeted here
set_clock_uncertainty -setup 0.30 [all_clocks]
set_clock_uncertainty -hold 0.10 [all_clocks]

# RESET
# rst_n reaches the flops only through the reset synchronisers, which release it on their own clock
set_false_path -from [get_ports rst_n]

# INPUTS
# q leaves the retimer on the falling edge of clk200, and the delays are the budget for its clock-to-output
set_input_delay -clock clk200 -clock_fall -max 1.50 [get_ports q*]
set_input_delay -clock clk200 -clock_fall -min 0.20 [get_ports q*]

set bus_inputs [get_ports {reg_write reg_address* reg_write_data* read_active}]
set_input_delay -clock clk_ctrl -max 2.00 $bus_inputs
set_input_delay -clock clk_ctrl -min 0.50 $bus_inputs
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [concat [get_ports q*] $bus_inputs]

# OUTPUTS
# Controller and lane outputs alike are given two nanoseconds of the clk_ctrl cycle
set outputs [all_outputs]
set_output_delay -clock clk_ctrl -max 2.00 $outputs
set_output_delay -clock clk_ctrl -min 0.00 $outputs
set_load 0.010 $outputs
