#!/bin/sh
# Synthesises, places and routes sumac_cal with the stock OpenROAD flow and prints its figures
set -u
root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow

# Every run starts from the RTL
rm -rf "$work"
mkdir -p "$work"

if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" SUMAC_ROOT="$root" \
     WORK_HOME="$work" NUM_CORES=2 >"$work/flow.log" 2>&1; then
  tail -n 40 "$work/flow.log"
  echo "flow failed, see $work/flow.log"
  exit 1
fi

results=$work/results/sky130hd/sumac_cal/base
lib=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib

# Worst slack over both corners on the extracted layout
cat >"$work/slack.tcl" <<TCL
define_corners slow fast
read_liberty -corner slow $lib/sky130_fd_sc_hd__ss_n40C_1v40.lib
read_liberty -corner fast $lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
read_db $results/6_final.odb
read_sdc $root/flow/constraint.sdc
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef
set setup 1e9
set hold 1e9
foreach corner {slow fast} {
  set setup [expr {min(\$setup, [worst_slack -corner \$corner -max])}]
  set hold [expr {min(\$hold, [worst_slack -corner \$corner -min])}]
  report_checks -corner \$corner -path_delay max -format full_clock_expanded
  report_checks -corner \$corner -path_delay min -format full_clock_expanded
}
puts [format "setup_slack_ns = %.3f" \$setup]
puts [format "hold_slack_ns = %.3f" \$hold]
TCL
if ! openroad -no_init -exit "$work/slack.tcl" >"$work/slack.log" 2>&1; then
  tail -n 20 "$work/slack.log"
  echo "timing failed, see $work/slack.log"
  exit 1
fi

status=0

# Detailed-route violations after the last iteration
metrics=$work/logs/sky130hd/sumac_cal/base/5_2_route.json
violations=$(sed -n 's/.*"detailedroute__route__drc_errors": *\([0-9][0-9]*\).*/\1/p' "$metrics" 2>/dev/null)
if [ -n "$violations" ]; then
  echo "route_violations = $violations"
else
  echo "route_violations: figure missing"
  status=1
fi

for name in setup_slack_ns hold_slack_ns; do
  if ! grep -E "^$name = -?[0-9.]+$" "$work/slack.log"; then
    echo "$name: figure missing"
    status=1
  fi
done
exit $status
