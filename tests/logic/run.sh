#!/usr/bin/env bash
# Logic bench of the phase generator, in Icarus: the self-checking bench against the reference
# model of the phase table (prints "failures = N") and the reset test (prints
# "unknown_outputs = N" and "reset_value_errors = N"). Exits non-zero when either cannot be
# compiled or run, or does not print its figure; a run that finds failures exits 0 and says so
# in its figures.
set -u
root=$(cd "$(dirname "$0")/../.." && pwd)
out="$root/build/logic"
mkdir -p "$out" || exit 2
rtl="$root/rtl/phasegen.sv"
[ -f "$rtl" ] || { echo "error: $rtl missing" >&2; exit 2; }

run_one() {   # name, bench file, figure names...
    local name=$1 tb=$2; shift 2
    local vvp="$out/$name.vvp" log="$out/$name.log"
    rm -f "$vvp" "$log"
    if ! iverilog -g2012 -o "$vvp" "$tb" "$rtl" > "$log.compile" 2>&1; then
        cat "$log.compile" >&2; echo "error: $name does not compile" >&2; return 2
    fi
    if ! vvp -n "$vvp" > "$log" 2>&1; then
        cat "$log" >&2; echo "error: $name did not run" >&2; return 2
    fi
    grep -q '\$finish called' "$log" || { cat "$log" >&2; echo "error: $name did not finish" >&2; return 2; }
    local fig line
    for fig in "$@"; do
        line=$(grep -E "^$fig = [0-9]+$" "$log" | tail -n 1)
        [ -n "$line" ] || { cat "$log" >&2; echo "error: $name printed no $fig" >&2; return 2; }
        echo "$line"
    done
    grep -E '^(FAIL|UNKNOWN|RESET VALUE)' "$log" | head -n 5 >&2
    return 0
}

run_one tb_phasegen "$root/tests/logic/tb_phasegen.sv" failures || exit 2
run_one tb_reset "$root/tests/logic/tb_reset.sv" unknown_outputs reset_value_errors || exit 2
exit 0
