# CONSTRAINTS AS WRITTEN
# The SDC is read again so that its derates and loads stand as written, and the SPEF after it,
# since a load set after the parasitics is timed wrongly until they are read again.
set ::clock_tree_built 1
source $::env(PHASEGEN_SDC)
read_spef $::env(RESULTS_DIR)/6_final.spef

set report_file $::env(REPORTS_DIR)/6_phasegen.rpt
set report [open $report_file w]
close $report

proc report_section { report_file title } {
    set report [open $report_file a]
    puts $report "\n=========================================================================="
    puts $report $title
    puts $report "--------------------------------------------------------------------------"
    close $report
}

# SLACK AT EACH CORNER
# Each section holds the worst slack of every path group (setup and recovery for max, hold and
# removal for min) at one corner, then the worst path itself.
foreach corner $::env(CORNERS) {
    foreach {check delay} {setup max hold min} {
        report_section $report_file "$corner $check"
        report_checks -path_delay $delay -scenes $corner -format slack_only -digits 4 \
            >> $report_file
        report_checks -path_delay $delay -scenes $corner -format full_clock_expanded \
            -fields {slew cap input net fanout} -digits 4 >> $report_file
    }
}

report_section $report_file "limits"
report_check_types -max_slew -max_capacitance -max_fanout -violators >> $report_file

# CELLS AND CORE
set block [ord::get_db_block]
set cells 0
foreach inst [$block getInsts] {
    set master [$inst getMaster]
    if { ![is_physical_only_master $master] && [has_signal_pins $master] } {
        incr cells
    }
}
set core [$block getCoreArea]
set micron [$block getDbUnitsPerMicron]
set core_area [expr { double([$core dx]) * [$core dy] / $micron / $micron }]

report_section $report_file "design"
set report [open $report_file a]
puts $report "cells $cells"
puts $report [format "core area %.2f um2" $core_area]
close $report
