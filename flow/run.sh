#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work="$root/build/flow"

# TOOLS
: "${FLOW_HOME:?FLOW_HOME must point at the stock flow}"
: "${PDK_ROOT:?PDK_ROOT must point at the PDK}"
for tool in openroad yosys klayout make; do
  command -v "$tool" >/dev/null || { echo "flow: missing tool: $tool" >&2; exit 1; }
done

# RUN
# Every run starts from an empty folder, so stale reports can never be read.
rm -rf "$work"
mkdir -p "$work"
start=$(date +%s)

cd "$work"
if ! make -f "$FLOW_HOME/Makefile" \
     DESIGN_CONFIG="$root/flow/config.mk" \
     WORK_HOME="$work" \
     NUM_CORES=2 \
     OPENROAD_EXE="$(command -v openroad)" \
     YOSYS_EXE="$(command -v yosys)" \
     > "$work/flow.log" 2>&1; then
  tail -n 30 "$work/flow.log" >&2
  echo "flow: the stock flow failed, see build/flow/flow.log" >&2
  exit 1
fi

echo "flow: finished in $(( $(date +%s) - start )) s" >&2
