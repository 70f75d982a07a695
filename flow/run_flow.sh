#!/usr/bin/env bash
# Controller through the OpenROAD flow on sky130hd, or its sign-off timing at both corners
#   run_flow.sh build DIR    route the controller in DIR and write its SPICE netlist beside it
#   run_flow.sh time DIR     markers and slack of the routed controller in DIR
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
lib_dir=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
: "${FLOW_HOME:?FLOW_HOME is not set}"

fail() {
    echo "run_flow: $*" >&2
    exit 1
}

[ $# -eq 2 ] || fail "usage: run_flow.sh build|time DIR"
mode=$1
run=$(realpath -m "$2")
results=$run/results/sky130hd/ebers_ctrl/base
reports=$run/reports/sky130hd/ebers_ctrl/base

# Die and pins from the drawn column and control driver
# Rows are 2.72 um and the core keeps one row and two sites clear of each edge.
rows=12
build() {
    local column=$root/build/layout/ebers_column.gds driver=$root/build/layout/ebers_control_driver.gds
    local ports width height
    [ -f "$column" ] && [ -f "$driver" ] || fail "no column or control driver layout in build/layout"
    ports=$("${PYTHON_EXE:?PYTHON_EXE is not set}" "$root/tools/block_ports.py" "$column" "$driver") \
        || fail "cannot read the blocks' ports"
    set -a
    eval "$ports"
    set +a
    width=$(awk -v pitch="$EBERS_COLUMN_PITCH" 'BEGIN { printf "%.3f", 16 * pitch }')
    height=$(awk -v rows=$rows 'BEGIN { printf "%.2f", (rows + 2) * 2.72 }')
    export DIE_AREA="0 0 $width $height"
    export CORE_AREA="0.92 2.72 $(awk -v w="$width" 'BEGIN { printf "%.3f", w - 0.92 }') $(awk -v h="$height" 'BEGIN { printf "%.2f", h - 2.72 }')"

    # The outputs of an earlier run are cleared, as make would take them for up to date
    # after a change to the configuration.
    mkdir -p "$run"
    cd "$run"
    rm -rf logs objects reports results
    make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$run" \
        NUM_CORES=2 > flow.log 2>&1 || { tail -30 flow.log >&2; fail "the flow failed, see $run/flow.log"; }
    [ -f "$results/6_final.v" ] || fail "no final netlist in $results"

    # SPICE netlist of the routed cells, by pin name in the kit's order, ports in the RTL's order
    local liberty=$lib_dir/sky130_fd_sc_hd__tt_025C_1v80.lib
    yosys -q -p "read_liberty -lib $liberty; read_verilog $results/6_final.v; \
        hierarchy -check -top ebers_ctrl; write_json $run/ebers_ctrl.json" \
        > "$run/netlist.log" 2>&1 || { cat "$run/netlist.log" >&2; fail "yosys cannot read the final netlist"; }
    yosys -q -p "read_liberty -lib $liberty; read_verilog -sv $root/rtl/ebers_ctrl.sv; \
        hierarchy -check -top ebers_ctrl; proc; write_json $run/ebers_ctrl_ports.json" \
        > "$run/ports.log" 2>&1 || { cat "$run/ports.log" >&2; fail "yosys cannot read the RTL"; }
    tclsh "$root/tools/ctrl_netlist.tcl" "$run/ebers_ctrl.json" "$run/ebers_ctrl.spice" "$run/ebers_ctrl_ports.json"

}

time_flow() {
    # Every kit cell of the routed netlist must be listed for extraction in the macro's
    # configuration, or signoff would simulate it from its schematic.
    local cell
    [ -f "$run/ebers_ctrl.spice" ] || fail "no netlist $run/ebers_ctrl.spice"
    for cell in $(awk '/^x/ { print $NF }' "$run/ebers_ctrl.spice" | sort -u); do
        grep -q "^name = \"$cell\"" "$root/signoff/ebers.toml" \
            || fail "$cell is in the routed netlist but has no [[cell]] entry in signoff/ebers.toml"
    done

    # Routing markers, from the report and the router's own count
    local drc_report=$reports/5_route_drc.rpt markers counted figures setup hold derate
    [ -f "$drc_report" ] || fail "no detailed-route report $drc_report"
    markers=$(grep -c '^violation type' "$drc_report" || true)
    counted=$(sed -n 's/^\s*"detailedroute__route__drc_errors": *\([0-9]*\),\?$/\1/p' \
        "$run/logs/sky130hd/ebers_ctrl/base/5_2_route.json")
    [ -n "$counted" ] || fail "no final marker count in 5_2_route.json"
    [ "$markers" -eq "$counted" ] || fail "$markers markers in the report against $counted counted"

    # Timing, one corner and its mode at a time
    timing() {
        FLOW_RESULTS=$results CORNER_LIB=$lib_dir/sky130_fd_sc_hd__$1.lib EBERS_MODE=$2 \
            TIMING_REPORT=$out/timing_$2.rpt \
            openroad -no_init -no_splash -exit "$root/flow/final_timing.tcl" > "$out/timing_$2.log" 2>&1 \
            || { tail -20 "$out/timing_$2.log" >&2; fail "timing at $1 failed"; }
        cat "$out/timing_$2.log"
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
}

case $mode in
    build) build ;;
    time)
        [ -d "$results" ] || fail "no routed controller in $run; make controller builds it"
        out=$(realpath -m "${SIGNOFF_DIR:-$run}")
        mkdir -p "$out"
        time_flow
        ;;
    *) fail "usage: run_flow.sh build|time DIR" ;;
esac
