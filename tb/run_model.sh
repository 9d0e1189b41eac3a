#!/usr/bin/env bash
# Test of the register file view, rtl/regfile_model.sv, in Icarus
#
# Run from the project root. Prints one line a check, then "failures = N", and
# exits non-zero when the test does not compile, the simulation fails or it
# gives no result.

set -u

work=${SIGNOFF_DIR:-build/tb}

mkdir -p "$work" || exit 1

if ! iverilog -g2012 -s tb_regfile_model -o "$work/tb_regfile_model.vvp" \
    rtl/regfile_model.sv tb/tb_regfile_model.sv > "$work/model_compile.log" 2>&1; then
  cat "$work/model_compile.log" >&2
  echo "run_model: the test does not compile" >&2
  exit 1
fi

log="$work/model.log"
if ! vvp -n "$work/tb_regfile_model.vvp" < /dev/null > "$log" 2>&1; then
  echo "run_model: the simulation failed, see $log" >&2
  exit 1
fi

failures=$(sed -n 's/^failures = \([0-9][0-9]*\)$/\1/p' "$log" | tail -n 1)
if [ -z "$failures" ]; then
  echo "run_model: the test gave no result, see $log" >&2
  exit 1
fi

grep '^check ' "$log"
echo "failures = $failures"
