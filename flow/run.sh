#!/usr/bin/env bash
# chusplit_logic through the stock OpenROAD flow, then its routed figures
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
flow=$root/flow
work=$root/build/flow
logs=$work/logs
out=$work/final
threads=${FLOW_THREADS:-1}
cd "$root"

source "$flow/figures.sh"

[[ $threads =~ ^[12]$ ]] || fail "FLOW_THREADS must be 1 or 2"

# Runs a step with its output in a log, and shows the log's end if it fails
step() {
  local name=$1
  shift
  if ! "$@" > "$logs/$name.log" 2>&1; then
    tail -n 30 "$logs/$name.log" >&2
    fail "step $name failed (log in build/flow/logs/$name.log)"
  fi
}

# Tools and kit
for tool in make yosys openroad sta iverilog vvp awk; do
  command -v "$tool" > /dev/null || fail "$tool is not installed"
done
[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || fail "FLOW_HOME does not hold the stock flow"
[ -n "${PDK_ROOT:-}" ] || fail "PDK_ROOT is not set"
rules=$PDK_ROOT/sky130A/libs.tech/openlane
models=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog

# Nested makes must not inherit the caller's flags or variables
unset MAKEFLAGS MFLAGS MAKELEVEL MAKEOVERRIDES

# File list of rtl/rtl.mk, package first, and the corner libraries of config.mk
read -r -a sources <<< "$(make -s --no-print-directory -C "$root" -f rtl/rtl.mk -f flow/flow.mk flow-sources)"
[ "${#sources[@]}" -gt 0 ] || fail "rtl/rtl.mk lists no RTL_SOURCES"
rtl=()
for source in "${sources[@]}"; do
  [ -f "$root/$source" ] || fail "$source is missing"
  rtl+=("$root/$source")
done
library() {
  make -s --no-print-directory -f "$flow/config.mk" -f - print <<< "print: ; @echo \$($1)"
}
slow_lib=$(library SLOW_LIB_FILES)
fast_lib=$(library FAST_LIB_FILES)
typical_lib=$(library CHUSPLIT_POWER_LIB)
for lib in "$slow_lib" "$fast_lib" "$typical_lib"; do
  [ -f "$lib" ] || fail "Liberty file '$lib' is missing"
done

rm -rf "$work/orfs" "$logs" "$out"
mkdir -p "$logs" "$out"

# Stock flow, synthesis to detailed route
step orfs make -C "$FLOW_HOME" DESIGN_CONFIG="$flow/config.mk" WORK_HOME="$work/orfs" \
  NUM_CORES="$threads" CHUSPLIT_RTL="${rtl[*]}" route
results=$work/orfs/results/sky130hd/chusplit_logic/base
reports=$work/orfs/reports/sky130hd/chusplit_logic/base
[ -f "$results/5_route.odb" ] || fail "the flow wrote no 5_route.odb"

# Detailed-route violations, one 'violation type' record each
drc=$(route_violations "$reports/5_route_drc.rpt" "$work/orfs/logs/sky130hd/chusplit_logic/base/5_2_route.log")

# Antennas, cell area, parasitics, netlist
step extract env FLOW_ODB="$results/5_route.odb" FLOW_OUT="$out" \
  FLOW_RCX_MAX="$rules/rules.openrcx.sky130A.max.calibre" \
  FLOW_RCX_MIN="$rules/rules.openrcx.sky130A.min.calibre" \
  FLOW_RCX_NOM="$rules/rules.openrcx.sky130A.nom.calibre" \
  openroad -no_init -threads "$threads" -exit "$flow/extract.tcl"
antenna=$(figure antenna_nets "$out/physical.txt")
area=$(figure cell_area_um2 "$out/physical.txt")

# Slack, each corner alone: slow with the largest RC, fast with the smallest
for corner in slow fast; do
  if [ $corner = slow ]; then lib=$slow_lib spef=max; else lib=$fast_lib spef=min; fi
  step "timing_$corner" env FLOW_CORNER=$corner FLOW_LIB="$lib" FLOW_NETLIST="$out/netlist.v" \
    FLOW_SPEF="$out/$spef.spef" FLOW_SDC="$flow/constraint.sdc" FLOW_OUT="$out" \
    sta -no_init -exit "$flow/timing.tcl"
done
setup=$(worst setup_slack_ns "$logs/timing_slow.log" "$logs/timing_fast.log")
hold=$(worst hold_slack_ns "$logs/timing_slow.log" "$logs/timing_fast.log")

# Gate-level simulation of the routed netlist, for the activity
step simulate-build iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -I "$out" -o "$out/activity.vvp" \
  -s activity_tb "$models/primitives.v" "$models/sky130_fd_sc_hd.v" "${rtl[0]}" "$out/netlist.v" \
  "$flow/activity_tb.sv"
(cd "$out" && step simulate vvp -n activity.vvp)
[ -s "$out/activity.vcd" ] || fail "the simulation wrote no activity.vcd"
conflicts=$(figure drive_conflicts "$logs/simulate.log")
misses=$(figure code_misses "$logs/simulate.log")

# Power at typical
step power env FLOW_LIB="$typical_lib" FLOW_NETLIST="$out/netlist.v" FLOW_SPEF="$out/nom.spef" \
  FLOW_SDC="$flow/constraint.sdc" FLOW_VCD="$out/activity.vcd" FLOW_OUT="$out" \
  sta -no_init -exit "$flow/power.tcl"
power=$(figure logic_power_uw "$logs/power.log")

# CPU time of every step, from the shell's own count of its children
times > "$logs/times.txt"
minutes=$(awk 'NR == 2 {
  for (i = 1; i <= 2; i++) { split($i, part, "m"); sub("s", "", part[2]); total += part[1] * 60 + part[2] }
  printf "%.1f", total / 60 }' "$logs/times.txt")
echo "flow/run.sh: CPU time of the steps ${minutes} min" >&2

echo "violations = $((drc + antenna))"
echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
echo "logic_power_uw = $power"
echo "logic_area_um2 = $area"

# The power figure needs a netlist that converts
if [ "$conflicts" != 0 ] || [ "$misses" != 0 ]; then
  fail "the routed netlist does not convert in simulation: $conflicts drive conflicts, $misses codes off their input (build/flow/logs/simulate.log)"
fi
