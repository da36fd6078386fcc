#!/usr/bin/env bash
# lna_ctrl OpenROAD flow

set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
variant=base
design=ihp-sg13g2/lna_ctrl/$variant
slack_file=$work/results/$design/lna_ctrl_slack.txt
flow_log=$work/flow.log

fail() {
    echo "flow: $*" >&2
    exit 1
}

# Check the tools
[ -n "${FLOW_HOME:-}" ] || fail "FLOW_HOME is not set"
[ -f "$FLOW_HOME/Makefile" ] || fail "no ORFS Makefile in $FLOW_HOME"
for tool in make openroad yosys klayout; do
    command -v "$tool" >/dev/null || fail "$tool is not on PATH"
done

# Start from empty results, so that nothing of an earlier run is read
for folder in logs objects reports results; do
    rm -rf "${work:?}/$folder/$design"
done
mkdir -p "$work"

# Run ORFS to the final report
echo "flow: running ORFS on lna_ctrl in $work (log $flow_log)" >&2
start=$(date +%s)
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" FLOW_VARIANT=$variant \
        NUM_CORES=2 LNA_CTRL_SLACK_FILE="$slack_file" finish >"$flow_log" 2>&1; then
    tail -n 40 "$flow_log" >&2
    fail "ORFS stopped, see $flow_log"
fi
echo "flow: ORFS took $(( $(date +%s) - start )) s" >&2

# Read the worst slack over both corners
[ -s "$slack_file" ] || fail "no slack file $slack_file"
read_slack() {
    awk -v check="$1" '
        $1 == check && NF == 3 && $3 ~ /^-?[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?$/ {
            count++
            if (worst == "" || $3 + 0 < worst) worst = $3 + 0
        }
        END {
            if (count != 2) exit 1
            printf "%.4f\n", worst
        }' "$slack_file"
}
setup=$(read_slack setup) || fail "setup slack of both corners not found in $slack_file"
hold=$(read_slack hold) || fail "hold slack of both corners not found in $slack_file"
grep -v '^#' "$slack_file" | sed 's/^/flow: slack /' >&2

# Read the violations the detailed router left
route_log=$work/logs/$design/5_2_route.log
route_report=$work/reports/$design/5_route_drc.rpt
[ -f "$route_log" ] || fail "no detailed routing log $route_log"
[ -f "$route_report" ] || fail "no detailed routing report $route_report"
logged=$(sed -n 's/.*Number of violations = \([0-9][0-9]*\)\.\{0,1\}$/\1/p' "$route_log" | tail -n 1)
[ -n "$logged" ] || fail "no violation count in $route_log"
reported=$(grep -cE '^[[:space:]]*violation type' "$route_report" || true)
[ "$logged" -eq "$reported" ] || fail "the router logged $logged violations and reported $reported"

echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
echo "route_violations = $reported"
