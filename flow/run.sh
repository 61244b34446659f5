#!/usr/bin/env bash
# Stock OpenROAD flow of the SAR controller
set -euo pipefail

root="$(cd "$(dirname "$0")/.." && pwd)"
work="${FLOW_WORK:-$root/build/flow}"
flow_home="${FLOW_HOME:-/opt/orfs/flow}"
: "${PDK_ROOT:?PDK_ROOT is not set}"

# Run from the work folder, since some steps write into the current folder
mkdir -p "$work"
cd "$work"
exec make -f "$flow_home/Makefile" FLOW_HOME="$flow_home" DESIGN_CONFIG="$root/flow/config.mk" \
    WORK_HOME="$work" "${@:-finish}"
