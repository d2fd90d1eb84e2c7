#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."

root=$PWD
work=$root/build/flow
config=$root/flow/config.mk
results=$work/results/sky130hd/handover_seq/base
reports=$work/reports/sky130hd/handover_seq/base
logs=$work/logs/sky130hd/handover_seq/base

# Other benches run beside this one in CI, so the flow takes two cores at most.
cores=$(nproc)
(( cores > 2 )) && cores=2
export TMPDIR=/tmp

orfs() {
  make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$config" WORK_HOME="$work" NUM_CORES="$cores" "$@"
}

fail() {
  echo "flow: $*" >&2
  exit 1
}

# FLOW
rm -rf "$work"
mkdir -p "$work"
start=$SECONDS
if ! (cd "$work" && orfs finish) > "$work/flow.log" 2>&1; then
  tail -n 30 "$work/flow.log" >&2
  fail "the flow failed, see $work/flow.log"
fi
echo "flow: routed in $((SECONDS - start)) s on $cores cores" >&2

# TIMING
mkdir -p "$work/timing"
for corner in slow fast; do
  variable=${corner^^}_LIB_FILES
  liberty=$(cd "$work" && orfs -s "print-$variable" | sed -n "s/^$variable: //p")
  [[ -f $liberty ]] || fail "no Liberty for the $corner corner ('$liberty')"
  if ! FLOW_RESULTS=$results TIMING_CORNER=$corner TIMING_LIB=$liberty TIMING_SDC=$root/flow/constraint.sdc \
      TIMING_REPORT=$work/timing/$corner.rpt openroad -no_init -exit "$root/flow/timing.tcl" \
      > "$work/timing/$corner.log" 2>&1; then
    tail -n 20 "$work/timing/$corner.log" >&2
    fail "timing at the $corner corner failed, see $work/timing/$corner.log"
  fi
done

# FIGURES
python3 "$root/flow/figures.py" --slow "$work/timing/slow.rpt" --fast "$work/timing/fast.rpt" \
  --drc "$reports/5_route_drc.rpt" --route-log "$logs/5_2_route.log"
