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

exec "$flow_dir/figures.sh" "$work/logs/sky130hd/pudvane_selftest/base"
