#!/bin/sh
# lna_seq through the stock flow
set -eu

# Find the project, the work folder and the flow
root=$(cd "$(dirname "$0")/.." && pwd)
work=$(realpath -m "${1:-$root/build/flow}")
flow_home=${FLOW_HOME:-/opt/orfs/flow}
step_dir=ihp-sg13g2/lna_seq/base

# Start from source in the work folder
rm -rf "$work/objects" "$work/logs" "$work/reports" "$work/results" "$work/flow.log"
mkdir -p "$work"
cd "$work"
echo "flow: ORFS for lna_seq in $work"

# Run each stage to the routed netlist and its reports
for stage in synth floorplan place cts route "$work/results/$step_dir/6_final.v"; do
  echo "flow: $(basename "$stage")"
  if ! make -f "$flow_home/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
      WORK_HOME="$work" NUM_CORES=2 "$stage" >> "$work/flow.log" 2>&1; then
    tail -n 20 "$work/flow.log"
    echo "flow: FAILED at $(basename "$stage"), log in $work/flow.log" >&2
    exit 1
  fi
done
echo "flow: routed netlist $work/results/$step_dir/6_final.v"

# Print slack and violations
python3 "$root/flow/figures.py" "$work/reports/$step_dir" "$work/logs/$step_dir"
