read_lef $::env(TECH_LEF)
read_lef $::env(CELL_LEF)
read_liberty $::env(LIBERTY)
read_verilog $::env(NETLIST)
link_design rx_logic
read_sdc $::env(SDC)

# Yosys leaves high-fanout nets as they are, so the resizer buffers and sizes the netlist before it is
# timed. Nothing is placed, so no wire is counted.
set_dont_use {sky130_fd_sc_hd__probe* sky130_fd_sc_hd__lpflow_*}
set_max_fanout 16 [current_design]
repair_design -pre_placement
puts "repaired cells [llength [get_cells *]]"
puts "repaired area [format %.1f [expr {[rsz::design_area] * 1e12}]]"
write_verilog $::env(REPAIRED)
