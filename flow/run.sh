#!/usr/bin/env bash
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
design=$root/flow/sequencer
work=$root/build/flow
: "${FLOW_HOME:?FLOW_HOME must name the OpenROAD flow}"

# start afresh, because the flow's make rules do not follow config.mk or the report hook
rm -rf "$work"
mkdir -p "$work"
start=$SECONDS
if ! (cd "$work" && make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$design/config.mk" \
        WORK_HOME="$work" NUM_CORES=2 finish > "$work/flow.log" 2>&1); then
  tail -n 30 "$work/flow.log" >&2
  echo "flow failed, log in $work/flow.log" >&2
  exit 1
fi
echo "flow took $((SECONDS - start)) s" >&2

cd "$root"
python3 -m punlow.flow \
  --slack "$work/reports/sky130hd/sequencer/base/6_corner_slack.rpt" \
  --route-log "$work/logs/sky130hd/sequencer/base/5_2_route.log" \
  --corners slow fast
