#!/usr/bin/env bash
set -euo pipefail

# A trial with other settings (CORE_UTILIZATION, PLACE_DENSITY from the environment) names its own folder.
end=$1
root=$(pwd)
work=$root/build/flow/${2:-$end}
mkdir -p "$work/time"

# Two threads, one stage a make so that each stage's CPU time is its own.
for stage in synth floorplan place cts grt route finish; do
  echo "== $end $stage"
  /usr/bin/time -v -o "$work/time/$stage.txt" \
    make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/$end/config.mk" WORK_HOME="$work" NUM_CORES=2 \
      "$stage" >"$work/$stage.log" 2>&1 || { tail -n 30 "$work/$stage.log"; exit 1; }
done
