#!/usr/bin/env bash
# Controller flow run
set -euo pipefail

if [ $# -ne 1 ]; then
    echo "usage: flow/run.sh OUT_DIR" >&2
    exit 2
fi

# Check the tools
: "${FLOW_HOME:?FLOW_HOME must point at the stock flow}"
for tool in openroad yosys; do
    command -v "$tool" >/dev/null || { echo "run.sh: $tool not found" >&2; exit 1; }
done

here=$(cd "$(dirname "$0")" && pwd)
mkdir -p "$1"
out=$(cd "$1" && pwd)
results="$out/results/ihp-sg13g2/controller/base"

# Start from a clean work area
rm -rf "$out/results" "$out/logs" "$out/reports" "$out/objects"
export TMPDIR=/tmp

# Two threads, as the machine is shared
export NUM_CORES=${NUM_CORES:-2}

# Run synthesis to the final report, then the netlist with supplies
echo "run.sh: stock flow into $out"
make -C "$FLOW_HOME" DESIGN_CONFIG="$here/config.mk" WORK_HOME="$out" finish
make -C "$FLOW_HOME" DESIGN_CONFIG="$here/config.mk" WORK_HOME="$out" "$results/6_final.cdl"

# Check the outputs the benches read
for file in 6_final.odb 6_final.sdc 6_final.spef 6_final.cdl; do
    [ -s "$results/$file" ] || { echo "run.sh: $results/$file missing" >&2; exit 1; }
done
echo "run.sh: done"
