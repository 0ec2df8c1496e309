# Phase generator flow

The phase generator (rtl/phasegen.sv) is taken from RTL to a routed sky130hd layout by the
stock OpenROAD-flow-scripts installed at `$FLOW_HOME`, with the platform's own configuration.
`bash flow/run.sh`, run from the project's root, synthesises the SystemVerilog with Yosys'
read_slang, then floorplans, places, builds the clock network, routes and finishes the design,
all under build/flow/. It then runs the final netlist in Icarus on the kit's functional cell
models through the logic benches of the RTL (tests/logic/tb_phasegen.sv at the RTL's WAKE and
tb_reset.sv), and fails unless they find no failure, no unknown output and no reset value
error. Last, it simulates the final netlist for its activity and reads its power at typical
with OpenSTA. The figures are printed as `name = value` lines by flow/figures.py, and the run
fails when the flow fails or any figure is missing. The `flow` bench of
signoff/sawgrass.toml runs the same script.

The flow uses two threads (NUM_CORES = 2) and takes about 4 minutes on this machine, of which
`make finish` takes 200 to 240 s.

## Clock network

Only one register, the counter's odd bit, runs on every clock. Every other register sits
behind one of three clock gates, which are the platform's latch-based sky130_fd_sc_hd__dlclkp
cells:

| gate | cell | registers | clocks of the 20 in a bit that it passes |
|---|---|---|---|
| count | dlclkp_1 | the rest of the counter (pair, hsel) | the 10 that follow an odd clock |
| window | dlclkp_1 | integ, pwr, inh | 0, 1, 4, 10, 11, 14 |
| decision | dlclkp_4 | cmp, dump, save, clamp, latch, bit_valid, bit_out | 0, 14, 15, 17, 18, 19 |

A gate passes a clock when a phase of its group changes at the rising edge or the falling edge
of that clock. A phase whose edges all fall on rising clock edges (hsel, cmp, bit_valid, and
pwr at an even WAKE) has one register. A phase with edges on both clock edges is the XOR of a
rising-edge and a falling-edge register, both on its group's gated clock. The gates' enables are decoded from the counter a
clock ahead, and the gates take them while the clock is low, so a gated clock never glitches.

No clock buffers are inserted. flow/pre_cts.tcl hands the clock port's net and the three gated
nets to the tree builder as nets to skip, because the port reaches one register and the three
gates, and each gate reaches at most 11 pins, all within the 60 um core. The nets are timed as
routed, with propagated clocks.

## Corners and constraints

Timing is checked at three Liberty corners in one session (CORNERS = slow fast slow_cold), so
every repair step sees all three. The flow reads a corner's Liberty from the list named after it
(SLOW_COLD_LIB_FILES for slow_cold), so the third corner needs no STA run of its own. The
derate is set in flow/constraint.sdc on cell and net delays, 0.95 early and 1.05 late, and
applies at every corner.

| corner | Liberty (sky130_fd_sc_hd) | used for |
|---|---|---|
| slow | ss_100C_1v60 | setup and hold, repair |
| slow_cold | ss_n40C_1v60 | setup and hold, repair |
| fast | ff_n40C_1v95 | setup and hold, repair |
| typical | tt_025C_1v80 | synthesis, power |

The IP runs from -40 to 125 C, but no sky130hd Liberty above 100 C is installed, so 125 C is
covered only by the 5% derate on the 100 C slow corner. At 1.60 V the cold slow corner is the
slower one for the output paths (setup slack 0.2590 against 0.4061 ns in run 10).

| port | constraint |
|---|---|
| clk | 10 ns, uncertainty 0.20 ns setup and 0.05 ns hold, driven by clkbuf_4 |
| rst_n | input delay 0.5 to 2.0 ns after the rising edge, driven by inv_2 |
| dec | input delay 1.0 to 4.0 ns after the rising edge, driven by inv_2 |
| integ, hsel, pwr, inh, cmp, dump, save, clamp, latch | output delay 0 to 2.0 ns against both clock edges, 25 fF |
| bit_out, bit_valid | output delay 0 to 2.0 ns against the rising edge, 10 fF |

