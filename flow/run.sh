#!/usr/bin/env bash
# runs the stock OpenROAD flow on culvert_sequencer in a fresh folder (default build/flow),
# then writes the routed gate netlist as SPICE beside it
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$(realpath -m "${1:-$root/build/flow}")
: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"

rm -rf "$work"
mkdir -p "$work"
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" finish \
    >"$work/flow.log" 2>&1; then
  tail -n 40 "$work/flow.log"
  echo "error: the flow failed; see $work/flow.log"
  exit 1
fi

results="$work/results/sky130hd/culvert_sequencer/base"
python3 "$root/flow/verilog_to_spice.py" "$results/6_final.v" "$work/culvert_sequencer.spice" \
  --ports "test_clk test_rst_n test_en sel[0] sel[1] sel[2] sel[3]"
