#!/usr/bin/env bash
# Runs the ORFS flow on the sequencer and prints its slack and route figures.
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
flow_home=${FLOW_HOME:-/opt/orfs/flow}
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}

work=$root/build/flow
figures=$work/reports/sky130hd/haibdi_seq/base/figures.txt

fail() {
    echo "run_flow: $1" >&2
    [ -f "$2" ] && tail -n 40 "$2" >&2
    exit 1
}

# fresh work folder
rm -rf "$work"
mkdir -p "$work"
cd "$work"

# flow
# Make runs in the work folder because the final report leaves files in the current one.
make -f "$flow_home/Makefile" FLOW_HOME="$flow_home" DESIGN_CONFIG="$root/flow/config.mk" \
    WORK_HOME="$work" NUM_CORES=2 finish > flow.log 2>&1 \
    || fail "flow failed, see $work/flow.log" flow.log

# figures
[ -s "$figures" ] || fail "flow wrote no figures" flow.log
names=$(cut -d' ' -f1 "$figures" | paste -sd' ')
[ "$names" = "setup_slack_slow_ns hold_slack_slow_ns setup_slack_fast_ns hold_slack_fast_ns drc_violations" ] \
    && [ "$(grep -cE '^[a-z_]+ = -?[0-9]+(\.[0-9]+)?$' "$figures")" -eq 5 ] \
    || fail "figures file $figures is incomplete" "$figures"
cat "$figures"
