#!/usr/bin/env bash
set -u
root=$(cd "$(dirname "$0")/.." && pwd)
export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
work="$root/build/flow"
results="$work/results/sky130hd/phasegen/base"
reports="$work/reports/sky130hd/phasegen/base"
logs="$work/logs/sky130hd/phasegen/base"
cells="$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd"

fail() { echo "error: $*" >&2; exit 1; }

# TOOLS
[ -f "$FLOW_HOME/Makefile" ] || fail "no OpenROAD-flow-scripts at $FLOW_HOME"
[ -d "$cells" ] || fail "no sky130_fd_sc_hd under $PDK_ROOT"
for tool in make yosys openroad sta klayout iverilog vvp python3 timeout; do
    command -v "$tool" > /dev/null || fail "$tool not found"
done

# FLOW
# The flow runs up to its final stage (finish). Its own `make lvs` fails as installed, since
# KLayout cannot read the platform's CDL of conb_1, so it is left out. Every run starts clean,
# because a stage that failed leaves a log that make takes as done.
rm -rf "$work"
mkdir -p "$work" || fail "cannot make $work"
start=$SECONDS
(
    cd "$work" && timeout --kill-after=10 450 make --file="$FLOW_HOME/Makefile" \
        DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" finish
) > "$work/flow.log" 2>&1
status=$?
if [ $status -ne 0 ]; then
    tail -n 30 "$work/flow.log" >&2
    [ $status -eq 124 ] && fail "the flow timed out after 450 s (log: $work/flow.log)"
    fail "the flow failed (log: $work/flow.log)"
fi
flow_time=$((SECONDS - start))
for file in "$results/6_final.v" "$results/6_final.spef" "$reports/6_phasegen.rpt" \
        "$logs/5_2_route.log"; do
    [ -s "$file" ] || fail "the flow left no $file"
done

# ACTIVITY
# The final netlist runs in Icarus on the kit's functional cell models, so that every net of
# the netlist has its own activity in the VCD.
activity="$work/activity"
mkdir -p "$activity"
if ! iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -o "$activity/phasegen.vvp" \
        "$root/flow/activity_tb.sv" "$results/6_final.v" \
        "$cells/verilog/primitives.v" "$cells/verilog/sky130_fd_sc_hd.v" \
        > "$activity/compile.log" 2>&1; then
    cat "$activity/compile.log" >&2
    fail "the activity bench does not compile"
fi
if ! timeout 120 vvp -n "$activity/phasegen.vvp" +vcd="$activity/phasegen.vcd" \
        > "$activity/run.log" 2>&1; then
    cat "$activity/run.log" >&2
    fail "the activity bench did not run"
fi
grep -q '^activity bits = ' "$activity/run.log" || fail "the activity bench did not finish"

# FUNCTION
# The final netlist runs the logic benches of the RTL, with 10 ps register delays, and must
# pass them, or the figures would describe another design.
check="$work/function"
mkdir -p "$check"
wake=$(sed -nE 's/^    localparam int WAKE = ([1-4]);.*/\1/p' "$root/rtl/phasegen.sv")
[ -n "$wake" ] || fail "no WAKE in rtl/phasegen.sv"
netlist_figure() {   # bench, figure, iverilog options
    local name=$1 fig=$2 line; shift 2
    iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#0.01 -DNETLIST "$@" -o "$check/$name.vvp" \
        "$root/tests/logic/$name.sv" "$results/6_final.v" \
        "$cells/verilog/primitives.v" "$cells/verilog/sky130_fd_sc_hd.v" \
        > "$check/$name.compile.log" 2>&1 || { cat "$check/$name.compile.log" >&2; return 1; }
    timeout 120 vvp -n "$check/$name.vvp" > "$check/$name.log" 2>&1 || { cat "$check/$name.log" >&2; return 1; }
    line=$(grep -E "^$fig = [0-9]+$" "$check/$name.log" | tail -n 1)
    [ -n "$line" ] || { cat "$check/$name.log" >&2; return 1; }
    echo "${line##* = }"
}
failures=$(netlist_figure tb_phasegen failures -P "tb_phasegen.WAKE=$wake") \
    || fail "the logic bench did not run on the final netlist"
unknown=$(netlist_figure tb_reset unknown_outputs) || fail "the reset test did not run on the final netlist"
reset_errors=$(netlist_figure tb_reset reset_value_errors) || fail "the reset test did not run on the final netlist"
if [ "$failures" -ne 0 ] || [ "$unknown" -ne 0 ] || [ "$reset_errors" -ne 0 ]; then
    grep -hE '^(FAIL|UNKNOWN|RESET VALUE)' "$check"/*.log | head -n 10 >&2
    fail "the final netlist fails the logic benches ($failures failures, $unknown unknown outputs, $reset_errors reset value errors)"
fi

# POWER
if ! PHASEGEN_TYPICAL_LIB="$cells/lib/sky130_fd_sc_hd__tt_025C_1v80.lib" \
        PHASEGEN_RESULTS="$results" PHASEGEN_SDC="$root/flow/constraint.sdc" \
        PHASEGEN_VCD="$activity/phasegen.vcd" PHASEGEN_POWER_REPORT="$reports/6_power.rpt" \
        timeout 120 sta -no_init -exit "$root/flow/power.tcl" > "$logs/6_power.log" 2>&1; then
    cat "$logs/6_power.log" >&2
    fail "the power run failed"
fi

# FIGURES
corners=$(sed -n 's/^export CORNERS = //p' "$root/flow/config.mk")
echo "# flow: make finish in $flow_time s, sky130hd, CORNERS = $corners; make lvs not run"
echo "# final netlist in the logic benches: $failures failures, $unknown unknown outputs, $reset_errors reset value errors"
python3 "$root/flow/figures.py" --timing "$reports/6_phasegen.rpt" \
    --route "$logs/5_2_route.log" --power "$reports/6_power.rpt" || exit 1
