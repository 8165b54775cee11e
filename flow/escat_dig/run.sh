#!/bin/sh
# ============================================================================
# run.sh  Stock OpenROAD flow on escat_dig
# ============================================================================

set -eu

root=$(cd "$(dirname "$0")/../.." && pwd)
work=${1:-build/flow/escat_dig}
cores=${NUM_CORES:-2}

mkdir -p "$work"
cd "$work"

# Yosys's abc can hang with a long TMPDIR while TERM is unset or dumb.
export TMPDIR=/tmp

make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/escat_dig/config.mk" \
    WORK_HOME="$(pwd)" NUM_CORES="$cores" finish
