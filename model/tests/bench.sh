#!/usr/bin/env bash
set -uo pipefail

bench=$1
model=$2
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
failures=0

fail() {
  echo "FAIL: $*" >&2
  failures=$((failures + 1))
}

# run_bench ROOT: the bench from a project root whose model is ROOT/build/cmake/model/elv_model
run_bench() {
  (cd "$1" && bash "$bench") >"$work/out" 2>"$work/err"
}

# stub BODY: a stand-in model that runs BODY for every command
stub() {
  rm -rf "$work/stub"
  mkdir -p "$work/stub/build/cmake/model"
  printf '#!/usr/bin/env bash\n%s\n' "$1" >"$work/stub/build/cmake/model/elv_model"
  chmod +x "$work/stub/build/cmake/model/elv_model"
}

# REAL MODEL
mkdir -p "$work/real/build/cmake/model"
ln -s "$model" "$work/real/build/cmake/model/elv_model"
run_bench "$work/real" || fail "bench on the real model exited non-zero: $(cat "$work/err")"
printf 'cra_width_4 = 5\ncra_width_8 = 13\nwrong_products_8 = 0\n' | cmp -s - "$work/out" ||
  fail "bench printed: $(cat "$work/out")"

# FIGURES COME FROM THE MODEL
stub 'case $1 in width) echo "cra_width = $(($2 + $3))";; check) echo "wrong_products_8 = 7";; esac'
run_bench "$work/stub" || fail "bench on a passing stub exited non-zero"
printf 'cra_width_4 = 8\ncra_width_8 = 16\nwrong_products_8 = 0\n' | cmp -s - "$work/out" &&
  fail "bench ignored the model's figures"
grep -qx "wrong_products_8 = 7" "$work/out" || fail "bench did not pass on wrong_products_8 = 7"

# BROKEN MODEL RUNS
stub 'echo "cra_width = 5x"; echo "wrong_products_8 = 0"'
run_bench "$work/stub" && fail "a garbled cra_width passed"

stub 'echo "cra_width = 5"; echo "cra_width = 5"; echo "wrong_products_8 = 0"'
run_bench "$work/stub" && fail "a repeated cra_width passed"

stub 'echo "cra_width = 5"'
run_bench "$work/stub" && fail "a missing wrong_products_8 passed"

stub 'echo "cra_width = 5"; echo "wrong_products_8 = 0"; exit 1'
run_bench "$work/stub" && fail "a failing model run passed"

if ((failures)); then
  echo "$failures failures" >&2
  exit 1
fi
echo "model bench tests passed"
