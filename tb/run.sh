#!/usr/bin/env bash
# MALVA monitor testbench run
set -euo pipefail
root="$(cd "$(dirname "$0")/.." && pwd)"
work="${SIGNOFF_DIR:-$root/build/monitor_bench}"
params="$root/tests/cases/monitor_model.txt"
sources=("$root/tb/monitor_tb.sv" "$root/rtl/malva_monitor.sv" "$root/model/malva_model.sv")

for tool in iverilog vvp; do
  command -v "$tool" >/dev/null || { echo "monitor_bench: $tool is not installed" >&2; exit 1; }
done
for file in "${sources[@]}" "$params"; do
  [ -f "$file" ] || { echo "monitor_bench: $file is missing" >&2; exit 1; }
done
mkdir -p "$work"

# Compile the monitor, the model and the testbench
echo "monitor_bench: compiling in $work"
iverilog -g2012 -o "$work/monitor_tb.vvp" "${sources[@]}"

# Run, and insist on both figures
echo "monitor_bench: running with $params"
vvp -n "$work/monitor_tb.vvp" "+model_params=$params" | tee "$work/monitor_tb.log"
for figure in failures unknown_outputs; do
  grep -Eq "^$figure = [0-9]+$" "$work/monitor_tb.log" \
    || { echo "monitor_bench: the testbench printed no $figure" >&2; exit 1; }
done
