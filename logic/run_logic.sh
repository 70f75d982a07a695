#!/usr/bin/env bash
# Controller bench in both modes and reset test, Icarus
set -euo pipefail

if [ $# -ne 2 ]; then
    echo "usage: logic/run_logic.sh RUN_PLUSARGS LV_PLUSARGS" >&2
    exit 2
fi
run_plusargs=$(realpath "$1")
lv_plusargs=$(realpath "$2")

# Paths stay relative to the project, so a patched copy simulates its own sources.
cd "$(dirname "$0")/.."
run_dir=${SIGNOFF_DIR:-build/logic}
mkdir -p "$run_dir"

kit=${PDK_ROOT:?PDK_ROOT is not set}/sky130A/libs.ref/sky130_fd_sc_hd/verilog
for file in "$kit/primitives.v" "$kit/sky130_fd_sc_hd.v" "$run_plusargs" "$lv_plusargs"; do
    if [ ! -r "$file" ]; then
        echo "missing $file" >&2
        exit 1
    fi
done
for tool in iverilog vvp; do
    command -v "$tool" > /dev/null || { echo "missing $tool" >&2; exit 1; }
done

# Plusarg files
# Every line must be a plusarg, and the file's lv_mode must be the mode it stands for, since the
# bench takes its clock period from it.
read_plusargs() {
    local file=$1 mode=$2 line found=no
    plusargs=()
    while IFS= read -r line || [ -n "$line" ]; do
        line=$(printf '%s' "$line" | tr -d '[:space:]')
        [ -z "$line" ] && continue
        if [[ ! $line =~ ^\+[a-z_]+=[-+0-9.eE]+$ ]]; then
            echo "$file: not a plusarg: $line" >&2
            exit 1
        fi
        if [[ $line =~ ^\+lv_mode= ]]; then
            if ! awk -v value="${line#+lv_mode=}" -v mode="$mode" 'BEGIN { exit !(value + 0 == mode) }'; then
                echo "$file: lv_mode is ${line#+lv_mode=}, not $mode" >&2
                exit 1
            fi
            found=yes
        fi
        plusargs+=("$line")
    done < "$file"
    if [ "$found" != yes ]; then
        echo "$file: no lv_mode" >&2
        exit 1
    fi
}

# Compile
sources=(model/ebers_model.sv rtl/ebers_ctrl.sv "$kit/primitives.v" "$kit/sky130_fd_sc_hd.v")
compile() {
    local top=$1 output=$2
    if ! iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY= -o "$output" "$top" "${sources[@]}" \
        > "$output.log" 2>&1; then
        cat "$output.log" >&2
        echo "compile of $top failed" >&2
        exit 1
    fi
}
compile logic/ebers_ctrl_bench.sv "$run_dir/bench.vvp"
compile logic/ebers_ctrl_reset.sv "$run_dir/reset.vvp"

# Run one simulation, print its lines but the figure, and leave the figure in $figure
simulate() {
    local name=$1 label=$2 image=$3 log
    shift 3
    log="$run_dir/$label.log"
    if ! timeout 600 vvp -n "$image" "$@" > "$log" 2>&1; then
        tail -20 "$log" >&2
        echo "$label run failed" >&2
        exit 1
    fi
    if [ "$(grep -cE "^$name = [0-9]+\$" "$log")" -ne 1 ]; then
        tail -20 "$log" >&2
        echo "$label: no single line '$name = N'" >&2
        exit 1
    fi
    figure=$(sed -nE "s/^$name = ([0-9]+)\$/\\1/p" "$log")
    { grep -vE "^$name = " "$log" || true; } | sed "s/^/$label: /"
}

read_plusargs "$run_plusargs" 0
simulate failures run "$run_dir/bench.vvp" "${plusargs[@]}"
run_failures=$figure

read_plusargs "$lv_plusargs" 1
simulate failures low_voltage "$run_dir/bench.vvp" "${plusargs[@]}"
lv_failures=$figure

read_plusargs "$run_plusargs" 0
simulate unknown_outputs reset "$run_dir/reset.vvp" "${plusargs[@]}"
unknown_outputs=$figure

echo "failures = $((run_failures + lv_failures))"
echo "unknown_outputs = $unknown_outputs"
