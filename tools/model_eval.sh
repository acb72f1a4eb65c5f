#!/usr/bin/env bash
# V_IF of the model at K = 1, 3 and 5 for a list of code pairs, in Icarus
# usage: tools/model_eval.sh PARAMS CODES, or +params=FILE +codes=FILE
set -euo pipefail
root=${ROOT:-$(cd "$(dirname "$0")/.." && pwd)}
work=${SIGNOFF_DIR:-$root/build/model_eval}

# plusargs with absolute paths, since vvp runs in the work folder
args=()
positional=(params codes)
for arg in "$@"; do
  case $arg in
    +params=*|+codes=*)
      name=${arg%%=*}
      args+=("$name=$(realpath -m -- "${arg#*=}")") ;;
    +*)
      echo "model_eval: unknown option $arg" >&2; exit 2 ;;
    *)
      if [ ${#positional[@]} -eq 0 ]; then
        echo "model_eval: too many arguments" >&2; exit 2
      fi
      args+=("+${positional[0]}=$(realpath -m -- "$arg")")
      positional=("${positional[@]:1}") ;;
  esac
done

mkdir -p "$work"
cd "$work"
if ! iverilog -g2012 -o model_eval.vvp "$root"/model/druhm_model_complex.sv "$root"/model/druhm_model_adc.sv \
    "$root"/model/druhm_model_params.sv \
    "$root"/model/druhm_model.sv "$root"/benches/model_eval.sv > model_eval.build.log 2>&1; then
  cat model_eval.build.log >&2
  echo "model_eval: compilation failed" >&2
  exit 1
fi

status=0
vvp -n model_eval.vvp "${args[@]}" > model_eval.log 2>&1 || status=$?
if [ $status -ne 0 ] || ! grep -qx 'model_eval end' model_eval.log; then
  grep -v '^eval ' model_eval.log >&2 || true
  echo "model_eval: the run failed or did not reach its end" >&2
  exit 1
fi
grep '^eval ' model_eval.log || true
