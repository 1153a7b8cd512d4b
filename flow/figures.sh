#!/bin/bash
# Slack and routing figures from the flow's own metrics in one log folder
set -euo pipefail

logs=${1:?usage: figures.sh LOG_FOLDER}

metric() {
  local value
  if ! value=$(jq -er --arg key "$2" '.[$key] | numbers' "$logs/$1" 2>/dev/null); then
    echo "figures.sh: no number for $2 in $logs/$1" >&2
    exit 1
  fi
  echo "$value"
}

# With CORNERS set, the finish report's worst slack is taken over slow and fast alike.
setup=$(metric 6_report.json finish__timing__setup__ws)
hold=$(metric 6_report.json finish__timing__hold__ws)
violations=$(metric 5_2_route.json detailedroute__route__drc_errors)

echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
echo "route_violations = $violations"
