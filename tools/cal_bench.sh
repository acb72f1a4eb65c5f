#!/usr/bin/env bash
# Self-checking testbench of the calibration logic around the model, in Icarus
set -euo pipefail
root=${ROOT:-$(cd "$(dirname "$0")/.." && pwd)}
work=${SIGNOFF_DIR:-$root/build/cal_bench}

mkdir -p "$work"
cd "$work"

# each corner's nominal parameter file, or the ideal set until there are some
shopt -s nullglob
corners=("$root"/tests/cases/model_params/druhm_*.txt)
options=()
if [ ${#corners[@]} -gt 0 ]; then
  printf '%s\n' "${corners[@]}" > cal_bench.list
else
  echo "cal_bench: no tests/cases/model_params/druhm_*.txt, so tests/cases/model_ideal.txt stands in" >&2
  echo "$root/tests/cases/model_ideal.txt" > cal_bench.list
  options+=(+stand_in)
fi

if ! iverilog -g2012 -o cal_bench.vvp "$root"/model/druhm_model_complex.sv "$root"/model/druhm_model_adc.sv \
    "$root"/model/druhm_model_params.sv \
    "$root"/model/druhm_model.sv "$root"/model/druhm_model_monitor.sv "$root"/rtl/druhm_cal_search.sv \
    "$root"/benches/cal_bench.sv > cal_bench.build.log 2>&1; then
  cat cal_bench.build.log >&2
  echo "cal_bench: compilation failed" >&2
  exit 1
fi

status=0
vvp -n cal_bench.vvp +list="$work/cal_bench.list" "${options[@]}" > cal_bench.log 2>&1 || status=$?
grep -v '^failures = ' cal_bench.log >&2 || true
if [ $status -ne 0 ] || ! grep -qx 'cal_bench end' cal_bench.log || [ "$(grep -c '^failures = [0-9]*$' cal_bench.log)" -ne 1 ]; then
  echo "cal_bench: the run failed or did not reach its end" >&2
  exit 1
fi
grep '^failures = ' cal_bench.log
