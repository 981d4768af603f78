#!/usr/bin/env bash
# quaspad_counter through the kit's stock OpenROAD flow (OpenROAD-flow-scripts
# at $FLOW_HOME, platform sky130hd), into build/flow, then the worst slack of
# each Liberty corner loaded alone. Any failing step stops it non-zero.
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
: "${FLOW_HOME:?FLOW_HOME must name OpenROAD-flow-scripts' flow folder}"
: "${PDK_ROOT:?PDK_ROOT must name the kit's folder}"
work=${FLOW_WORK:-$root/build/flow}
rm -rf "$work" && mkdir -p "$work"

make -C "$FLOW_HOME" --no-print-directory \
  DESIGN_CONFIG="$root/flow/config.mk" QUASPAD_ROOT="$root" WORK_HOME="$work" \
  NUM_CORES="${FLOW_CORES:-2}" finish > "$work/flow.log" 2>&1 ||
  { tail -30 "$work/flow.log"; echo "the stock flow failed: see $work/flow.log"; exit 1; }

final="$work/results/sky130hd/quaspad_counter/base"
for corner in slow fast; do
  QUASPAD_ROOT="$root" FINAL="$final" CORNER="$corner" \
    openroad -exit -no_init "$root/flow/slack.tcl" > "$work/slack_$corner.log" 2>&1 ||
    { tail -20 "$work/slack_$corner.log"; exit 1; }
done
echo "flow done: $work"
