#!/usr/bin/env bash
# The calibration logic's search on the model of one die, in Icarus: 'trace C0 C90' for every measurement
# usage: tools/model_trace.sh PARAMS SEED, or +params=FILE +seed=N
set -euo pipefail
root=${ROOT:-$(cd "$(dirname "$0")/.." && pwd)}
work=${SIGNOFF_DIR:-$root/build/model_trace}

params=
seed=
for arg in "$@"; do
  case $arg in
    +params=*) params=${arg#+params=} ;;
    +seed=*) seed=${arg#+seed=} ;;
    +*) echo "model_trace: unknown option $arg" >&2; exit 2 ;;
    *)
      if [ -z "$params" ]; then params=$arg; elif [ -z "$seed" ]; then seed=$arg
      else echo "model_trace: too many arguments" >&2; exit 2; fi ;;
  esac
done
if [ -z "$params" ] || ! [[ $seed =~ ^[0-9]+$ ]]; then
  echo "model_trace: needs +params=FILE and +seed=N" >&2
  exit 2
fi
params=$(realpath -m -- "$params")
if [ ! -r "$params" ]; then
  echo "model_trace: cannot read $params" >&2
  exit 1
fi

mkdir -p "$work"
cd "$work"
if ! iverilog -g2012 -o model_trace.vvp "$root"/model/druhm_model_complex.sv "$root"/model/druhm_model_adc.sv \
    "$root"/model/druhm_model_params.sv \
    "$root"/model/druhm_model.sv "$root"/model/druhm_model_monitor.sv "$root"/rtl/druhm_cal_search.sv \
    "$root"/benches/model_trace.sv > model_trace.build.log 2>&1; then
  cat model_trace.build.log >&2
  echo "model_trace: compilation failed" >&2
  exit 1
fi

status=0
vvp -n model_trace.vvp +params="$params" +seed="$seed" > model_trace.log 2>&1 || status=$?
if [ $status -ne 0 ] || ! grep -qx 'model_trace end' model_trace.log; then
  grep -v '^trace ' model_trace.log >&2 || true
  echo "model_trace: the run failed or did not reach its end" >&2
  exit 1
fi
grep -E '^(trace|final) ' model_trace.log
