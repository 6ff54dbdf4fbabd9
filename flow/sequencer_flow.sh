#!/usr/bin/env bash
# ==============================================================================
# sequencer_flow.sh : sequencer from RTL to routed layout on ihp-sg13g2
# ==============================================================================

set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=$root/build/flow/sequencer
platform=$FLOW_HOME/platforms/ihp-sg13g2
results=$work/results/ihp-sg13g2/sequencer/base
reports=$work/reports/ihp-sg13g2/sequencer/base

# Yosys's abc hangs when TMPDIR is long, so it is kept short.
export TMPDIR=/tmp

fail() {
  echo "sequencer_flow: $*" >&2
  exit 1
}

# ------------------------------------------------------------------------------
# Flow
# ------------------------------------------------------------------------------

rm -rf "$work"
mkdir -p "$work"
cd "$work"

if ! make -f "$FLOW_HOME/Makefile" \
    DESIGN_CONFIG="$root/flow/config.mk" \
    WORK_HOME="$work" FLOW_VARIANT=base NUM_CORES=2 \
    finish > "$work/flow.log" 2>&1; then
  tail -n 40 "$work/flow.log" >&2
  fail "flow failed, see $work/flow.log"
fi

for file in 6_final.odb 6_final.spef 6_final.gds; do
  [[ -s $results/$file ]] || fail "missing $results/$file"
done

# ------------------------------------------------------------------------------
# Sign-off timing and route check
# ------------------------------------------------------------------------------

if ! RESULTS_DIR="$results" REPORTS_DIR="$reports" \
    SDC_FILE="$root/flow/sequencer.sdc" \
    SLOW_LIB_FILES="$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib" \
    FAST_LIB_FILES="$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib" \
    openroad -no_init -exit "$root/flow/sequencer_timing.tcl" \
    > "$work/timing.log" 2>&1; then
  tail -n 20 "$work/timing.log" >&2
  fail "timing failed, see $work/timing.log"
fi

measured() {
  local value
  value=$(awk -v key="$1" '$1 == "measured" && $2 == key { print $3 }' \
    "$work/timing.log")
  [[ -n $value ]] || fail "no $1 in $work/timing.log"
  echo "$value"
}

setup_slow=$(measured setup_slow)
setup_fast=$(measured setup_fast)
hold_slow=$(measured hold_slow)
hold_fast=$(measured hold_fast)
final_violations=$(measured final_violations)

# The router writes its report only after the last iteration.
router_report=$reports/5_route_drc.rpt
[[ -f $router_report ]] || fail "missing $router_report"
router_violations=$(grep -c "violation type:" "$router_report" || true)

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

awk -v a="$setup_slow" -v b="$setup_fast" \
  'BEGIN { printf "setup_slack_ns = %.3f\n", (a < b ? a : b) }'
awk -v a="$hold_slow" -v b="$hold_fast" \
  'BEGIN { printf "hold_slack_ns = %.3f\n", (a < b ? a : b) }'
echo "route_violations = $(( router_violations > final_violations ? router_violations : final_violations ))"
