#!/usr/bin/env bash
# MALVA monitor through the OpenROAD flow
set -euo pipefail
root="$(cd "$(dirname "$0")/.." && pwd)"
work="$root/build/monitor_flow"
flow_home="${FLOW_HOME:-/opt/orfs/flow}"
cores="${NUM_CORES:-2}"

for tool in openroad yosys klayout make; do
  command -v "$tool" >/dev/null || { echo "monitor_flow: $tool is not installed" >&2; exit 1; }
done
[ -f "$flow_home/Makefile" ] || { echo "monitor_flow: no OpenROAD-flow-scripts Makefile in $flow_home" >&2; exit 1; }

# Yosys's abc hangs on a long TMPDIR.
export TMPDIR=/tmp

# Start from an empty work folder
rm -rf "$work"
mkdir -p "$work"
flow=(make -f "$flow_home/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES="$cores")

# Run synthesis to the final layout
echo "monitor_flow: synthesis, placement, clock tree and routing in $work"
"${flow[@]}" > "$work/flow.log" 2>&1 || { tail -n 40 "$work/flow.log" >&2; echo "monitor_flow: the flow failed, see $work/flow.log" >&2; exit 1; }

# Run the kit's DRC on the final GDS
# The density rules are left out because the block carries no fill, and the
# chip's own Activ and metal fill meets them at the top level.
echo "monitor_flow: KLayout DRC of the final GDS, density rules left to the chip's fill"
results="$work/results/ihp-sg13g2/malva_monitor/base"
reports="$work/reports/ihp-sg13g2/malva_monitor/base"
klayout -b -zz -rd in_gds="$results/6_final.gds" -rd report_file="$reports/6_drc.lyrdb" \
  -rd densityRules=false -rd threads="$cores" -r "$flow_home/platforms/ihp-sg13g2/drc/sg13g2_minimal.lydrc" \
  > "$work/drc.log" 2>&1 || { tail -n 40 "$work/drc.log" >&2; echo "monitor_flow: DRC failed, see $work/drc.log" >&2; exit 1; }

# Time both corners and count violations
echo "monitor_flow: timing at both corners and violations"
export MONITOR_FIGURES="$work/timing.txt"
"${flow[@]}" run RUN_SCRIPT="$root/flow/report.tcl" RUN_LOG_NAME_STEM=report > "$work/report.log" 2>&1 \
  || { tail -n 40 "$work/report.log" >&2; echo "monitor_flow: the report failed, see $work/report.log" >&2; exit 1; }
python3 "$root/flow/figures.py" --timing "$MONITOR_FIGURES" --route-drc "$reports/5_route_drc.rpt" --drc "$reports/6_drc.lyrdb"
