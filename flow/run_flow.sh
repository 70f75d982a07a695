#!/usr/bin/env bash
# Controller through the OpenROAD flow on sky130hd, then its sign-off timing at both corners
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
run=$(realpath -m "${SIGNOFF_DIR:-$root/build/flow}")
lib_dir=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
: "${FLOW_HOME:?FLOW_HOME is not set}"

fail() {
    echo "run_flow: $*" >&2
    exit 1
}

# Flow
# The outputs of an earlier run are cleared, as make would take them for up to date after a
# change to the configuration.
mkdir -p "$run"
cd "$run"
rm -rf logs objects reports results
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$run" \
    NUM_CORES=2 > flow.log 2>&1 || { tail -30 flow.log >&2; fail "the flow failed, see $run/flow.log"; }
results=$run/results/sky130hd/ebers_ctrl/base
reports=$run/reports/sky130hd/ebers_ctrl/base

# Routing markers, from the report and the router's own count
drc_report=$reports/5_route_drc.rpt
[ -f "$drc_report" ] || fail "no detailed-route report $drc_report"
markers=$(grep -c '^violation type' "$drc_report" || true)
counted=$(sed -n 's/^\s*"detailedroute__route__drc_errors": *\([0-9]*\),\?$/\1/p' \
    "$run/logs/sky130hd/ebers_ctrl/base/5_2_route.json")
[ -n "$counted" ] || fail "no final marker count in 5_2_route.json"
[ "$markers" -eq "$counted" ] || fail "$markers markers in the report against $counted counted"

# Timing, one corner and its mode at a time
timing() {
    FLOW_RESULTS=$results CORNER_LIB=$lib_dir/sky130_fd_sc_hd__$1.lib EBERS_MODE=$2 \
        TIMING_REPORT=$run/timing_$2.rpt \
        openroad -no_init -no_splash -exit "$root/flow/final_timing.tcl" > "$run/timing_$2.log" 2>&1 \
        || { tail -20 "$run/timing_$2.log" >&2; fail "timing at $1 failed"; }
    cat "$run/timing_$2.log"
}
figures=$(timing ss_n40C_1v44 lv; timing ff_n40C_1v95 run)

# Worst of the two corners
worst() {
    local values
    values=$(sed -n "s/^$1 = \(-\?[0-9.]*\)$/\1/p" <<< "$figures")
    [ "$(wc -l <<< "$values")" -eq 2 ] && [ -n "$values" ] || fail "$1 missing at a corner"
    sort -g <<< "$values" | head -1
}
setup=$(worst setup_slack_ns)
hold=$(worst hold_slack_ns)
derate=$(worst derate_pct)

echo "violations = $markers"
echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
echo "derate_pct = $derate"
