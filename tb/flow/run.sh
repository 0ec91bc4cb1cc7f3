#!/usr/bin/env bash
set -euo pipefail

root=$(pwd)
work="${SIGNOFF_DIR:-$root/build/flow}"
mkdir -p "$work"
work=$(cd "$work" && pwd)
export FLOW_HOME="${FLOW_HOME:-/opt/orfs/flow}"
export TMPDIR=/tmp

for tool in make yosys openroad python3; do
  command -v "$tool" >/dev/null || { echo "missing tool: $tool" >&2; exit 1; }
done
test -f "$FLOW_HOME/Makefile" || { echo "no OpenROAD flow in $FLOW_HOME" >&2; exit 1; }

# STOCK FLOW
rm -rf "$work/orfs"
start=$(date +%s)
make -C "$FLOW_HOME" DESIGN_CONFIG="$root/tb/flow/config.mk" WORK_HOME="$work/orfs" NUM_CORES=1 finish \
  > "$work/flow.log" 2>&1 || { tail -n 30 "$work/flow.log" >&2; echo "the flow failed" >&2; exit 1; }
echo "flow took $(( $(date +%s) - start )) s"

# EACH CORNER ALONE
results="$work/orfs/results/ihp-sg13g2/weaktherm_cal/base"
library="$FLOW_HOME/platforms/ihp-sg13g2/lib"
for corner in slow fast; do
  case "$corner" in
    slow) lib="$library/sg13g2_stdcell_slow_1p08V_125C.lib" ;;
    fast) lib="$library/sg13g2_stdcell_fast_1p32V_m40C.lib" ;;
  esac
  CORNER="$corner" CORNER_LIB="$lib" FLOW_RESULTS="$results" FLOW_SDC="$root/tb/flow/weaktherm_cal.sdc" \
    openroad -no_init -exit -threads 1 "$root/tb/flow/corner.tcl" > "$work/timing_$corner.log" 2>&1 \
    || { tail -n 30 "$work/timing_$corner.log" >&2; echo "timing at $corner failed" >&2; exit 1; }
done

python3 "$root/tb/flow/figures.py" \
  --drc-report "$work/orfs/reports/ihp-sg13g2/weaktherm_cal/base/5_route_drc.rpt" \
  --route-metrics "$work/orfs/logs/ihp-sg13g2/weaktherm_cal/base/5_2_route.json" \
  "$work/timing_slow.log" "$work/timing_fast.log"
