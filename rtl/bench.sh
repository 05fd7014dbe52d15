#!/usr/bin/env bash
# Encoder bench and reset test in Icarus, built and run in $SIGNOFF_DIR or the current folder
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
cd "${SIGNOFF_DIR:-.}"
[ "$(pwd)" != "$root" ] || { echo "bench: run it from a scratch folder, not the project's root" >&2; exit 1; }

for tool in iverilog vvp; do
  command -v "$tool" >/dev/null || { echo "bench: $tool is not installed on this machine" >&2; exit 1; }
done

# compile
iverilog -g2012 -o encoder_tb.vvp "$root/tests/rtl/encoder_tb.sv" "$root/model/patvel.sv" \
  "$root/model/backend.sv" "$root/rtl/encoder.sv"
iverilog -g2012 -o encoder_reset_tb.vvp "$root/tests/rtl/encoder_reset_tb.sv" "$root/rtl/encoder.sv"

# run
vvp -n encoder_tb.vvp | tee encoder_tb.log
vvp -n encoder_reset_tb.vvp | tee encoder_reset_tb.log

# each figure exactly once
check() {
  local count
  count=$(grep -cE "^$1 = [0-9]+$" "$2" || true)
  [ "$count" = 1 ] || { echo "bench: $2 has $count lines '$1 = N'" >&2; exit 1; }
}
check failures encoder_tb.log
check unknown_outputs encoder_reset_tb.log
