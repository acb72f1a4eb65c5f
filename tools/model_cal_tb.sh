#!/usr/bin/env bash
# The calibration logic's search on the model in Icarus, one die a parameter file
# usage: tools/model_cal_tb.sh +list=FILE +seed=N [+hr5=1], or LIST SEED
set -euo pipefail
root=${ROOT:-$(cd "$(dirname "$0")/.." && pwd)}
work=${SIGNOFF_DIR:-$root/build/model_cal_tb}

list=
seed=
hr5=0
for arg in "$@"; do
  case $arg in
    +list=*) list=${arg#+list=} ;;
    +seed=*) seed=${arg#+seed=} ;;
    +hr5=*) hr5=${arg#+hr5=} ;;
    +*) echo "model_cal_tb: unknown option $arg" >&2; exit 2 ;;
    *)
      if [ -z "$list" ]; then list=$arg; elif [ -z "$seed" ]; then seed=$arg
      else echo "model_cal_tb: too many arguments" >&2; exit 2; fi ;;
  esac
done
if [ -z "$list" ] || ! [[ $seed =~ ^[0-9]+$ ]]; then
  echo "model_cal_tb: needs +list=FILE and +seed=N" >&2
  exit 2
fi
if ! [[ $hr5 =~ ^[01]$ ]]; then
  echo "model_cal_tb: +hr5 must be 0 or 1" >&2
  exit 2
fi

# The list and its files may be named from the caller's folder.
caller=$(pwd)
case $list in /*) ;; *) list=$caller/$list ;; esac
if [ ! -r "$list" ]; then
  echo "model_cal_tb: cannot read $list" >&2
  exit 1
fi
mkdir -p "$work"
cd "$work"
while read -r path _; do
  [ -n "$path" ] || continue
  case $path in /*) echo "$path" ;; *) echo "$caller/$path" ;; esac
done < "$list" > model_cal_tb.list

if ! iverilog -g2012 -o model_cal_tb.vvp "$root"/model/druhm_model_complex.sv "$root"/model/druhm_model_adc.sv \
    "$root"/model/druhm_model_params.sv \
    "$root"/model/druhm_model.sv "$root"/model/druhm_model_monitor.sv "$root"/rtl/druhm_cal_search.sv \
    "$root"/benches/model_cal_tb.sv > model_cal_tb.build.log 2>&1; then
  cat model_cal_tb.build.log >&2
  echo "model_cal_tb: compilation failed" >&2
  exit 1
fi

status=0
vvp -n model_cal_tb.vvp +list="$work/model_cal_tb.list" +seed="$seed" +hr5="$hr5" > model_cal_tb.log 2>&1 || status=$?
if [ $status -ne 0 ] || ! grep -qx 'model_cal_tb end' model_cal_tb.log; then
  grep -Ev '^seed(_hr5)? ' model_cal_tb.log >&2 || true
  echo "model_cal_tb: the run failed or did not reach its end" >&2
  exit 1
fi
grep -E '^seed(_hr5)? ' model_cal_tb.log || true
