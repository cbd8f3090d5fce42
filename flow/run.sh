#!/bin/sh
set -eu
flow=$(cd "$(dirname "$0")" && pwd)
work=${1:-$flow/../build/flow}
mkdir -p "$work"
work=$(cd "$work" && pwd)
reports="$work/reports/ihp-sg13g2/cal_ctrl/base"
results="$work/results/ihp-sg13g2/cal_ctrl/base"

rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"
make -C "$FLOW_HOME" DESIGN_CONFIG="$flow/config.mk" WORK_HOME="$work" NUM_CORES=2 finish

# The kit's deck without its global density rules, which judge a whole chip's fill and not a
# block of this size. The flow's own drc target cannot leave them out.
klayout -zz -rd in_gds="$results/6_final.gds" -rd report_file="$reports/6_drc.lyrdb" \
  -rd densityRules=false -r "$FLOW_HOME/platforms/ihp-sg13g2/drc/sg13g2_minimal.lydrc" \
  > "$reports/6_drc.log" 2>&1
