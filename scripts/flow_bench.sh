#!/usr/bin/env bash
# Decoder flow bench
set -euo pipefail

root="$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)"
flow_home="${FLOW_HOME:-/opt/orfs/flow}"
work="$root/build/flow"
results="$work/results/ihp-sg13g2/pz_decoder/base"
libraries="$flow_home/platforms/ihp-sg13g2/lib"

# Run the flow from scratch
bash "$root/flow/run.sh" >&2

# Time the routed design at each corner
# The flow's SPEF comes from OpenRCX at the platform's one RC corner, so only
# the Liberty changes between the runs.
sta_logs=()
for corner in slow fast; do
    case "$corner" in
        slow) liberty="$libraries/sg13g2_stdcell_slow_1p08V_125C.lib" ;;
        fast) liberty="$libraries/sg13g2_stdcell_fast_1p32V_m40C.lib" ;;
    esac
    log="$work/sta_$corner.log"
    echo "timing the $corner corner with OpenSTA" >&2
    if ! STA_LIBERTY="$liberty" STA_RESULTS="$results" STA_SDC="$root/flow/constraint.sdc" \
        sta -no_init -no_splash -exit "$root/flow/sta.tcl" > "$log" 2>&1; then
        tail -n 20 "$log" >&2
        echo "error: OpenSTA failed at the $corner corner, see $log" >&2
        exit 1
    fi
    sta_logs+=(--sta "$corner=$log")
done

# Print the worst figures
python3 "$root/scripts/flow_report.py" "${sta_logs[@]}" \
    --route-metrics "$work/logs/ihp-sg13g2/pz_decoder/base/5_2_route.json" \
    --route-report "$work/reports/ihp-sg13g2/pz_decoder/base/5_route_drc.rpt"
