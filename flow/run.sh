#!/usr/bin/env bash
# Decoder through OpenROAD-flow-scripts
set -euo pipefail

root="$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)"
flow_home="${FLOW_HOME:-/opt/orfs/flow}"
work="$root/build/flow"

# Start from an empty work folder
# make runs in it, so files that a step writes to its current folder stay
# out of the installed flow as well.
rm -rf "$work"
mkdir -p "$work"
cd "$work"

# Run every stage up to the final reports
# The stock `make lvs` fails as installed, so it is not run here.
echo "running ORFS for pz_decoder on ihp-sg13g2 in $work"
make --file="$flow_home/Makefile" \
    FLOW_HOME="$flow_home" \
    DESIGN_CONFIG="$root/flow/config.mk" \
    WORK_HOME="$work" \
    NUM_CORES="${NUM_CORES:-1}" \
    finish > "$work/flow.log" 2>&1 || {
    tail -n 40 "$work/flow.log" >&2
    echo "error: the flow failed, see $work/flow.log" >&2
    exit 1
}

echo "flow finished, results in $work/results/ihp-sg13g2/pz_decoder/base"
