#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# pll_ctrl.sh          Stock OpenROAD flow of the control logic
# ----------------------------------------------------------------------------
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
[ -f "$FLOW_HOME/Makefile" ] || { echo "no stock flow in $FLOW_HOME" >&2; exit 1; }

cores=$(nproc)
(( cores > 2 )) && cores=2

# Every product lands in build/flow, the flow's own tree is only read
rm -rf "$work"
mkdir -p "$work"
cd "$work"
make -f "$FLOW_HOME/Makefile" FLOW_HOME="$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" \
    PROJECT_ROOT="$root" WORK_HOME="$work" NUM_CORES="$cores" "${@:-finish}"
