#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# run.sh  r2r_ctrl through the stock OpenROAD flow on sky130hd
# ---------------------------------------------------------------------------
set -euo pipefail
cd "$(dirname "$0")/.."

: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"

work=$PWD/build/flow
mkdir -p "$work"
export TMPDIR=/tmp

# The flow runs in build/flow, so that none of its output lands in
# FLOW_HOME or in the source tree.
if ! make -C "$work" -f "$FLOW_HOME/Makefile" \
        DESIGN_CONFIG="$PWD/flow/config.mk" WORK_HOME="$work" NUM_CORES=2 \
        finish > "$work/flow.log" 2>&1; then
    tail -n 40 "$work/flow.log" >&2
    echo "logic_flow: the flow stopped, see $work/flow.log" >&2
    exit 1
fi

python3 -m r2r.flow_report "$work"
