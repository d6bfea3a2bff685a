#!/usr/bin/env bash
# lna_cal through the stock OpenROAD flow, timed at the slow and fast corners
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
cd "$root"
: "${FLOW_HOME:?FLOW_HOME is not set}"
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}

work=build/flow
rm -rf "$work"
mkdir -p "$work"

# stock flow
start=$(date +%s)
if ! make -C "$work" -f "$FLOW_HOME/Makefile" FLOW_HOME="$FLOW_HOME" WORK_HOME=. \
    DESIGN_CONFIG="$root/flow/config.mk" finish > "$work/flow.log" 2>&1; then
  tail -n 30 "$work/flow.log" >&2
  echo "stock flow failed, see $work/flow.log" >&2
  exit 1
fi
echo "flow took $(( $(date +%s) - start )) s"

# routing
metrics=$work/logs/sky130hd/lna_cal/base/5_2_route.json
violations=$(python3 -c '
import json, sys
print(int(json.load(open(sys.argv[1]))["detailedroute__route__drc_errors"]))
' "$metrics") || { echo "no routing violation count in $metrics" >&2; exit 1; }

# timing
# The routed database is timed afresh with the committed SDC, so the derate and both corners apply
# whatever the flow kept of them.
export SKY130HD_LIB=$PDK_ROOT/${PDK:-sky130A}/libs.ref/sky130_fd_sc_hd/lib
export FLOW_RESULTS=$work/results/sky130hd/lna_cal/base
log=$work/figures.log
if ! openroad -no_init -no_splash -threads 2 -exit flow/figures.tcl > "$log" 2>&1; then
  cat "$log" >&2
  echo "timing of the routed lna_cal failed" >&2
  exit 1
fi
setup=$(awk '$1 == "setup" {print $2}' "$log")
hold=$(awk '$1 == "hold" {print $2}' "$log")
cells=$(awk '$1 == "cells" {print $2}' "$log")
area=$(awk '$1 == "cells" {print $3}' "$log")

# An unconstrained design reports an infinite slack, which must not pass.
if ! python3 -c '
import sys
setup, hold = float(sys.argv[1]), float(sys.argv[2])
int(sys.argv[3]), float(sys.argv[4])
sys.exit(not (abs(setup) < 1e3 and abs(hold) < 1e3))
' "$setup" "$hold" "$cells" "$area" 2> /dev/null; then
  cat "$log" >&2
  echo "no finite slack or cell count in $log" >&2
  exit 1
fi

echo "routed lna_cal: $cells cells, $area um2"
echo "route_violations = $violations"
printf 'setup_slack_ns = %.3f\n' "$setup"
printf 'hold_slack_ns = %.3f\n' "$hold"
