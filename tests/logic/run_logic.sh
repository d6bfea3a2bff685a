#!/usr/bin/env bash
# Icarus run of the calibration logic testbench
set -euo pipefail

root=$(cd "$(dirname "$0")/../.." && pwd)
work=${SIGNOFF_DIR:-$root/build/logic}
mkdir -p "$work"

iverilog -g2012 -o "$work/tb_lna_cal.vvp" "$root/rtl/lna_cal.sv" "$root/tests/logic/tb_lna_cal.sv"
vvp -n "$work/tb_lna_cal.vvp" | tee "$work/tb_lna_cal.log"

# a run that stopped early prints no totals
grep -q '^failures = ' "$work/tb_lna_cal.log" && grep -q '^reset_unknowns = ' "$work/tb_lna_cal.log" || {
  echo "logic testbench did not finish" >&2
  exit 1
}
