#!/usr/bin/env bash
set -euo pipefail

here=$(cd "$(dirname "$0")" && pwd)
out=$(realpath -m "${1:?usage: flow/run.sh OUT_DIR}")
: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"
export TMPDIR=/tmp
export TERM=${TERM:-xterm}

mkdir -p "$out"
cd "$out"

# RTL TO FILLED GDS AND DRC
# The flow's lvs target fails as installed on sky130hd, so it is left out.
if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$here/config.mk" WORK_HOME="$out" NUM_CORES=1 \
    finish drc > "$out/flow.log" 2>&1; then
  tail -30 "$out/flow.log" >&2
  echo "flow: the stock flow failed, see $out/flow.log" >&2
  exit 1
fi
