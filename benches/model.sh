#!/usr/bin/env bash
set -euo pipefail

build=build/cmake
model=$build/model/elv_model

# Corners run this at once, so only one of them builds.
if [[ ! -x $model ]]; then
  mkdir -p "$build"
  exec 9>"$build/model.lock"
  flock 9
  [[ -x $model ]] || { cmake -S . -B "$build" && cmake --build "$build" --target elv_model; } >&2
fi

failed=0

# report NAME FIGURE ARGS: run the model and print its FIGURE line as NAME
report() {
  local name=$1 figure=$2 output line
  shift 2
  output=$("$model" "$@") || { echo "model.sh: elv_model $* failed" >&2; failed=1; }
  line=$(grep -E "^$figure = [0-9]+$" <<<"$output" || true)
  if [[ -z $line || $line == *$'\n'* ]]; then
    echo "model.sh: no single '$figure' line from elv_model $*" >&2
    failed=1
    return
  fi
  echo "$name = ${line##* }"
}

report cra_width_4 cra_width width 4 4
report cra_width_8 cra_width width 8 8
report wrong_products_8 wrong_products_8 check 8
exit $failed
