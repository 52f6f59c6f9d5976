#!/usr/bin/env bash
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
work=${1:-${SIGNOFF_DIR:-$root/build}/flow}

# a caller's make -j hands the flow's make its jobserver: under make signoff's -j 2 the flow's floorplan
# stage asked for an .sdc that no rule makes (design notes, Logic flow)
unset MAKEFLAGS MFLAGS MAKELEVEL

# yosys-abc hangs with a long TMPDIR
export TMPDIR=/tmp
export NUM_CORES=${FLOW_CORES:-2}

rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"
mkdir -p "$work"
make --no-print-directory -C "$work" -f "$FLOW_HOME/Makefile" \
    DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" finish
