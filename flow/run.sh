#!/usr/bin/env bash
# cal_fsm from RTL to a routed, checked layout in the stock OpenROAD flow
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=$root/build/flow
export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
export NUM_CORES=${NUM_CORES:-2}

fail() {
    echo "flow: $1" >&2
    exit 1
}

# Tools and platform
[[ -f $FLOW_HOME/Makefile ]] || fail "no OpenROAD flow at $FLOW_HOME"
[[ -f $FLOW_HOME/platforms/ihp-sg13g2/config.mk ]] || fail "the flow has no ihp-sg13g2 platform"
for tool in make openroad yosys klayout; do
    command -v "$tool" >/dev/null || fail "$tool not found"
done

rm -rf "$work"
mkdir -p "$work"

orfs() {
    local log=$1
    shift
    make -C "$work" -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" "$@" \
        >"$work/$log" 2>&1 || fail "make $* failed, see $work/$log"
}

# Synthesis to the finished layout
orfs finish.log finish

# Platform DRC on the final GDS
orfs drc.log drc

# Both corners on the final database
orfs timing.log run RUN_SCRIPT="$root/flow/timing.tcl" RUN_LOG_NAME_STEM=6_corner_slack
