#!/usr/bin/env bash
# Yerix logic through the stock flow
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
: "${FLOW_HOME:?FLOW_HOME must point to OpenROAD-flow-scripts/flow}"

# start from an empty work folder
rm -rf "$work"
mkdir -p "$work"

# synthesis to the final layout on one thread, then the kit's KLayout rules
echo "flow: yerix_logic into $work"
make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" YERIX_ROOT="$root" NUM_CORES=1 finish drc
echo "flow: done"
