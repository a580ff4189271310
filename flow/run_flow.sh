#!/usr/bin/env bash
# Sequencer through the stock OpenROAD flow, slow and fast corners
set -euo pipefail

project=$(cd "$(dirname "$0")/.." && pwd)
# signoff gives each bench its own run folder
if [ -n "${SIGNOFF_DIR:-}" ]; then
  work=$SIGNOFF_DIR/orfs
else
  work=$project/build/flow
fi
cores=${FLOW_CORES:-2}

: "${FLOW_HOME:?FLOW_HOME must point at the flow folder of OpenROAD-flow-scripts}"
[ -f "$FLOW_HOME/Makefile" ] || { echo "no Makefile in FLOW_HOME=$FLOW_HOME" >&2; exit 1; }

# A fresh work folder every run, so no report is left from an earlier one.
rm -rf "$work"
mkdir -p "$work"

# Yosys's abc hangs with a long TMPDIR.
export TMPDIR=/tmp

start=$(date +%s)
make -C "$work" -f "$FLOW_HOME/Makefile" \
  DESIGN_CONFIG="$project/flow/config.mk" \
  WORK_HOME="$work" NUM_CORES="$cores" \
  finish > "$work/flow.log" 2>&1 || {
    tail -n 40 "$work/flow.log" >&2
    echo "flow failed, see $work/flow.log" >&2
    exit 1
  }
echo "flow run time: $(( $(date +%s) - start )) s" >&2

design=ihp-sg13g2/sequencer/base
python3 "$project/scripts/flow_figures.py" "$work/reports/$design" "$work/logs/$design"
