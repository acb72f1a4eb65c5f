#!/usr/bin/env bash
# The calibration logic through OpenROAD-flow-scripts on sky130hd, then timed at the slow and fast corners
set -euo pipefail

fail() {
  echo "cal_flow: $*" >&2
  exit 1
}

root=${ROOT:-$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)}
root=$(cd "$root" && pwd)
work=${SIGNOFF_DIR:-$root/build/cal_flow}
mkdir -p "$work"
work=$(cd "$work" && pwd)

# tools and kit
for tool in make yosys openroad python3; do
  command -v "$tool" > /dev/null || fail "$tool is not installed"
done
flow_home=${FLOW_HOME:-/opt/orfs/flow}
[[ -f $flow_home/Makefile ]] || fail "no OpenROAD-flow-scripts under $flow_home"
[[ -n ${PDK_ROOT:-} ]] || fail "PDK_ROOT is not set"
lib_dir=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
slow_lib=$lib_dir/sky130_fd_sc_hd__ss_100C_1v60.lib
fast_lib=$lib_dir/sky130_fd_sc_hd__ff_n40C_1v95.lib
[[ -f $slow_lib && -f $fast_lib ]] || fail "missing sky130_fd_sc_hd Liberty under $lib_dir"

# The sign-off counts a command bench as one job on one core, so the flow
# takes one thread too.
cores=1

# A stale report must never be read, so every run starts from an empty folder.
orfs=$work/orfs
rm -rf "$orfs"
mkdir -p "$orfs"

# flow
export DRUHM_ROOT=$root
make -C "$flow_home" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$orfs" \
  NUM_CORES="$cores" > "$work/cal_flow_make.log" 2>&1 \
  || fail "the flow failed, see $work/cal_flow_make.log"

results=$orfs/results/sky130hd/druhm_cal_search/base
reports=$orfs/reports/sky130hd/druhm_cal_search/base
logs=$orfs/logs/sky130hd/druhm_cal_search/base
for file in "$results/6_final.odb" "$results/6_final.spef"; do
  [[ -s $file ]] || fail "the flow left no $file"
done

# timing, one corner a session
for corner in slow fast; do
  if [[ $corner == slow ]]; then libs=$slow_lib; else libs=$fast_lib; fi
  CAL_STA_CORNER=$corner CAL_STA_LIBS=$libs CAL_STA_ODB=$results/6_final.odb \
    CAL_STA_SPEF=$results/6_final.spef CAL_STA_SDC=$root/flow/constraint.sdc \
    openroad -no_init -threads 1 -exit "$root/flow/cal_sta.tcl" > "$work/cal_sta_$corner.log" 2>&1 \
    || fail "timing at the $corner corner failed, see $work/cal_sta_$corner.log"
done

# figures
python3 "$root/tools/cal_flow_report.py" \
  --drc-report "$reports/5_route_drc.rpt" \
  --route-log "$logs/5_2_route.log" \
  --sta-log "$work/cal_sta_slow.log" --sta-log "$work/cal_sta_fast.log"
