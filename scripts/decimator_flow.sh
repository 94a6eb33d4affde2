#!/usr/bin/env bash
# Decimator place and route
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
design_dir=$root/flow/decimator
rtl=${DECIMATOR_RTL:-$root/rtl/decimator.sv}
work=${SIGNOFF_DIR:-$root/build/decimator_flow}/orfs
cores=2

fail() {
  echo "decimator_flow: $*" >&2
  exit 1
}

# Check the tools and inputs
[[ -n ${FLOW_HOME:-} && -f $FLOW_HOME/Makefile ]] || fail "FLOW_HOME does not point at the ORFS flow"
[[ -n ${PDK_ROOT:-} ]] || fail "PDK_ROOT is not set"
command -v openroad >/dev/null || fail "openroad is not on the PATH"
[[ -f $rtl ]] || fail "no RTL at $rtl"
liberty_dir=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
declare -A liberty=(
  [slow]=$liberty_dir/sky130_fd_sc_hd__ss_n40C_1v60.lib
  [fast]=$liberty_dir/sky130_fd_sc_hd__ff_n40C_1v95.lib
)
for corner in slow fast; do
  [[ -f ${liberty[$corner]} ]] || fail "no Liberty at ${liberty[$corner]}"
done

# Start from an empty work folder
rm -rf "$work"
mkdir -p "$work"
flow_log=$work/flow.log
results=$work/results/sky130hd/decimator/base
logs=$work/logs/sky130hd/decimator/base
echo "decimator_flow: RTL $rtl"
echo "decimator_flow: work in $work"

# Run the stock flow step by step
orfs=(make -C "$FLOW_HOME" DESIGN_CONFIG="$design_dir/config.mk" WORK_HOME="$work"
  NUM_CORES=$cores DECIMATOR_RTL="$rtl")
for step in synth floorplan place cts route finish; do
  echo "decimator_flow: $step"
  if ! "${orfs[@]}" "$step" >>"$flow_log" 2>&1; then
    tail -n 30 "$flow_log" >&2
    fail "ORFS step $step failed (log in $flow_log)"
  fi
done
for file in 6_final.odb 6_final.spef 6_final.gds; do
  [[ -s $results/$file ]] || fail "the flow left no $file"
done

# Read the router's last violation count
route_log=$logs/5_2_route.log
[[ -s $route_log ]] || fail "no detailed routing log at $route_log"
violations=$(sed -n 's/.*Number of violations = \([0-9][0-9]*\).*/\1/p' "$route_log" | tail -n 1)
[[ $violations =~ ^[0-9]+$ ]] || fail "no violation count in $route_log"

# Time each corner in its own session
declare -A setup hold
for corner in slow fast; do
  echo "decimator_flow: timing at the $corner corner"
  sta_log=$work/sta_$corner.log
  if ! STA_LIBERTY=${liberty[$corner]} STA_ODB=$results/6_final.odb STA_SDC=$design_dir/constraint.sdc \
    STA_SPEF=$results/6_final.spef STA_REPORT=$work/timing_$corner.rpt \
    openroad -exit -no_init -no_splash -threads $cores "$design_dir/corner_sta.tcl" >"$sta_log" 2>&1; then
    tail -n 20 "$sta_log" >&2
    fail "timing at the $corner corner failed (log in $sta_log)"
  fi
  setup[$corner]=$(sed -n 's/^setup_slack_ns = //p' "$sta_log")
  hold[$corner]=$(sed -n 's/^hold_slack_ns = //p' "$sta_log")
  for value in "${setup[$corner]}" "${hold[$corner]}"; do
    [[ $value =~ ^-?[0-9]+\.[0-9]+$ ]] || fail "no slack read from $sta_log"
  done
done

# Figures
echo "setup_slack_slow_ns = ${setup[slow]}"
echo "hold_slack_slow_ns = ${hold[slow]}"
echo "setup_slack_fast_ns = ${setup[fast]}"
echo "hold_slack_fast_ns = ${hold[fast]}"
echo "route_violations = $violations"
