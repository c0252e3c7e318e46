#!/bin/sh
# Builds and runs the calibration logic's Icarus benches and prints their figures
set -u
cd "$(dirname "$0")/../.." || exit 1
out=build/rtl
mkdir -p "$out"

status=0
for bench in sumac_cal_tb sumac_cal_reset_tb; do
  if ! iverilog -g2012 -o "$out/$bench.vvp" rtl/sumac_cal.sv "tests/rtl/$bench.sv" \
       >"$out/$bench.log" 2>&1; then
    cat "$out/$bench.log"
    echo "$bench: iverilog failed"
    status=1
    continue
  fi
  if ! vvp -n "$out/$bench.vvp" >>"$out/$bench.log" 2>&1; then
    cat "$out/$bench.log"
    echo "$bench: vvp failed"
    status=1
  fi
done

# Failed checks are shown, and a missing figure fails the run
grep -h "^FAIL\|^watchdog" "$out/sumac_cal_tb.log" "$out/sumac_cal_reset_tb.log" 2>/dev/null
for figure in "failures:sumac_cal_tb" "unknown_outputs:sumac_cal_reset_tb"; do
  name=${figure%%:*}
  line=$(grep -E "^$name = [0-9]+$" "$out/${figure#*:}.log" 2>/dev/null | tail -n 1)
  if [ -n "$line" ]; then
    echo "$line"
  else
    echo "$name: figure missing"
    status=1
  fi
done
exit $status
