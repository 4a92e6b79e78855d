#!/usr/bin/env bash
# Wake correlator flow

set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=$root/build/flow
results=$work/results/ihp-sg13g2/wake_correlator/base
reports=$work/reports/ihp-sg13g2/wake_correlator/base
figures=$work/figures
export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
platform=$FLOW_HOME/platforms/ihp-sg13g2

fail() {
  echo "run.sh: $*" >&2
  exit 1
}

show_log() {
  tail -n 30 "$1" >&2
  fail "$2, see $1"
}

# Check the tools
for tool in make yosys openroad iverilog vvp klayout; do
  command -v "$tool" >/dev/null || fail "$tool is not installed"
done

# Start from an empty run folder
rm -rf "$work"
mkdir -p "$figures"

# Run the stock flow from RTL to GDS, one thread
echo "run.sh: flow from RTL to GDS in $work"
(cd "$work" && make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" finish) \
  >"$work/flow.log" 2>&1 || show_log "$work/flow.log" "the flow failed"

# Run one openroad session of figures.tcl
figures_of() {
  local task=$1 corner=$2 liberty=$3 log=$figures/$1_$2.log
  echo "run.sh: $task at $corner"
  FIGURES_TASK=$task FIGURES_CORNER=$corner FIGURES_LIBERTY=$liberty FIGURES_RESULTS=$results \
    FIGURES_WORK=$figures FIGURES_SDC=$root/flow/wake_correlator.sdc \
    openroad -no_init -threads 1 -exit "$root/flow/figures.tcl" >"$log" 2>&1 \
    || show_log "$log" "figures.tcl $task failed"
  grep -q '^Error' "$log" && show_log "$log" "figures.tcl $task reported an error"
  sed -n 's/^figure //p' "$log" >>"$figures/figures.txt"
}

# Time each corner with its own library
figures_of timing slow slow_1p08V_125C
figures_of timing fast fast_1p32V_m40C
figures_of area typ typ_1p20V_25C

# Count the detailed router's violations
test -f "$reports/5_route_drc.rpt" || fail "$reports/5_route_drc.rpt is missing"
echo "route_drc_violations = $(grep -c 'violation type' "$reports/5_route_drc.rpt" || true)" >>"$figures/figures.txt"

# Run KLayout DRC on the GDS
# Density rules are left out: they apply to the chip after fill, not to a block.
echo "run.sh: KLayout DRC"
klayout -zz -rd in_gds="$results/6_final.gds" -rd report_file="$figures/drc.lyrdb" \
  -rd densityRules=false -rd threads=1 -r "$platform/drc/sg13g2_minimal.lydrc" \
  >"$figures/drc.log" 2>&1 || show_log "$figures/drc.log" "KLayout DRC failed"
drc=$(sed -n 's/^Number of DRC errors: \([0-9]*\)$/\1/p' "$figures/drc.log")
test -n "$drc" || show_log "$figures/drc.log" "KLayout DRC printed no count"
echo "klayout_drc_violations = $drc" >>"$figures/figures.txt"

# Simulate the idle stream on the final netlist with its typical delays
# Icarus's SDF reader takes neither conditional delays nor a header without typical values, and
# ignores timing checks, so those entries are dropped and the time scale is spaced.
figures_of sdf typ typ_1p20V_25C
awk '
  /^ *\((VOLTAGE|PROCESS|TEMPERATURE) / { next }
  /^ *\((COND|TIMINGCHECK)/ { skipping = 1; depth = 0 }
  skipping { depth += gsub(/\(/, "(") - gsub(/\)/, ")"); if (depth <= 0) skipping = 0; next }
  { sub(/\(TIMESCALE 1ns\)/, "(TIMESCALE 1 ns)"); print }
' "$figures/final.sdf" >"$figures/final_icarus.sdf"
echo "run.sh: idle stream simulation"
iverilog -g2012 -gspecify -ginterconnect \
  -DSDF_FILE="\"$figures/final_icarus.sdf\"" -DVCD_FILE="\"$figures/idle.vcd\"" \
  -o "$figures/idle.vvp" "$root/flow/idle_tb.v" "$results/6_final.v" "$platform/verilog/sg13g2_stdcell.v" \
  >"$figures/iverilog.log" 2>&1 || show_log "$figures/iverilog.log" "iverilog failed"
vvp -n "$figures/idle.vvp" >"$figures/vvp.log" 2>&1 || show_log "$figures/vvp.log" "the idle simulation failed"
grep -q 'SDF ERROR\|FATAL' "$figures/vvp.log" && show_log "$figures/vvp.log" "the idle simulation reported an error"
grep '^idle_tb:' "$figures/vvp.log" || show_log "$figures/vvp.log" "the idle simulation printed no summary"

# Report power at typical with the simulated activity
figures_of power typ typ_1p20V_25C

# Print every figure, once each
echo "run.sh: figures"
status=0
for name in \
  setup_slack_slow_ns hold_slack_slow_ns gating_setup_slack_slow_ns gating_hold_slack_slow_ns electrical_violations_slow \
  setup_slack_fast_ns hold_slack_fast_ns gating_setup_slack_fast_ns gating_hold_slack_fast_ns electrical_violations_fast \
  route_drc_violations klayout_drc_violations stdcell_area_um2 core_area_um2 die_area_um2 \
  power_total_uw power_clock_uw power_sequential_uw power_combinational_uw power_leakage_uw; do
  if [ "$(grep -cE "^$name = -?[0-9]+(\.[0-9]+)?$" "$figures/figures.txt")" != 1 ]; then
    echo "run.sh: $name was not measured exactly once" >&2
    status=1
  fi
done
cat "$figures/figures.txt"
exit $status
