#!/bin/sh
# tsense_ctrl through the stock ORFS flow; prints setup_slack_ns, hold_slack_ns, violations
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
flow_home=${FLOW_HOME:?FLOW_HOME must name the flow folder of OpenROAD-flow-scripts}
work=${FLOW_WORK:-$root/build/flow}
threads=${FLOW_THREADS:-2}

rm -rf "$work"
mkdir -p "$work"

make -C "$flow_home" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
  NUM_CORES="$threads" > "$work/flow.log" 2>&1 || {
  tail -n 40 "$work/flow.log" >&2
  echo "flow failed, log in $work/flow.log" >&2
  exit 1
}

python3 "$root/flow/figures.py" "$work"
