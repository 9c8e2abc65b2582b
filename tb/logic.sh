#!/usr/bin/env bash
#----------------------------------------------------------------------
# logic.sh  ctrl bench around the model, and reset test
#----------------------------------------------------------------------
set -euo pipefail
cd "$(dirname "$0")/.."
work=${SIGNOFF_DIR:-build/logic}
model=${1:-model/boost_model.sv}
mkdir -p "$work"

command -v iverilog >/dev/null || { echo "logic: iverilog is not installed" >&2; exit 1; }
[ -f "$model" ] || { echo "logic: no model $model" >&2; exit 1; }

# A $finish anywhere ends vvp with exit status 0, so each run must also
# end on its own figure line.
run() {
    local name=$1 figure=$2
    shift 2
    iverilog -g2012 -Wall -o "$work/$name.vvp" -s "$name" "$@"
    vvp -n "$work/$name.vvp" | tee "$work/$name.log"
    grep -Eq "^$figure = [0-9]+$" "$work/$name.log" \
        || { echo "logic: $name ended without $figure" >&2; exit 1; }
}

#----------------------------------------------------------------------
# self-checking bench around the model
#----------------------------------------------------------------------
run ctrl_tb failures rtl/ctrl.sv "$model" tb/ctrl_tb.sv

#----------------------------------------------------------------------
# reset test
#----------------------------------------------------------------------
run ctrl_reset_tb reset_unknowns rtl/ctrl.sv tb/ctrl_reset_tb.sv
