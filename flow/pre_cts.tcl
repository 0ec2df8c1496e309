source [file join [file dirname [info script]] padding.tcl]

# NO CLOCK BUFFERS
# The clock port reaches one register and the four clock gates, and each gate reaches at most
# seven registers, all within the 60 um core. The tree builder buffered every one of these
# nets with clkbuf_8 cells, which took half of the block's power, so the nets are left to the
# router as they are and timed as wired.
set block [ord::get_db_block]
set clock_nets [list [[[$block findBTerm clk] getNet] getName]]
foreach inst [$block getInsts] {
    if { [string match sky130_fd_sc_hd__dlclkp_* [[$inst getMaster] getName]] } {
        lappend clock_nets [[[$inst findITerm GCLK] getNet] getName]
    }
}
set_cts_config -skip_nets $clock_nets
puts "clock nets left unbuffered: $clock_nets"
