# Phase generator flow

The phase generator (rtl/phasegen.sv) is taken from RTL to a routed sky130hd layout by the
stock OpenROAD-flow-scripts installed at `$FLOW_HOME`, with the platform's own configuration.
`bash flow/run.sh`, run from the project's root, synthesises the SystemVerilog with Yosys'
read_slang, then floorplans, places, builds the clock tree, routes and finishes the design, all
under build/flow/. It then simulates the final netlist in Icarus and reads its power at typical
with OpenSTA. The figures are printed as `name = value` lines by flow/figures.py, and the run
fails when the flow fails or any figure is missing. The `flow` bench of
signoff/sawgrass.toml runs the same script.

The flow uses two threads (NUM_CORES = 2) and takes about 3 minutes on this machine, of which
routing is about 90 s.

## Corners and constraints

Timing is checked at two Liberty corners in one session (CORNERS = slow fast), so every repair
step sees both. The derate is set in flow/constraint.sdc on cell and net delays, 0.95 early and
1.05 late, and applies at both corners.

| corner | Liberty (sky130_fd_sc_hd) | used for |
|---|---|---|
| slow | ss_100C_1v60 | setup and hold, repair |
| fast | ff_n40C_1v95 | setup and hold, repair |
| typical | tt_025C_1v80 | synthesis, power |

| port | constraint |
|---|---|
| clk | 10 ns, uncertainty 0.20 ns setup and 0.05 ns hold, driven by clkbuf_4 |
| rst_n | input delay 0.5 to 2.0 ns after the rising edge, driven by inv_2 |
| dec | input delay 1.0 to 4.0 ns after the rising edge, driven by inv_2 |
| integ, hsel, pwr, inh, cmp, dump, save, clamp, latch | output delay 0 to 2.0 ns against both clock edges, 25 fF |
| bit_out, bit_valid | output delay 0 to 2.0 ns against the rising edge, 10 fF |

A phase changes on either clock edge, so it is held to both edges, which leaves each phase
edge 3 ns from the edge that launched it. The path from rst_n to the outputs is false. It only
forces the outputs to their reset values, which the registers already hold when rst_n rises.

## Figures

The figures below were printed by `bash flow/run.sh`, and `signoff sim signoff/sawgrass.toml
flow` printed the same values.

| figure | value | locked limit |
|---|---|---|
| setup_slack_ns | 0.3008 | at least 0 |
| hold_slack_ns | 0.2489 | at least 0 |
| route_violations | 0 | at most 0 |
| power_uw | 220.26 | |
| cell_count | 162 | |
| core_area_um2 | 3415.78 | |

Both slacks are the worst over the two corners and over the path groups. Setup includes the
recovery checks of the asynchronous resets, and hold includes removal. The slack of each path
group at each corner, in ns, is given below.

| corner | setup, clk | recovery | hold, clk | removal |
|---|---|---|---|---|
| slow | 0.3008 | 1.5454 | 0.9337 | 0.6050 |
| fast | 1.9726 | 2.3416 | 0.2489 | 0.5670 |

The worst setup path runs from a rising-edge phase register to the clamp output at the slow
corner, and the worst hold path is a falling-edge phase register's loop back to its own input
at the fast corner. route_violations is
the count after the last iteration of detailed routing in the flow's 5_2_route.log. cell_count
counts the placed cells that have signal pins (fill, tap and decap cells aside), and
core_area_um2 is the core row area.

The power is OpenSTA's report_power on the final netlist with the typical Liberty, the SDC and
the flow's SPEF. Its switching activity comes from a VCD of the final netlist in Icarus on the
kit's functional cell models (flow/activity_tb.sv), 64 bits with dec from a PRBS7, so every pin
of the netlist is annotated from the simulation. The registers take 52% of the total, most of it
internal power, and the clock tree 26%.

## Closing

The flow follows the traps listed by `signoff help closing` for sky130hd. Both Liberty corners
are given with a HOLD_SLACK_MARGIN of 0.10 ns. Timing repair after the clock tree runs from
flow/post_cts.tcl (SKIP_CTS_REPAIR_TIMING = 1), which sets ::clock_tree_built, reads the SDC
again from PHASEGEN_SDC, repairs and legalises. conb_1 is padded by one site on each side
before every legalisation (flow/padding.tcl). The clock tree is built with the flow's default
arguments, since ODB-0445 did not occur. The flow's per-stage timing reports run as usual
(SKIP_REPORT_METRICS left at 0), since no input delay refers to a pin that an input gates.

The runs that led to the present settings:

| run | change | result |
|---|---|---|
| 1 | CORE_UTILIZATION = 30, rst_n to the outputs timed | 6 met3 spacing violations between VSS and the rst_n, cmp and save pins, still there at the 16th routing iteration, so the run was stopped. Setup slack after global routing was -0.077 ns at slow, from rst_n to int0 against the falling edge. |
| 2 | DIE_AREA 0 0 70 70 and CORE_AREA 5 5 65 65, rst_n to the outputs false | route_violations 0, setup_slack_ns 0.1633, hold_slack_ns 0.2486 |
| 3 | SETUP_SLACK_MARGIN from 0.05 to 0.20 ns | route_violations 0, setup_slack_ns 0.3008, hold_slack_ns 0.2489 |

In run 1 the core's right edge fell on a met4 strap of the platform's grid, whose met3 via pads
sat beside the met3 pins. The fixed core keeps every strap away from its edges.

## Left out

The flow's own `make lvs` is not run. After a finished run it stops in KLayout while reading
the platform's CDL, which describes conb_1 with two resistors of value `short` ("Can't find a
value for a R, C or L device", KLayout 0.30.8). The flow's `make drc` is not run either, so the
GDS in build/flow/ has had no DRC beyond detailed routing's own checks.

## Files

| file | what |
|---|---|
| flow/run.sh | the whole run and its figures |
| flow/config.mk | the design's ORFS configuration |
| flow/constraint.sdc | clock, derate, port delays and loads |
| flow/post_cts.tcl | timing repair after the clock tree |
| flow/padding.tcl | conb_1 padding, read before each legalisation |
| flow/final_report.tcl | slack at each corner, cells and core area, into 6_phasegen.rpt |
| flow/activity_tb.sv | the activity bench for the power figure |
| flow/power.tcl | report_power at typical, into 6_power.rpt |
| flow/figures.py | the figures from the reports and the route log |
