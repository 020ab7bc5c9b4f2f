read_liberty $::env(LIBERTY)
read_verilog $::env(NETLIST)
link_design rx_logic
read_sdc $::env(SDC)

# Late paths are slowed and early paths sped up by the derate
set_timing_derate -early [expr {1.0 - $::env(DERATE)}]
set_timing_derate -late [expr {1.0 + $::env(DERATE)}]

# SLACK BY CLOCK
# Recovery and removal on the asynchronous resets form a group of their own
foreach group {clk200 clk_ctrl asynchronous} {
  foreach check {max min} {
    set paths [find_timing_paths -path_group $group -path_delay $check -group_path_count 1]
    if {[llength $paths] == 0} {
      puts "slack $group $check none"
    } else {
      puts "slack $group $check [format %.3f [get_property [lindex $paths 0] slack]]"
    }
  }
}
report_checks -path_delay max -group_path_count 1 -format full_clock_expanded -digits 3
report_checks -path_delay min -group_path_count 1 -format full_clock_expanded -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators
