#!/usr/bin/env bash
# ============================================================================
# counter_flow.sh    ORFS run of the frequency counter on ihp-sg13g2
# ============================================================================
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
flow_home=${FLOW_HOME:-/opt/orfs/flow}
run_dir=$(realpath -m "${SIGNOFF_DIR:-build/counter_flow}")

fail() {
    echo "counter_flow: $*" >&2
    exit 1
}

case "$run_dir/" in
    "$root/"|"$flow_home/"*) fail "refusing to run the flow in $run_dir" ;;
esac
test -f "$flow_home/Makefile" || fail "no ORFS Makefile in $flow_home"
mkdir -p "$run_dir"

# ----------------------------------------------------------------------------
# Flow run
# ----------------------------------------------------------------------------
cores=$(nproc)
if (( cores > 3 )); then
    cores=3
fi

rm -rf "$run_dir/logs" "$run_dir/objects" "$run_dir/reports" "$run_dir/results"
log="$run_dir/flow.log"

# yosys-abc hangs on a long TMPDIR, so it gets /tmp. The settings of a
# calling make are dropped, because ORFS would take its variables as its own.
start_time=$SECONDS
if ! (cd "$run_dir" && env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL TMPDIR=/tmp \
        make -f "$flow_home/Makefile" \
        DESIGN_CONFIG="$root/flow/config.mk" \
        WORK_HOME="$run_dir" \
        NUM_CORES="$cores" > "$log" 2>&1); then
    tail -n 40 "$log" >&2
    fail "flow failed, see $log"
fi
echo "counter_flow: flow took $(( SECONDS - start_time )) s on $cores cores" >&2

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
reports="$run_dir/reports/ihp-sg13g2/freq_counter/base"
slack_report="$reports/6_corner_slack.rpt"
drc_report="$reports/5_route_drc.rpt"
route_metrics="$run_dir/logs/ihp-sg13g2/freq_counter/base/5_2_route.json"
for file in "$slack_report" "$drc_report" "$route_metrics"; do
    test -f "$file" || fail "missing $file"
done

# Unconstrained corners report 1e30 and fail the range check.
slacks=$(awk '
    $1 ~ /^(slow|fast)$/ && $2 == "setup_ns" && $4 == "hold_ns" \
        && $3 ~ /^-?[0-9]+\.[0-9]+$/ && $5 ~ /^-?[0-9]+\.[0-9]+$/ \
        && $3 < 1000 && $5 < 1000 {
        seen[$1] = 1
        if (!("setup" in worst) || $3 < worst["setup"]) worst["setup"] = $3
        if (!("hold" in worst) || $5 < worst["hold"]) worst["hold"] = $5
        next
    }
    { bad = 1 }
    END {
        if (bad || !("slow" in seen) || !("fast" in seen)) exit 1
        printf "%.3f %.3f\n", worst["setup"], worst["hold"]
    }' "$slack_report") || fail "cannot read both corners from $slack_report"
read -r setup_slack hold_slack <<< "$slacks"

# An empty DRC report counts only if the router's own total agrees.
violations=$(grep -c '^violation type:' "$drc_report" || true)
router_total=$(grep -oE '"detailedroute__route__drc_errors": *[0-9]+' "$route_metrics" \
    | grep -oE '[0-9]+$' || true)
[[ "$router_total" == "$violations" ]] \
    || fail "$drc_report lists $violations violations, the router counted '${router_total}'"

echo "setup_slack_ns = $setup_slack"
echo "hold_slack_ns = $hold_slack"
echo "route_violations = $violations"
