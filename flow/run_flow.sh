#!/usr/bin/env bash
set -euo pipefail

# A trial with other settings (CORE_UTILIZATION, PLACE_DENSITY from the environment) names its own
# folder under build/flow. An absolute path is taken as the work folder itself (the flow bench).
end=$1
root=$(pwd)
folder=${2:-$end}
case $folder in
  /*) work=$folder ;;
  *) work=$root/build/flow/$folder ;;
esac
mkdir -p "$work/time"

# One stage a make, so that each stage's CPU time is its own
threads=${FLOW_THREADS:-2}
for stage in synth floorplan place cts grt route finish; do
  echo "== $end $stage"
  /usr/bin/time -v -o "$work/time/$stage.txt" \
    make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/$end/config.mk" WORK_HOME="$work" NUM_CORES="$threads" \
      "$stage" >"$work/$stage.log" 2>&1 || { tail -n 30 "$work/$stage.log"; exit 1; }
done
