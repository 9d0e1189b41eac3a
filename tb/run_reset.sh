#!/usr/bin/env bash
# Reset test of rf_bist in Icarus, with TM low and with TM high
#
# Run from the project root. Prints "unknown_outputs = N", the output bits of
# rf_bist that are X or Z summed over the sample points of both runs, and exits
# non-zero when the test does not compile, a simulation fails or a run gives no
# result.

set -u

work=${SIGNOFF_DIR:-build/tb}
kit=${PDK_ROOT:-/opt/pdk}/sky130A/libs.ref/sky130_fd_sc_hd/verilog

mkdir -p "$work" || exit 1

if ! iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -s tb_reset -o "$work/tb_reset.vvp" \
    "$kit/primitives.v" "$kit/sky130_fd_sc_hd.v" rtl/rf_bist.sv tb/tb_reset.sv \
    > "$work/reset_compile.log" 2>&1; then
  cat "$work/reset_compile.log" >&2
  echo "run_reset: the test does not compile" >&2
  exit 1
fi

total=0
for tm in 0 1; do
  log="$work/reset_tm$tm.log"
  if ! vvp -n "$work/tb_reset.vvp" "+tm=$tm" < /dev/null > "$log" 2>&1; then
    echo "run_reset: the simulation with TM $tm failed, see $log" >&2
    exit 1
  fi
  unknown=$(sed -n 's/^result unknown=\([0-9][0-9]*\)$/\1/p' "$log" | tail -n 1)
  if [ -z "$unknown" ]; then
    echo "run_reset: the run with TM $tm gave no result, see $log" >&2
    exit 1
  fi
  grep '^tm ' "$log"
  total=$((total + unknown))
done

echo "unknown_outputs = $total"
