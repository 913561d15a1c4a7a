#!/usr/bin/env bash
# =============================================================================
# run.sh
# Routes cal_fsm through ORFS and prints its sign-off figures
# =============================================================================

set -euo pipefail

root="$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)"
work="$root/build/flow"
config="$root/flow/cal_fsm/config.mk"
stage="sky130hd/cal_fsm/base"
cd "$root"

fail() {
    echo "run.sh: $*" >&2
    exit 1
}

# -----------------------------------------------------------------------------
# Tools and kit
# -----------------------------------------------------------------------------

for tool in make yosys openroad klayout python3; do
    command -v "$tool" > /dev/null || fail "$tool not found"
done
[[ -n "${FLOW_HOME:-}" && -f "$FLOW_HOME/Makefile" ]] || fail "FLOW_HOME does not hold ORFS"
[[ -n "${PDK_ROOT:-}" ]] || fail "PDK_ROOT is not set"

library="$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib"
declare -A liberty=(
    [slow]="$library/sky130_fd_sc_hd__ss_100C_1v60.lib"
    [fast]="$library/sky130_fd_sc_hd__ff_n40C_1v95.lib"
)
for corner in slow fast; do
    [[ -f "${liberty[$corner]}" ]] || fail "no Liberty file ${liberty[$corner]}"
done

# -----------------------------------------------------------------------------
# Flow
# -----------------------------------------------------------------------------

# Yosys's ABC hangs on a long TMPDIR, so the flow gets /tmp.
rm -rf "$work"
mkdir -p "$work"
TMPDIR=/tmp make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$config" \
    WORK_HOME="$work" NUM_CORES=2 finish > "$work/flow.log" 2>&1 || {
    tail -n 40 "$work/flow.log" >&2
    fail "the flow failed (build/flow/flow.log)"
}

results="$work/results/$stage"
for file in 6_final.odb 6_final.sdc 6_final.spef; do
    [[ -s "$results/$file" ]] || fail "the flow wrote no $file"
done

# -----------------------------------------------------------------------------
# Routing violations
# -----------------------------------------------------------------------------

metrics="$work/logs/$stage/5_2_route.json"
drc_report="$work/reports/$stage/5_route_drc.rpt"
[[ -f "$metrics" ]] || fail "no detailed routing metrics ($metrics)"
[[ -f "$drc_report" ]] || fail "no detailed routing DRC report ($drc_report)"

violations="$(python3 -c '
import json, sys
print(json.load(open(sys.argv[1]))["detailedroute__route__drc_errors"])
' "$metrics")" || fail "no DRC count in $metrics"
[[ "$violations" =~ ^[0-9]+$ ]] || fail "DRC count '$violations' is not a number"

reported="$(grep -c "^ *violation type:" "$drc_report" || true)"
[[ "$reported" == "$violations" ]] ||
    fail "metrics give $violations routing violations, the DRC report $reported"

# -----------------------------------------------------------------------------
# Slack, one corner a session
# -----------------------------------------------------------------------------

setups=()
holds=()
for corner in slow fast; do
    log="$work/slack_$corner.log"
    SLACK_CORNER="$corner" SLACK_LIB="${liberty[$corner]}" SLACK_RESULTS="$results" \
        openroad -no_init -exit -threads 2 flow/slack.tcl > "$log" 2>&1 || {
        tail -n 20 "$log" >&2
        fail "timing at the $corner corner failed (build/flow/slack_$corner.log)"
    }
    for name in setup hold; do
        value="$(sed -n -E "s/^${name}_slack_ns $corner = (-?[0-9]+\.[0-9]+)$/\1/p" "$log")"
        [[ -n "$value" ]] || fail "no $name slack at the $corner corner in $log"
        if [[ "$name" == setup ]]; then setups+=("$value"); else holds+=("$value"); fi
    done
done
setup="$(printf "%s\n" "${setups[@]}" | sort -g | head -n 1)"
hold="$(printf "%s\n" "${holds[@]}" | sort -g | head -n 1)"

# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------

echo "route_violations = $violations"
echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
