#!/usr/bin/env bash
# =============================================================================
# flow.sh    Sequencer through the OpenROAD flow, routing and slack
# =============================================================================
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
cd "$root"

if [[ -n "${SIGNOFF_DIR:-}" ]]; then
    work=$SIGNOFF_DIR
    mkdir -p "$work"
else
    work=$(mktemp -d)
    trap 'rm -rf "$work"' EXIT
fi

: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"

liberty=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
logs=$work/logs/sky130hd/labsweet_cal/base
results=$work/results/sky130hd/labsweet_cal/base

# ---------------------------------------------------------------- flow
# Synthesis to the final report and GDS. The flow's own "make lvs" fails as
# installed, so it is left out. Results of an earlier run in the same folder
# are removed first, because make would take them as up to date.
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"
make -C "$work" -f "$FLOW_HOME/Makefile" \
    DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=2 \
    finish > "$work/flow.log" 2>&1 || {
    tail -n 40 "$work/flow.log" >&2
    echo "the flow failed" >&2
    exit 1
}

# ---------------------------------------------------------------- routing
python3 - "$logs/5_2_route.json" <<'PYTHON'
import json, sys
metrics = json.load(open(sys.argv[1]))
count = metrics["detailedroute__route__drc_errors"]
if not isinstance(count, int) or count < 0:
    sys.exit(f"unreadable violation count {count!r}")
print(f"route_violations = {count}")
PYTHON

# ---------------------------------------------------------------- slack
# one Liberty a session, so neither corner's latency leaks into the other
slack() {
    local corner=$1 library=$2
    FLOW_CORNER=$corner FLOW_LIBERTY=$liberty/$library FLOW_RESULTS=$results \
        FLOW_SDC=$root/flow/labsweet_cal.sdc \
        openroad -exit -no_init -no_splash flow/sta.tcl > "$work/sta_$corner.log" 2>&1 || {
        cat "$work/sta_$corner.log" >&2
        exit 1
    }
    grep -E "^(setup|hold)_slack_${corner}_ns = -?[0-9]+\.[0-9]+\$" "$work/sta_$corner.log" > "$work/slack_$corner.txt" || true
    if [[ $(wc -l < "$work/slack_$corner.txt") -ne 2 ]]; then
        cat "$work/sta_$corner.log" >&2
        echo "OpenSTA gave no setup and hold slack at $corner" >&2
        exit 1
    fi
    cat "$work/slack_$corner.txt"
}

slack slow sky130_fd_sc_hd__ss_100C_1v60.lib
slack fast sky130_fd_sc_hd__ff_n40C_1v95.lib
