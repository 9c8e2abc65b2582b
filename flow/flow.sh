#!/usr/bin/env bash
#----------------------------------------------------------------------
# flow.sh  ctrl through the stock OpenROAD flow
#----------------------------------------------------------------------
set -euo pipefail
cd "$(dirname "$0")/.."
root=$PWD
out=$root/build/flow
stage=$out/results/sky130hd/ctrl/base
logs=$out/logs/sky130hd/ctrl/base

: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"
for tool in yosys openroad; do
    command -v "$tool" >/dev/null || { echo "flow: $tool is not installed" >&2; exit 1; }
done

rm -rf "$out"
mkdir -p "$out"

# The flow runs from build/flow, because its final step leaves a file in
# the working folder.
orfs() {
    (cd "$out" && make -f "$FLOW_HOME/Makefile" \
        DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$out" NUM_CORES=1 "$@")
}

#----------------------------------------------------------------------
# stock flow, synthesis to the final report
#----------------------------------------------------------------------
# The GDS is not streamed, since nothing reads it.
orfs "$logs/6_report.log" "$stage/6_final.v" > "$out/flow.log" 2>&1 \
    || { tail -n 40 "$out/flow.log" >&2; echo "flow: stock flow failed" >&2; exit 1; }
cp "$logs/5_2_route.json" "$out/ctrl.route.json"

#----------------------------------------------------------------------
# derated timing at each corner, and the routed netlist
#----------------------------------------------------------------------
slow_lib=$(orfs -s print-SLOW_LIB_FILES | sed -n 's/^SLOW_LIB_FILES: //p')
fast_lib=$(orfs -s print-FAST_LIB_FILES | sed -n 's/^FAST_LIB_FILES: //p')
[ -f "$slow_lib" ] && [ -f "$fast_lib" ] || { echo "flow: corner libraries not found" >&2; exit 1; }

cat > "$out/corner_sta.tcl" <<TCL
read_db $stage/6_final.odb
define_corners slow fast
read_liberty -corner slow $slow_lib
read_liberty -corner fast $fast_lib
read_sdc $root/flow/ctrl.sdc
read_spef $stage/6_final.spef
set_propagated_clock [all_clocks]

foreach corner {slow fast} {
    set scene [sta::find_scene \$corner]
    puts "corner \$corner setup_slack_ns [sta::format_time [sta::worst_slack_scene \$scene max] 4]"
    puts "corner \$corner hold_slack_ns [sta::format_time [sta::worst_slack_scene \$scene min] 4]"
    report_checks -scenes \$corner -path_delay min_max -format full_clock_expanded -fields {slew cap} -digits 3
}

set spare {}
foreach lib [[ord::get_db] getLibs] {
    foreach master [\$lib getMasters] {
        if {[string match {*__fill_*} [\$master getName]] || [string match {*__tapvpwrvgnd_*} [\$master getName]]} {
            lappend spare [\$master getName]
        }
    }
}
write_verilog -include_pwr_gnd -remove_cells \$spare $out/ctrl.routed.v
TCL
openroad -no_init -no_splash -threads 1 -exit "$out/corner_sta.tcl" > "$out/ctrl.timing.rpt" 2>&1 \
    || { tail -n 40 "$out/ctrl.timing.rpt" >&2; echo "flow: timing failed" >&2; exit 1; }

# OpenROAD writes the port force bare, which Verilog reads as its keyword,
# so the netlist gets the escaped name that the RTL uses.
sed -i 's/\([(, ]\)force\([,;) ]\)/\1\\force \2/g' "$out/ctrl.routed.v"
grep -q '^ output \\force ;$' "$out/ctrl.routed.v" || { echo "flow: force port not found in the netlist" >&2; exit 1; }
echo "flow: routed netlist $out/ctrl.routed.v"
