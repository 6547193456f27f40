#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# search_flow.sh  Band search from RTL to GDS in the stock flow
# ----------------------------------------------------------------------------
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
flow_home=${FLOW_HOME:-/opt/orfs/flow}

if [[ $# -ge 1 ]]; then
    work=$1
elif [[ -n ${SIGNOFF_DIR:-} ]]; then
    work=$SIGNOFF_DIR/flow
else
    work=$root/build/flow/search
fi

# fresh folder for every run
rm -rf "$work"
mkdir -p "$work"
cd "$work"

# yosys-abc hangs under a long TMPDIR when TERM is unset or dumb, as in CI
export TMPDIR=/tmp

make -f "$flow_home/Makefile" \
    DESIGN_CONFIG="$root/flow/search/config.mk" \
    NUM_CORES="${NUM_CORES:-2}" \
    finish
