#!/usr/bin/env bash
# wake_seq through the stock ORFS flow, from scratch; everything lands in build/flow/
set -euo pipefail
cd "$(dirname "$0")/.."

export WORK_HOME=$PWD/build/flow
export FLOW_VARIANT=base
export NUM_CORES=${NUM_CORES:-2}
export TMPDIR=/tmp

# ORFS only reruns steps whose files changed, not those whose settings did, so each run starts clean.
rm -rf "$WORK_HOME"/{logs,objects,reports,results}
mkdir -p "$WORK_HOME"

start=$(date +%s)
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$PWD/flow/config.mk" finish > "$WORK_HOME/flow.log" 2>&1 \
  || { tail -30 "$WORK_HOME/flow.log"; echo "flow failed, log in build/flow/flow.log" >&2; exit 1; }
echo "flow done in $(( $(date +%s) - start )) s, log in build/flow/flow.log"
