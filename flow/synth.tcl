yosys -import

set root [file normalize [file join [file dirname [info script]] ..]]
set liberty $::env(LIBERTY)
set netlist $::env(NETLIST)
set avoid {sky130_fd_sc_hd__probe* sky130_fd_sc_hd__lpflow_*}

set avoid_options {}
foreach pattern $avoid {
  lappend avoid_options -dont_use $pattern
}

# ELABORATION
read_liberty -lib $liberty
read_slang --top rx_logic {*}[lsort [glob [file join $root rtl *.sv]]]
hierarchy -check -top rx_logic

# GENERIC SYNTHESIS
synth -top rx_logic -flatten

# MAPPING
# ABC maps toward the clk200 period for every path, the tighter of the two clocks, and buffers and sizes
# against a small driver and load as the stock flow does
set constraints [file rootname $netlist].constr
set handle [open $constraints w]
puts $handle "set_driving_cell sky130_fd_sc_hd__buf_1"
puts $handle "set_load 5"
close $handle
dfflibmap -liberty $liberty {*}$avoid_options
abc -liberty $liberty -D 5000 -constr $constraints {*}$avoid_options
opt_clean -purge
setundef -zero
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
splitnets -ports
opt_clean -purge

# REPORT AND NETLIST
tee -o [file rootname $netlist].stat stat -liberty $liberty
check -assert
write_verilog -noattr -noexpr -nohex -nodec $netlist
