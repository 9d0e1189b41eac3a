#!/usr/bin/env bash
# BIST RTL bench, every case of tests/cases/bist_faults.txt
#
# Run from the project root. Prints one line a case, then "failures = N", and
# exits non-zero when the bench does not compile, a simulation fails or a case
# gives no result.

set -u

work=${SIGNOFF_DIR:-build/tb}
cases=tests/cases/bist_faults.txt
kit=${PDK_ROOT:-/opt/pdk}/sky130A/libs.ref/sky130_fd_sc_hd/verilog

mkdir -p "$work" || exit 1

# Compile, with the kit's model of the clock gate
if ! iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -DWELKIN_REGFILE_MODEL -s tb_welkin \
    -o "$work/tb_welkin.vvp" "$kit/primitives.v" "$kit/sky130_fd_sc_hd.v" \
    rtl/rf_bist.sv rtl/welkin_regfile.sv rtl/regfile_model.sv \
    tb/regfile_faults.sv tb/tb_welkin.sv \
    > "$work/compile.log" 2>&1; then
  cat "$work/compile.log" >&2
  echo "run_rtl: the bench does not compile" >&2
  exit 1
fi

failures=0
broken=0
count=0

while read -r name expect plusargs; do
  case $name in
    '' | '#'*) continue ;;
  esac
  count=$((count + 1))
  log="$work/bist_$name.log"
  read -r -a args <<< "$plusargs"

  if ! vvp -n "$work/tb_welkin.vvp" "${args[@]}" < /dev/null > "$log" 2>&1; then
    echo "run_rtl: the simulation of $name failed, see $log" >&2
    broken=1
  fi

  result=$(grep '^result ' "$log" | tail -n 1)
  if [ -z "$result" ]; then
    echo "run_rtl: $name gave no result, see $log" >&2
    printf '%-18s done -  fail -  address -   expected %-8s miss\n' "$name" "$expect"
    failures=$((failures + 1))
    broken=1
    continue
  fi

  done_bit=$(sed -n 's/.* done=\([^ ]*\).*/\1/p' <<< "$result")
  fail_bit=$(sed -n 's/.* fail=\([^ ]*\).*/\1/p' <<< "$result")
  address=$(sed -n 's/.* address=\([^ ]*\).*/\1/p' <<< "$result")
  protocol=$(sed -n 's/.* protocol_errors=\([^ ]*\).*/\1/p' <<< "$result")

  case $expect in
    none)    [ "$done_bit" = 1 ] && [ "$fail_bit" = 0 ] ;;
    stopped) [ "$done_bit" = 0 ] && [ "$fail_bit" = 0 ] ;;
    *)       [ "$done_bit" = 1 ] && [ "$fail_bit" = 1 ] && [ "$address" = "$expect" ] ;;
  esac
  matched=$?
  if [ "$protocol" != 0 ]; then
    echo "run_rtl: $name broke the pin protocol ($protocol errors), see $log" >&2
    matched=1
  fi

  if [ $matched -eq 0 ]; then
    verdict=pass
  else
    verdict=miss
    failures=$((failures + 1))
  fi
  printf '%-18s done %s  fail %s  address %-2s  expected %-8s %s\n' \
    "$name" "$done_bit" "$fail_bit" "$address" "$expect" "$verdict"
done < "$cases"

if [ $count -eq 0 ]; then
  echo "run_rtl: no cases in $cases" >&2
  exit 1
fi

echo "failures = $failures"
[ $broken -eq 0 ]
