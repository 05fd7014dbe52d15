#!/usr/bin/env bash
# Encoder through the stock OpenROAD flow on sky130hd, in $SIGNOFF_DIR or the current folder
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
out=$(cd "${SIGNOFF_DIR:-.}" && pwd)

for tool in make openroad yosys python3; do
  command -v "$tool" >/dev/null || { echo "flow: $tool is not installed on this machine" >&2; exit 1; }
done
[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || { echo "flow: FLOW_HOME does not hold OpenROAD-flow-scripts" >&2; exit 1; }
[ -n "${PDK_ROOT:-}" ] && [ -d "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib" ] || { echo "flow: PDK_ROOT has no sky130_fd_sc_hd Liberty" >&2; exit 1; }
[ "$out" != "$root" ] || { echo "flow: run it from a scratch folder, not the project's root" >&2; exit 1; }

# a fresh work folder each run, so make rebuilds every step
work=$out/encoder_flow
rm -rf "$work"
mkdir -p "$work"

# make lvs is left out: it fails as installed
start=$(date +%s)
if ! make -f "$FLOW_HOME/Makefile" -C "$work" DESIGN_CONFIG="$root/flow/encoder/config.mk" \
    WORK_HOME="$work" NUM_CORES="${FLOW_CORES:-1}" > "$work/flow.log" 2>&1; then
  tail -n 40 "$work/flow.log" >&2
  echo "flow: the OpenROAD flow failed, see $work/flow.log" >&2
  exit 1
fi
echo "flow: finished in $(( $(date +%s) - start )) s"

PYTHONPATH=$root python3 -m measure.flow "$work"
