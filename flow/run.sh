#!/usr/bin/env bash
# ==============================================================================
# run.sh : the control logic through the stock OpenROAD flow
# ==============================================================================
# Usage: flow/run.sh [WORK_HOME], by default build/flow.
set -euo pipefail
cd "$(dirname "$0")/.."

work=${1:-build/flow}
: "${FLOW_HOME:?FLOW_HOME must name the stock flow}"

# Yosys's abc can hang under a long TMPDIR or an unset TERM
export TMPDIR=/tmp
export TERM=${TERM:-xterm}

# Synthesis to the final report
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG=flow/config.mk WORK_HOME="$work"
