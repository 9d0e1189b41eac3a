#!/usr/bin/env bash
# rf_bist through OpenROAD-flow-scripts, from the project's root: bash flow/run.sh
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
cd "$root"
: "${FLOW_HOME:?FLOW_HOME must name the flow folder of OpenROAD-flow-scripts}"
: "${PDK_ROOT:?PDK_ROOT must name the folder that holds sky130A}"

fail() { echo "flow/run.sh: $*" >&2; exit 1; }

# Work folder
if [ -n "${SIGNOFF_DIR:-}" ]; then
  mkdir -p "$SIGNOFF_DIR"
  work=$(cd "$SIGNOFF_DIR" && pwd)/flow
else
  work=$root/build/flow/run
fi
flow_home=$(cd "$FLOW_HOME" && pwd)
case "$work/" in
  "$flow_home"/*) fail "work folder $work lies inside FLOW_HOME" ;;
  "$root"/build/*) ;;
  "$root"/*) fail "work folder $work lies in the project's tracked tree" ;;
esac

# Half the cores and at most four, as the machine is shared
jobs=$(( $(nproc) / 2 ))
[ "$jobs" -lt 1 ] && jobs=1
[ "$jobs" -gt 4 ] && jobs=4

rm -rf "$work"
mkdir -p "$work"
start=$(date +%s)

# Flow, run from the work folder, where the tools drop their stray files
(cd "$work" && make -f "$flow_home/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
  WORK_HOME="$work" NUM_CORES="$jobs" finish) > "$work/flow.log" 2>&1 \
  || fail "the flow failed, see $work/flow.log"

# Figures
export RESULTS_DIR=$work/results/sky130hd/rf_bist/base
export REPORTS_DIR=$work/reports/sky130hd/rf_bist/base
export BIST_SDC_FILE=$root/flow/constraint.sdc
logs=$work/logs/sky130hd/rf_bist/base
(cd "$work" && openroad -exit -no_init -no_splash -threads "$jobs" "$root/flow/timing.tcl") \
  > "$work/timing.log" 2>&1 || fail "timing failed, see $work/timing.log"
(cd "$work" && openroad -exit -no_init -no_splash -threads "$jobs" "$root/flow/power.tcl") \
  > "$work/power.log" 2>&1 || fail "power failed, see $work/power.log"

number='-?[0-9]+(\.[0-9]+)?'
figure() {
  local line
  line=$(grep -E "^$1 = $number\$" "$2" | tail -n 1) || fail "no $1 in $2"
  echo "$line"
}
[ -f "$REPORTS_DIR/5_route_drc.rpt" ] || fail "no detailed-route DRC report"
violations=$(grep -oE '"detailedroute__route__drc_errors": *[0-9]+' "$logs/5_2_route.json" \
  | grep -oE '[0-9]+$') || fail "no detailed-route violation count in $logs/5_2_route.json"

figure setup_slack_ns "$REPORTS_DIR/bist_timing.rpt"
figure hold_slack_ns "$REPORTS_DIR/bist_timing.rpt"
echo "route_violations = $violations"
figure gated_power_mw "$REPORTS_DIR/bist_power.rpt"
figure bist_own_power_mw "$REPORTS_DIR/bist_power.rpt"
echo "flow/run.sh: done in $(( $(date +%s) - start )) s, work folder $work" >&2
