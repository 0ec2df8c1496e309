# NETLIST AT TYPICAL
read_liberty $::env(PHASEGEN_TYPICAL_LIB)
read_verilog $::env(PHASEGEN_RESULTS)/6_final.v
link_design phasegen

set ::clock_tree_built 1
source $::env(PHASEGEN_SDC)
read_spef $::env(PHASEGEN_RESULTS)/6_final.spef

# ACTIVITY AND POWER
read_vcd -scope activity_tb/dut $::env(PHASEGEN_VCD)
report_activity_annotation > $::env(PHASEGEN_POWER_REPORT)
report_power -digits 6 >> $::env(PHASEGEN_POWER_REPORT)
