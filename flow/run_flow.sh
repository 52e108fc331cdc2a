#!/usr/bin/env bash
set -euo pipefail

: "${FLOW_HOME:?FLOW_HOME must name the OpenROAD flow}"
: "${PDK_ROOT:?PDK_ROOT must name the kit}"

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=${FLOW_WORK_HOME:-$root/build/flow}

# every run starts from synthesis
rm -rf "$work"
mkdir -p "$work"

make -C "$FLOW_HOME" \
  DESIGN_CONFIG="$root/flow/config.mk" \
  WORK_HOME="$work" \
  NUM_CORES=2 \
  finish

for result in 6_final.odb 6_final.spef 6_final.v; do
  if [ ! -s "$work/results/sky130hd/dll_ctrl/base/$result" ]; then
    echo "run_flow.sh: $result is missing" >&2
    exit 1
  fi
done
