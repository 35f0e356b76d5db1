#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
out=$(realpath -m "${1:?usage: flow/run.sh OUTPUT_DIR}")
: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"

# make runs from the output folder because the extraction writes a file into the working directory
mkdir -p "$out"
cd "$out"
rm -rf logs objects reports results

orfs() {
  make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$out" NUM_CORES=2 \
    OPENROAD_EXE="$(command -v openroad)" YOSYS_EXE="$(command -v yosys)" "$@"
}

setting() {
  orfs -s "print-$1" | sed -n "s/^$1: //p"
}

# synthesis to routed layout
if ! orfs finish > flow.log 2>&1; then
  tail -n 40 flow.log >&2
  echo "flow/run.sh: the flow failed, see $out/flow.log" >&2
  exit 1
fi
results=$out/results/sky130hd/wake_seq/base

# timing at each corner
timing=()
for corner in $(setting CORNERS); do
  liberty=$(setting "${corner^^}_LIB_FILES")
  [ -f "$liberty" ] || { echo "flow/run.sh: no Liberty for the $corner corner" >&2; exit 1; }
  if ! CORNER_LIB=$liberty FINAL_ODB=$results/6_final.odb FINAL_SPEF=$results/6_final.spef \
      FLOW_SDC=$root/flow/wake_seq.sdc \
      openroad -exit -no_init -threads 2 "$root/flow/slack.tcl" > "timing_$corner.log" 2>&1; then
    tail -n 20 "timing_$corner.log" >&2
    echo "flow/run.sh: timing at the $corner corner failed" >&2
    exit 1
  fi
  timing+=("$corner=$out/timing_$corner.log")
done

cd "$root"
python3 -m measure.seq_flow --timing "${timing[@]}" --route "$out/logs/sky130hd/wake_seq/base/5_2_route.log"
