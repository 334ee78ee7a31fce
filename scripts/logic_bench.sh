#!/usr/bin/env bash
# Logic bench: the sequencer's self-checking testbench around the channel model, and
# the reset test, both in Icarus with the model's typical parameters.
set -euo pipefail

root=$(pwd)
work=${SIGNOFF_DIR:-$root/build/logic}
mkdir -p "$work"
args=$(grep -v '^#' "$root/model/typical.args")
sources=("$root/rtl/haibdi_seq.sv" "$root/model/haibdi_model.sv")

run() {
    local top=$1 figure=$2
    iverilog -g2012 -s "$top" -o "$work/$top.vvp" "${sources[@]}" "$root/benches/$top.sv"
    # shellcheck disable=SC2086
    (cd "$work" && vvp -n "$top.vvp" $args) > "$work/$top.log" 2>&1 || {
        tail -20 "$work/$top.log"
        echo "logic bench: $top did not finish" >&2
        exit 1
    }
    grep -E "^(FAIL|unknown output)" "$work/$top.log" | head -40 || true
    grep -E "^$figure = [0-9]+$" "$work/$top.log" || {
        echo "logic bench: $top printed no $figure" >&2
        exit 1
    }
}

run logic_tb failures
run reset_tb unknown_outputs
