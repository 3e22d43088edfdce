#!/usr/bin/env bash
# runs the stock OpenROAD flow on culvert_sequencer in a fresh folder (default build/flow) with a flow
# configuration (default flow/config.mk), then writes the routed gate netlist as SPICE beside it
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$(realpath -m "${1:-$root/build/flow}")
config=$(realpath "${2:-$root/flow/config.mk}")
: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"

setting() {
  make -s -C "$FLOW_HOME" DESIGN_CONFIG="$config" "print-$1" | sed -n "s/^$1: *//p"
}

# the netlist takes the design's nickname, and one select for each channel (four unless the config says)
design=$(setting DESIGN_NICKNAME)
[[ -n $design ]] || { echo "error: $config sets no DESIGN_NICKNAME"; exit 1; }
channels=4
if [[ $(setting VERILOG_TOP_PARAMS) =~ (^|[[:space:]])CHANNELS[[:space:]]+([0-9]+) ]]; then
  channels=${BASH_REMATCH[2]}
fi
ports="test_clk test_rst_n test_en"
for ((index = 0; index < channels; index++)); do
  ports+=" sel[$index]"
done

rm -rf "$work"
mkdir -p "$work"
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$config" WORK_HOME="$work" finish \
    >"$work/flow.log" 2>&1; then
  tail -n 40 "$work/flow.log"
  echo "error: the flow failed; see $work/flow.log"
  exit 1
fi

results="$work/results/sky130hd/$design/base"
python3 "$root/flow/verilog_to_spice.py" "$results/6_final.v" "$work/$design.spice" --name "$design" \
  --ports "$ports"
