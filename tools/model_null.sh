#!/usr/bin/env bash
# The model's own test in Icarus: H3 nulled under unequal side-path errors, and the logic's search on it
# usage: tools/model_null.sh [PARAMS], by default tests/cases/model_ideal.txt
set -euo pipefail
root=${ROOT:-$(cd "$(dirname "$0")/.." && pwd)}
work=${SIGNOFF_DIR:-$root/build/model_null}
params=$(realpath -m -- "${1:-$root/tests/cases/model_ideal.txt}")

mkdir -p "$work"
cd "$work"
if ! iverilog -g2012 -o model_null.vvp "$root"/model/druhm_model_complex.sv "$root"/model/druhm_model_adc.sv \
    "$root"/model/druhm_model_params.sv \
    "$root"/model/druhm_model.sv "$root"/model/druhm_model_monitor.sv "$root"/rtl/druhm_cal_search.sv \
    "$root"/benches/model_null.sv > model_null.build.log 2>&1; then
  cat model_null.build.log >&2
  echo "model_null: compilation failed" >&2
  exit 1
fi

status=0
vvp -n model_null.vvp +params="$params" > model_null.log 2>&1 || status=$?
grep -v '^failures = ' model_null.log >&2 || true
if [ $status -ne 0 ] || ! grep -qx 'model_null end' model_null.log || [ "$(grep -c '^failures = [0-9]*$' model_null.log)" -ne 1 ]; then
  echo "model_null: the run failed or did not reach its end" >&2
  exit 1
fi
grep '^failures = ' model_null.log
