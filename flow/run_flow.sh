#!/bin/bash
# Baciq sequencer: RTL to routed layout through the kit's stock OpenROAD-flow-scripts ($FLOW_HOME), flow/config.mk.
# Usage, from anywhere:  flow/run_flow.sh [WORK_DIR]      (default: build/flow under the project's root)
# Empties WORK_DIR, runs synthesis to the final report on 2 threads, and leaves OpenROAD's logs, reports and results
# there (flow.log is the whole run's output). Exit status: the flow's. The figures are read from the reports by
# python3 -m baciq.flow_report WORK_DIR; python3 -m baciq.flow_report --run runs this script first and times it.
set -euo pipefail
root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=${1:-$root/build/flow}
mkdir -p "$work"
work=$(cd "$work" && pwd)
: "${FLOW_HOME:?FLOW_HOME, the folder of OpenROAD-flow-scripts, is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results" "$work/flow.log"
make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=2 finish >"$work/flow.log" 2>&1
