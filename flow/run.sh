#!/bin/sh
# ==============================================================================
# run.sh  -  ts_cal through the stock OpenROAD flow
# ==============================================================================

set -eu

cd "$(dirname "$0")/.."
root=$PWD
work=$root/build/flow

: "${FLOW_HOME:?FLOW_HOME must name the OpenROAD flow}"
: "${PDK_ROOT:=/opt/pdk}"
export PDK_ROOT

# Yosys's abc hangs where TMPDIR is long
TMPDIR=$(mktemp -d /tmp/flow.XXXXXX)
export TMPDIR
trap 'rm -rf "$TMPDIR"' EXIT

rm -rf "$work"
mkdir -p "$work"

# The run stops at finish. The flow's own make lvs fails as installed, so no
# LVS is run here.
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" finish \
        >"$work/flow.log" 2>&1; then
    tail -30 "$work/flow.log" >&2
    echo "flow: make finish failed, see $work/flow.log" >&2
    exit 1
fi

python3 -m tsense.flow "$work"
