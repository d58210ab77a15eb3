#!/usr/bin/env bash
# channel_logic through the stock ORFS flow, then its figures
set -euo pipefail

work=${1:-build/controller_flow}
: "${FLOW_HOME:?FLOW_HOME must point at the ORFS flow folder}"
root=$(pwd)

rm -rf "$work"
mkdir -p "$work"
config=$(realpath --relative-to="$work" flow/config.mk)

# The flow runs from the work folder, so that nothing is written under FLOW_HOME.
cd "$work"
if ! make --file="$FLOW_HOME/Makefile" DESIGN_CONFIG="$config" WORK_HOME=. NUM_CORES=2 > flow.log 2>&1; then
  echo "the stock flow failed; see $work/flow.log" >&2
  exit 1
fi

if ! CONTROLLER_RESULTS=results/ihp-sg13g2/channel_logic/base \
  openroad -exit -no_init -threads 1 "$root/flow/timing.tcl" > timing.log 2>&1; then
  echo "the timing run failed; see $work/timing.log" >&2
  exit 1
fi

cd "$root"
python3 -m batchopexg.controller_flow "$work"
