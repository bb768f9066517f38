#!/bin/bash
# Runs the stock ORFS flow on the controller, then times the routed result.
set -euo pipefail

cd "$(dirname "$0")/.."
root=$PWD
work=$root/build/flow
variant=base
cores=${NUM_CORES:-3}
results=$work/results/ihp-sg13g2/dav8t_ctrl/$variant
reports=$work/reports/ihp-sg13g2/dav8t_ctrl/$variant

: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"
# Each run starts clean, because the flow's own dependencies miss the hooks
# under flow/.
rm -rf "$work"
mkdir -p "$work"

# STOCK FLOW
# Its output goes to a log, so that no line of it is read as a figure.
flow_log=$work/flow.log
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
    FLOW_VARIANT=$variant NUM_CORES="$cores" > "$flow_log" 2>&1; then
  tail -n 40 "$flow_log" >&2
  echo "the stock flow failed, see $flow_log" >&2
  exit 1
fi
for file in 6_final.odb 6_final.sdc 6_final.spef; do
  [ -s "$results/$file" ] || { echo "missing $results/$file" >&2; exit 1; }
done

# SIGN-OFF TIMING
# One corner a session, so that no corner's latency mixes with the other's.
lib=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
declare -A liberty=(
  [slow]=$lib/sg13g2_stdcell_slow_1p08V_125C.lib
  [fast]=$lib/sg13g2_stdcell_fast_1p32V_m40C.lib
)
slacks=()
for corner in slow fast; do
  sta_log=$work/sta_$corner.log
  if ! CTRL_RESULTS=$results CTRL_LIBERTY=${liberty[$corner]} \
      openroad -no_init -no_splash -exit -threads 1 flow/time_ctrl.tcl > "$sta_log" 2>&1; then
    tail -n 20 "$sta_log" >&2
    echo "timing at $corner failed, see $sta_log" >&2
    exit 1
  fi
  for check in setup hold; do
    slack=$(sed -n "s/^${check}_slack_ns: \(-\?[0-9][0-9.]*\)$/\1/p" "$sta_log")
    [ -n "$slack" ] || { echo "no $check slack in $sta_log" >&2; exit 1; }
    echo "$corner $check slack $slack ns"
    slacks+=("$slack")
  done
done
worst=$(printf '%s\n' "${slacks[@]}" | sort -g | head -n 1)

# ROUTING VIOLATIONS
# Every line of the detailed router's report belongs to a violation record,
# and an empty report means none.
drc=$reports/5_route_drc.rpt
[ -f "$drc" ] || { echo "missing $drc" >&2; exit 1; }
violations=$(awk '
  /^violation type:/ { count++; next }
  /^[ \t]+(srcs|comment|bbox)/ || /^[ \t]*$/ { next }
  { print "unparsed line " NR ": " $0 > "/dev/stderr"; bad = 1 }
  END { if (bad) exit 1; print count + 0 }' "$drc")

echo "worst_slack_ns = $worst"
echo "route_violations = $violations"
