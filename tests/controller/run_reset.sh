#!/usr/bin/env bash
# Icarus reset test of a channel_logic netlist (or its RTL files) on the kit's cell models
set -euo pipefail

[ $# -gt 0 ] || { echo "usage: run_reset.sh NETLIST..." >&2; exit 2; }
: "${PDK_ROOT:?PDK_ROOT must point at the kits}"
models=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
bench=$(dirname "$0")/reset_tb.sv

for netlist in "$@"; do
  [ -s "$netlist" ] || { echo "no netlist at $netlist" >&2; exit 1; }
done
scratch=$(mktemp -d)
trap 'rm -rf "$scratch"' EXIT

# Icarus ignores the models' specify blocks and says so for every cell, so its
# messages go to a log that is shown only when compiling fails.
if ! iverilog -g2012 -o "$scratch/reset.vvp" "$models/sg13g2_udp.v" "$models/sg13g2_stdcell.v" \
  "$@" "$bench" > "$scratch/compile.log" 2>&1; then
  grep -v 'sorry: ifnone' "$scratch/compile.log" >&2
  exit 1
fi

vvp -n "$scratch/reset.vvp" > "$scratch/run.log"
grep -E '^unknown_outputs = [0-9]+$' "$scratch/run.log" || { cat "$scratch/run.log" >&2; exit 1; }
