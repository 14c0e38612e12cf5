#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."
root=$PWD
work=$root/build/flow
platform=$FLOW_HOME/platforms/ihp-sg13g2
export FLOW_RESULTS=$work/results/ihp-sg13g2/cal_ctrl/base
export FLOW_REPORTS=$work/reports/ihp-sg13g2/cal_ctrl/base
export FLOW_LOGS=$work/logs/ihp-sg13g2/cal_ctrl/base
export FLOW_PLATFORM=$platform
export FLOW_SDC=$root/flow/constraint.sdc

# a fresh build, so that no report of an earlier run is read
rm -rf "$work"
mkdir -p "$work"
start=$(date +%s)

# stock flow to the final GDS
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=2 \
    > "$work/flow.log" 2>&1; then
  tail -n 30 "$work/flow.log" >&2
  echo "flow failed, see $work/flow.log" >&2
  exit 1
fi

# The kit's density rules are left out: they hold for the chip once it is filled, never for a block.
if ! klayout -b -rd in_gds="$FLOW_RESULTS/6_final.gds" -rd report_file="$FLOW_REPORTS/6_drc.lyrdb" \
    -rd densityRules=false -rd threads=1 -r "$platform/drc/sg13g2_minimal.lydrc" > "$work/drc.log" 2>&1; then
  tail -n 30 "$work/drc.log" >&2
  echo "layout DRC failed, see $work/drc.log" >&2
  exit 1
fi

# figures
openroad -exit -no_init -no_splash -threads 2 "$root/flow/report.tcl" > "$work/report.log" 2>&1 || {
  cat "$work/report.log" >&2
  echo "timing and violation report failed" >&2
  exit 1
}
grep -E ' (slack|violations) -?[0-9]' "$work/report.log"
for name in violations slack_ns; do
  grep -Ex "$name = -?[0-9]+(\.[0-9]+)?" "$work/report.log" || { echo "no $name figure" >&2; exit 1; }
done
echo "flow wall time $(( $(date +%s) - start )) s"
