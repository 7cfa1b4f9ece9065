#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# logic_bench.sh  builds and runs the r2r_ctrl testbench in Icarus
# ---------------------------------------------------------------------------
set -euo pipefail
cd "$(dirname "$0")/.."

out=build/logic
mkdir -p "$out"

iverilog -g2012 -Wall -o "$out/r2r_ctrl_tb.vvp" benches/r2r_ctrl_tb.sv rtl/r2r_ctrl.sv

# vvp exits non-zero on the watchdog's $fatal
if ! vvp -n "$out/r2r_ctrl_tb.vvp" > "$out/logic_bench.log" 2>&1; then
    cat "$out/logic_bench.log" >&2
    echo "logic_bench: the simulation did not finish" >&2
    exit 1
fi

# exactly one failure count, as the testbench's last word
if [ "$(grep -cE '^failures = [0-9]+$' "$out/logic_bench.log")" -ne 1 ]; then
    cat "$out/logic_bench.log" >&2
    echo "logic_bench: no single failure count in $out/logic_bench.log" >&2
    exit 1
fi

grep -v '\$finish called' "$out/logic_bench.log"
