#!/bin/sh
# ---------------------------------------------------------------------------
# ctrl_flow.sh  tobttd_ctrl through the stock OpenROAD flow
# ---------------------------------------------------------------------------

set -e
root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow

if [ -z "$FLOW_HOME" ] || [ ! -f "$FLOW_HOME/Makefile" ]; then
    echo "ctrl_flow: FLOW_HOME does not hold the OpenROAD flow" >&2
    exit 1
fi

# ---- flow ----
# Every work file goes under build/flow. The latch map is given on the
# command line because the platform's config.mk sets its own, which maps no
# latch with reset.
rm -rf "$work"
mkdir -p "$work"
make -C "$FLOW_HOME" \
    DESIGN_CONFIG="$root/flow/ctrl/config.mk" \
    CTRL_ROOT="$root" \
    WORK_HOME="$work" \
    NUM_CORES=2 \
    LATCH_MAP_FILE="$root/flow/latch_map.v" \
    finish >"$work/flow.log" 2>&1 || {
    tail -40 "$work/flow.log" >&2
    echo "ctrl_flow: the flow failed, log in $work/flow.log" >&2
    exit 1
}

# ---- figures ----
tclsh "$root/flow/ctrl_figures.tcl" "$work"
