#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
if [ ! -f "$FLOW_HOME/Makefile" ]; then
    echo "counter_flow: no OpenROAD flow scripts in $FLOW_HOME" >&2
    exit 1
fi
work=${SIGNOFF_DIR:-$root/build/counter_flow}
flow=(make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/counter/config.mk")

# FRESH RUN
# make would take results of an earlier run as up to date.
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"
mkdir -p "$work"
cd "$work"

# STOCK FLOW
# make lvs is left out because the platform's KLayout deck can't read a resistor of the cells'
# CDL, so it fails as installed.
export TMPDIR=/tmp
if ! "${flow[@]}" finish drc > flow.log 2>&1; then
    tail -n 40 flow.log
    echo "counter_flow: the flow failed, see $work/flow.log" >&2
    exit 1
fi

# SLACK AND VIOLATIONS
if ! "${flow[@]}" run RUN_SCRIPT="$root/flow/counter/report.tcl" > report.log 2>&1; then
    tail -n 40 report.log
    echo "counter_flow: the report failed, see $work/report.log" >&2
    exit 1
fi
for figure in setup_slack hold_slack violations power_uw supply_ua; do
    if ! grep -q "^$figure = " report.log; then
        echo "counter_flow: no $figure in $work/report.log" >&2
        exit 1
    fi
done
grep -E '^(counter_flow:|[a-z_]+ = )' report.log
