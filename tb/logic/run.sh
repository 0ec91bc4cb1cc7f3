#!/usr/bin/env bash
set -euo pipefail

work="${SIGNOFF_DIR:-build/logic}"
mkdir -p "$work"

for tool in iverilog vvp python3; do
  command -v "$tool" >/dev/null || { echo "missing tool: $tool" >&2; exit 1; }
done

# COMPILE AND RUN
# Icarus keeps four states, so the model's unknown decision and the reset test's unknown outputs stay visible.
for bench in weaktherm_cal_tb weaktherm_cal_reset_tb; do
  iverilog -g2012 -s "$bench" -o "$work/$bench.vvp" rtl/weaktherm_cal.sv "tb/logic/$bench.sv" \
    > "$work/$bench.compile.log" 2>&1 \
    || { tail -n 20 "$work/$bench.compile.log" >&2; echo "$bench did not compile" >&2; exit 1; }
  vvp -n "$work/$bench.vvp" > "$work/$bench.log" 2>&1 \
    || { tail -n 20 "$work/$bench.log" >&2; echo "$bench stopped with an error" >&2; exit 1; }
done

python3 tb/logic/figures.py "$work/weaktherm_cal_tb.log" "$work/weaktherm_cal_reset_tb.log"
