#!/usr/bin/env bash
# Lint the calibration logic with Verilator and run its Icarus testbench.
set -u

here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../.." && pwd)
work=${LOGIC_WORK:-$root/build/logic}
expected=11

for tool in iverilog vvp verilator; do
  if ! command -v "$tool" >/dev/null 2>&1; then
    echo "not ok simulator_present ($tool missing)"
    exit 2
  fi
done

mkdir -p "$work"
sources=("$root/rtl/dartune_cal.sv" "$root/rtl/dartune_cal_cosim.sv")

# The cosim shell is the top that d_cosim loads, so lint it as Verilator builds it.
if verilator --lint-only -Wall -Wno-DECLFILENAME --top-module dartune_cal_cosim "${sources[@]}" \
     >"$work/lint.log" 2>&1; then
  echo "ok lint"
else
  cat "$work/lint.log"
  echo "not ok lint"
  exit 1
fi

if ! iverilog -g2012 -s dartune_cal_tb -o "$work/dartune_cal_tb.vvp" \
     "$root/rtl/dartune_cal.sv" "$here/dartune_cal_tb.sv"; then
  echo "not ok compile"
  exit 1
fi

vvp -n "$work/dartune_cal_tb.vvp" | tee "$work/dartune_cal_tb.log"

passed=$(grep -c '^ok ' "$work/dartune_cal_tb.log")
failed=$(grep -c '^not ok ' "$work/dartune_cal_tb.log")
if [ "$failed" -ne 0 ] || [ "$passed" -ne "$expected" ]; then
  echo "# $passed of $expected checks passed, $failed failed"
  exit 1
fi
