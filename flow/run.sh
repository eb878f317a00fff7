#!/usr/bin/env bash
# usage: flow/run.sh [work folder]
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${1:-$root/build/flow/work}
: "${FLOW_HOME:?FLOW_HOME must name the OpenROAD flow}"
: "${PDK_ROOT:?PDK_ROOT must name the PDK}"

# abc writes its scratch files under TMPDIR
export TMPDIR=/tmp

flow=(make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=1)
mkdir -p "$work"
"${flow[@]}" clean_all
"${flow[@]}" finish
