source [file join [file dirname [info script]] padding.tcl]

# NO CLOCK BUFFERS
# The clock port reaches one register and the clock gates, and each gate reaches at most 11
# register clock pins, all within the 60 um core. The tree builder buffered every one of these
# nets with clkbuf_8 cells, which took 147 of the block's 343 uW, so the nets are left to the
# router as they are and timed as routed.
set block [ord::get_db_block]
set clock_nets [list [[[$block findBTerm clk] getNet] getName]]
foreach inst [$block getInsts] {
    if { [string match sky130_fd_sc_hd__dlclkp_* [[$inst getMaster] getName]] } {
        lappend clock_nets [[[$inst findITerm GCLK] getNet] getName]
    }
}
set_cts_config -skip_nets $clock_nets
puts "clock nets left unbuffered: $clock_nets"
