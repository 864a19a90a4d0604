#!/usr/bin/env bash
# ============================================================================
# route.sh  Stock OpenROAD flow of the wake-up sequencer
# ============================================================================

set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=$root/build/flow
: "${FLOW_HOME:=/opt/orfs/flow}"
export FLOW_HOME TMPDIR=/tmp TERM=${TERM:-dumb}

# ----------------------------------------------------------------------------
# Flow
# ----------------------------------------------------------------------------

# Every run starts from an empty folder, so no stage is taken from an
# earlier run of other sources.
rm -rf "$work"
mkdir -p "$work"

if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/orfs/config.mk" WORK_HOME="$work" \
        finish > "$work/flow.log" 2>&1; then
    tail -n 40 "$work/flow.log" >&2
    echo "route.sh: the flow failed, see $work/flow.log" >&2
    exit 1
fi

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

results=$work/results/ihp-sg13g2/lavis_sequencer/base
reports=$work/reports/ihp-sg13g2/lavis_sequencer/base

# The analog benches simulate the RTL's own clock gate cell.
if ! grep -Eq '^\s*sg13g2_and2_1\s+clock_gate\b' "$results/6_final.v"; then
    echo "route.sh: the routed netlist has no sg13g2_and2_1 clock_gate" >&2
    exit 1
fi

python3 "$root/flow/orfs/flow_figures.py" \
    --slack "$reports/slack_slow.rpt" "$reports/slack_fast.rpt" \
    --drc "$reports/5_route_drc.rpt" --route-log "$work/logs/ihp-sg13g2/lavis_sequencer/base/5_2_route.log"
