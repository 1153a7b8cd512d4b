#!/bin/bash
# Stock OpenROAD flow of the self-test logic, with its slack and routing figures
set -euo pipefail

flow_dir=$(cd "$(dirname "$0")" && pwd)
project_dir=$(dirname "$flow_dir")
work=${SIGNOFF_DIR:-$project_dir/build/flow}/orfs

# Results of an earlier run would let make skip steps after a change of config.mk
rm -rf "$work"
mkdir -p "$work"

if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$flow_dir/config.mk" WORK_HOME="$work" NUM_CORES=2 \
    > "$work/flow.log" 2>&1; then
  tail -n 30 "$work/flow.log" >&2
  echo "flow/run.sh: the flow failed, see $work/flow.log" >&2
  exit 1
fi

logs=$work/logs/sky130hd/pudvane_selftest/base

# Figures from the flow's own metrics
# With CORNERS set, the finish report's worst slack is taken over slow and fast alike.
metric() {
  local value
  if ! value=$(jq -er --arg key "$2" '.[$key] | numbers' "$logs/$1" 2>/dev/null); then
    echo "flow/run.sh: no number for $2 in $logs/$1" >&2
    exit 1
  fi
  echo "$value"
}

setup=$(metric 6_report.json finish__timing__setup__ws)
hold=$(metric 6_report.json finish__timing__hold__ws)
violations=$(metric 5_2_route.json detailedroute__route__drc_errors)

echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
echo "route_violations = $violations"