A phase changes on either clock edge, so it is held to both edges, which leaves each phase
edge 3 ns from the edge that launched it. The output delay budgets each phase alone. int and
pwr must reach the analog top together (datasheet, Use). The path from rst_n to the outputs is false. It only
forces the outputs to their reset values, which the registers already hold when rst_n rises.

## Figures

The figures below were printed by `bash flow/run.sh` (run 10 of the table under Closing).

| figure | value | limit |
|---|---|---|
| setup_slack_ns | 0.2590 | at least 0 (locked) |
| hold_slack_ns | 0.1828 | at least 0 (locked) |
| route_violations | 0 | at most 0 (locked) |
| power_uw | 103.93 | at most 120 (phasegen_power, the project's own row) |
| cell_count | 115 | |
| core_area_um2 | 3415.78 | |

Both slacks are the worst over the three corners and over the path groups, and the run prints
each corner's worst as a comment. Setup includes the recovery checks of the asynchronous resets
and the gates' enable checks, and hold includes removal. The slack of each path group at each
corner, in ns, is given below.

| corner | setup, clk | recovery | hold, clk | removal |
|---|---|---|---|---|
| slow | 0.4061 | 1.8679 | 0.6653 | 0.5971 |
| slow_cold | 0.2590 | 1.7261 | 0.6356 | 0.4022 |
| fast | 2.0280 | 2.4212 | 0.1828 | 0.5884 |

The worst setup path runs from save's rising-edge register, behind the decision gate, to the
save output at the slow_cold corner. The worst hold path runs from the odd register, on the
ungated clock, to bit_valid's register behind the decision gate at the fast corner. route_violations is the count
after the last iteration of detailed routing in the flow's 5_2_route.log. cell_count counts the
placed cells that have signal pins (fill, tap and decap cells aside), and core_area_um2 is the
core row area.

## Power

The power is OpenSTA's report_power on the final netlist with the typical Liberty, the SDC and
the flow's SPEF. Its switching activity comes from a VCD of the final netlist in Icarus on the
kit's functional cell models (flow/activity_tb.sv), 64 bits with dec from a PRBS7, so every pin
of the netlist is annotated from the simulation.

In run 10, registers take 48.2 uW, combinational cells 34.9 uW and the clock network (the
three gates and the register clock pins) 20.8 uW. By instance, the counter takes 31.3 uW: the
odd register 10.5 uW, the count gate 7.0 uW, pair 11.3 uW and hsel 2.4 uW. The window and
decision gates take 5.3 and 8.5 uW, the 16 phase and decision registers 24.0 uW (1.4 to 1.7 uW
each) and the output buffers 9.2 uW.

The generator was brought from 248.72 to 103.93 uW by these changes, each measured by a whole
run of `bash flow/run.sh` (the table under Closing):

| run | change | power_uw | saved |
|---|---|---|---|
| 4 | the present phase table on nine dual-edge stages, every register on the clock (26 registers) | 248.72 | |
| 5 | phases with rising edges only on one register (hsel, pwr, cmp, bit_valid); the counter split into odd and a pair and hsel count on a gated clock; four clock gates, the falling-edge registers on a gate of their own; the stock tree builder | 343.01 | -94.29 |
| 6 | no clock buffers (flow/pre_cts.tcl); the decode read from constant tables of the counter state | 111.82 | 231.19 on run 5, 136.90 on run 4 |
| 7 | the falling-edge registers on their group's gate (three gates instead of four); every stage register reset to 0; dlclkp_2 for the decision gate | 102.49 | 9.33 |
| 8 | pair counted in a Gray code | 105.31 | -2.82, not kept |
| 9 | the slow_cold corner added to the repair (no change of the design) | 102.74 | -0.25 |
| 10 | dlclkp_4 for the decision gate | 103.93 | -1.19, kept for the slow_cold setup slack (0.1101 to 0.2590 ns) |

In run 5 the tree builder buffered the clock port's net and each small gated net with
two levels of clkbuf_8, and balanced the gates against the odd register with three delay
buffers: 21 clkbuf_8 cells that took 146.8 uW by instance. The clock insertion left a setup
slack of -0.3977 ns. Its decode of the counter through an adder took another 14.5 uW in half
adders. Run 6 dropped both together. In run 7 the registers with a set input, on the output
paths of pwr, inh, dump and clamp, became registers with a reset input, since each phase is
now stored relative to its reset value. With their shorter clock-to-output delay and the
stronger decision gate, the slow corner's setup slack rose from 0.1521 to 0.3686 ns. The Gray code of run 8 changed the counter's synthesis and cost 2.8 uW, within the
scatter that a small change of the logic gives. In run 9 the decision gate's dlclkp_2 drove its
11 clock pins with a 0.38 ns slew at slow_cold, and the save output met setup by 0.1101 ns. The
dlclkp_4 of run 10 gave the margin that the repair aims at (SETUP_SLACK_MARGIN 0.20 ns) for
1.2 uW.

## Closing

The flow follows the traps listed by `signoff help closing` for sky130hd. The Liberty corners
are given with a HOLD_SLACK_MARGIN of 0.10 ns. Timing repair after the clock network runs from
flow/post_cts.tcl (SKIP_CTS_REPAIR_TIMING = 1), which sets ::clock_tree_built, reads the SDC
again from PHASEGEN_SDC, repairs and legalises. conb_1 is padded by one site on each side
before every legalisation (flow/padding.tcl). The flow's per-stage timing reports run as usual
(SKIP_REPORT_METRICS left at 0), since no input delay refers to a pin that an input gates.

The runs that led to the present settings (runs 1 to 3 on the earlier int0 and int1 table, runs
1 to 8 at the slow and fast corners only):

| run | change | result |
|---|---|---|
| 1 | CORE_UTILIZATION = 30, rst_n to the outputs timed | 6 met3 spacing violations between VSS and the rst_n, cmp and save pins, still there at the 16th routing iteration, so the run was stopped. Setup slack after global routing was -0.077 ns at slow, from rst_n to int0 against the falling edge. |
| 2 | DIE_AREA 0 0 70 70 and CORE_AREA 5 5 65 65, rst_n to the outputs false | route_violations 0, setup_slack_ns 0.1633, hold_slack_ns 0.2486 |
| 3 | SETUP_SLACK_MARGIN from 0.05 to 0.20 ns | route_violations 0, setup_slack_ns 0.3008, hold_slack_ns 0.2489, power_uw 220.26 |
| 4 | the present phase table | route_violations 0, setup_slack_ns 0.2511, hold_slack_ns 0.2516, power_uw 248.72, 201 cells |
| 5 | clock gates, stock tree builder | route_violations 0, setup_slack_ns -0.3977, hold_slack_ns 0.2499, power_uw 343.01, 236 cells |
| 6 | no clock buffers, table decode | route_violations 0, setup_slack_ns 0.1521, hold_slack_ns 0.1294, power_uw 111.82, 122 cells |
| 7 | three gates, stages reset to 0 | route_violations 0, setup_slack_ns 0.3686, hold_slack_ns 0.1619, power_uw 102.49, 111 cells (run twice, with the same figures) |
| 8 | Gray code for pair | route_violations 0, setup_slack_ns 0.3669, hold_slack_ns 0.2176, power_uw 105.31, 114 cells; not kept |
| 9 | CORNERS = slow fast slow_cold | route_violations 0, setup_slack_ns 0.1101 (slow_cold), hold_slack_ns 0.1487, power_uw 102.74, 112 cells |
| 10 | dlclkp_4 for the decision gate | route_violations 0, setup_slack_ns 0.2590 (slow_cold), hold_slack_ns 0.1828, power_uw 103.93, 115 cells |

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
| flow/pre_cts.tcl | conb_1 padding and the clock nets left unbuffered, before the clock network stage |
| flow/post_cts.tcl | timing repair after the clock network |
| flow/padding.tcl | conb_1 padding, read before each legalisation |
| flow/final_report.tcl | slack at each corner, cells and core area, into 6_phasegen.rpt |
| flow/activity_tb.sv | the activity bench for the power figure |
| flow/power.tcl | report_power at typical, into 6_power.rpt |
| flow/figures.py | the figures from the reports and the route log |
