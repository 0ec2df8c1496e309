#!/usr/bin/env bash
# Logic bench of the phase generator, in Icarus: the self-checking bench against the reference
# model of the phase table (prints "failures = N") and the reset test (prints
# "unknown_outputs = N" and "reset_value_errors = N"). The self-checking bench also runs on
# copies of the RTL with each other wake time of 1 to 4 half clocks, and "failures" counts the
# failed checks of all of them. Exits non-zero when a bench cannot be compiled or run, or does
# not print its figure; a run that finds failures exits 0 and says so in its figures.
set -u
root=$(cd "$(dirname "$0")/../.." && pwd)
out="$root/build/logic"
mkdir -p "$out" || exit 2
rtl="$root/rtl/phasegen.sv"
[ -f "$rtl" ] || { echo "error: $rtl missing" >&2; exit 2; }

run_one() {   # name, RTL, bench file, iverilog options...
    local name=$1 source=$2 tb=$3; shift 3
    local vvp="$out/$name.vvp" log="$out/$name.log"
    rm -f "$vvp" "$log"
    if ! iverilog -g2012 "$@" -o "$vvp" "$tb" "$source" > "$log.compile" 2>&1; then
        cat "$log.compile" >&2; echo "error: $name does not compile" >&2; return 2
    fi
    if ! vvp -n "$vvp" > "$log" 2>&1; then
        cat "$log" >&2; echo "error: $name did not run" >&2; return 2
    fi
    grep -q '\$finish called' "$log" || { cat "$log" >&2; echo "error: $name did not finish" >&2; return 2; }
    grep -E '^(FAIL|UNKNOWN|RESET VALUE)' "$log" | head -n 5 >&2
    return 0
}

figure() {   # name, figure: its value from the run's log
    local log="$out/$1.log" line
    line=$(grep -E "^$2 = [0-9]+$" "$log" | tail -n 1)
    [ -n "$line" ] || { cat "$log" >&2; echo "error: $1 printed no $2" >&2; return 2; }
    echo "${line##* = }"
}

# PHASE TABLE AT EVERY WAKE TIME
wake_line='^    localparam int WAKE = ([1-4]);'
design_wake=$(sed -nE "s/$wake_line.*/\1/p" "$rtl")
[ "$(echo "$design_wake" | wc -w)" -eq 1 ] || { echo "error: no single WAKE of 1 to 4 in $rtl" >&2; exit 2; }
total=0
counts=""
for wake in 1 2 3 4; do
    source="$rtl"
    name=tb_phasegen
    if [ "$wake" -ne "$design_wake" ]; then
        source="$out/phasegen_wake$wake.sv"
        name=tb_phasegen_wake$wake
        sed -E "s/$wake_line/    localparam int WAKE = $wake;/" "$rtl" > "$source" || exit 2
        grep -qE "^    localparam int WAKE = $wake;" "$source" \
            || { echo "error: WAKE not set in $source" >&2; exit 2; }
    fi
    run_one "$name" "$source" "$root/tests/logic/tb_phasegen.sv" -P "tb_phasegen.WAKE=$wake" || exit 2
    count=$(figure "$name" failures) || exit 2
    total=$((total + count))
    counts="$counts $count"
done
echo "# failures at WAKE = 1 2 3 4 half clocks:$counts (the RTL has WAKE = $design_wake)"
echo "failures = $total"

# RESET
run_one tb_reset "$rtl" "$root/tests/logic/tb_reset.sv" || exit 2
for fig in unknown_outputs reset_value_errors; do
    count=$(figure tb_reset "$fig") || exit 2
    echo "$fig = $count"
done
exit 0
