#!/bin/sh
# Times the routed sumac_cal that make built, and prints its figures
set -u
root=$(cd "$(dirname "$0")/.." && pwd)
build=$root/build/flow
results=$build/results/sky130hd/sumac_cal/base
work=${SIGNOFF_DIR:-$build/timing}
lib=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib

# The bench never runs the flow itself
if [ ! -s "$results/6_final.odb" ]; then
  echo "no routed database at $results/6_final.odb: run make flow"
  exit 1
fi
mkdir -p "$work"

# RC corners
# Each corner's wires come from the kit's OpenRCX rules in libs.tech/openlane, the sets that the
# kit's own flow names RCX_RULES_MAX and RCX_RULES_MIN. The slow corner takes the maximum RC and
# the fast corner the minimum. The build's 6_final.spef comes from the platform's rcx_patterns.rules,
# a nominal set, and is not used here.
rules=$PDK_ROOT/sky130A/libs.tech/openlane
for rc in max min; do
  cat >"$work/extract_$rc.tcl" <<TCL
read_db $results/6_final.odb
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $rules/rules.openrcx.sky130A.$rc.calibre
write_spef $work/sumac_cal_$rc.spef
TCL
  if ! openroad -no_init -exit "$work/extract_$rc.tcl" >"$work/extract_$rc.log" 2>&1 \
     || [ ! -s "$work/sumac_cal_$rc.spef" ]; then
    tail -n 20 "$work/extract_$rc.log"
    echo "extraction at $rc RC failed, see $work/extract_$rc.log"
    exit 1
  fi
done

# Worst slack over both corners
cat >"$work/slack.tcl" <<TCL
define_corners slow fast
read_liberty -corner slow $lib/sky130_fd_sc_hd__ss_n40C_1v40.lib
read_liberty -corner fast $lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
read_db $results/6_final.odb
read_sdc $root/flow/constraint.sdc
set_propagated_clock [all_clocks]
read_spef -corner slow $work/sumac_cal_max.spef
read_spef -corner fast $work/sumac_cal_min.spef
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
metrics=$build/logs/sky130hd/sumac_cal/base/5_2_route.json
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
