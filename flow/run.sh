#!/usr/bin/env bash
# ----------------------------------------------------------------------
# run.sh  sequencer through the ORFS flow to detailed routing
# ----------------------------------------------------------------------
set -euo pipefail

FLOW_DIR="$(cd "$(dirname "$0")" && pwd)"
WORK="$(realpath -m "${1:-$FLOW_DIR/../build/flow}")"

# Fresh work folder
# Only an empty folder or one of an earlier run is emptied.
if [ -n "$(ls -A "$WORK" 2>/dev/null)" ] && [ ! -d "$WORK/logs" ]; then
    echo "run.sh: $WORK holds other files" >&2
    exit 1
fi
rm -rf "$WORK"
mkdir -p "$WORK"

# TMPDIR is kept short because Yosys's abc hangs on a long one where TERM
# is unset, as under CI.
export TMPDIR=/tmp

make -C "$WORK" -f "$FLOW_HOME/Makefile" \
    DESIGN_CONFIG="$FLOW_DIR/config.mk" \
    WORK_HOME="$WORK" \
    NUM_CORES=2 \
    OR_SEED=1 \
    finish
