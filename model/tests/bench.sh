#!/usr/bin/env bash
set -uo pipefail

bench=$1
model=$2
cases=$3
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
failures=0

fail() {
  echo "FAIL: $*" >&2
  failures=$((failures + 1))
}

# STAND-INS
# ngspice copies the file named by FAKE_DAT to bkfa.dat, prints FAKE_LOG and exits with FAKE_STATUS.
# slice_table.py prints bkfa.dat, so a prepared table reaches the model as it is.
mkdir -p "$work/bin" "$work/root/benches" "$work/root/build/cmake/model"
cat >"$work/bin/ngspice" <<'EOF'
#!/usr/bin/env bash
printf '%s\n' "$PWD" "$*" "${SPICE_USERINIT_DIR:-}" "${HOME:-}" >ngspice.called
[[ -z ${FAKE_DAT:-} ]] || cp "$FAKE_DAT" bkfa.dat
echo "${FAKE_LOG:-}"
exit "${FAKE_STATUS:-0}"
EOF
cat >"$work/root/benches/slice_table.py" <<'EOF'
import sys
from pathlib import Path

try:
    sys.stdout.write(Path(sys.argv[1], "bkfa.dat").read_text())
except OSError as error:
    sys.exit(f"slice_table: {error}")
EOF
cat >"$work/root/benches/bkfa.sp" <<'EOF'
stimulus title that must not reach the deck

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param tslot = 12n
Xdut si ci a ki ce se m mb so co ko vdd 0 elv_bkfa
.end
EOF
chmod +x "$work/bin/ngspice"

mkdir -p "$work/kit/ihp-sg13g2/libs.tech/ngspice/osdi"
touch "$work/kit/ihp-sg13g2/libs.tech/ngspice/osdi/"{psp103,r3_cmc}.osdi

# stub BODY: a stand-in model that runs BODY for every command
stub() {
  rm -f "$work/root/build/cmake/model/elv_model"
  printf '#!/usr/bin/env bash\n%s\n' "$1" >"$work/root/build/cmake/model/elv_model"
  chmod +x "$work/root/build/cmake/model/elv_model"
}

real_model() {
  rm -f "$work/root/build/cmake/model/elv_model"
  ln -s "$model" "$work/root/build/cmake/model/elv_model"
}

# run_bench TABLE [STALE]: the bench from the stand-in root, with HOME empty, TABLE as ngspice's output
# and STALE left in the run folder as the bkfa.dat of an earlier run
run_bench() {
  rm -rf "$work/run"
  mkdir -p "$work/run"
  touch "$work/run/header.spice" "$work/run/cells.spice"
  [[ -z ${2:-} ]] || cp "$2" "$work/run/bkfa.dat"
  (cd "$work/root" && env PATH="$work/bin:$PATH" HOME= PDK_ROOT="$work/kit" FAKE_DAT="$1" SIGNOFF_DIR="$work/run" \
    SIGNOFF_HEADER="$work/run/header.spice" SIGNOFF_NETLIST="$work/run/cells.spice" bash "$bench") \
    >"$work/out" 2>"$work/err"
}

expect_output() {
  printf '%s' "$1" | cmp -s - "$work/out" || fail "$2: bench printed '$(cat "$work/out")', stderr $(cat "$work/err")"
}

# IDEAL TABLE
real_model
run_bench "$cases/table_ideal.txt" || fail "bench on the ideal table exited non-zero: $(cat "$work/err")"
expect_output $'cra_width_4 = 5\ncra_width_8 = 13\nwrong_products_8 = 0\n' "ideal table"

# DECK AND NGSPICE
cat >"$work/deck" <<EOF
.include $work/run/header.spice
.include $work/run/cells.spice
.include $work/kit/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param tslot = 12n
Xdut si ci a ki ce se m mb so co ko vdd 0 elv_bkfa
.end
EOF
deck=$work/run/slice_table.sp
[[ -s $deck ]] || fail "no deck in SIGNOFF_DIR"
title=$(head -n 1 "$deck")
[[ -n $title && $title != .* && $title != stimulus* ]] || fail "deck title is '$title'"
tail -n +2 "$deck" | cmp -s - "$work/deck" || fail "deck differs: $(tail -n +2 "$deck" | diff - "$work/deck")"
printf '%s\n' "$work/run" "-b slice_table.sp" "$work/run" "" | cmp -s - "$work/run/ngspice.called" ||
  fail "ngspice ran as $(cat "$work/run/ngspice.called")"
printf '%s\n' "set num_threads=1" "osdi '$work/kit/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi'" \
  "osdi '$work/kit/ihp-sg13g2/libs.tech/ngspice/osdi/r3_cmc.osdi'" | cmp -s - "$work/run/.spiceinit" ||
  fail ".spiceinit is $(cat "$work/run/.spiceinit")"
cmp -s "$cases/table_ideal.txt" "$work/run/slice_table.txt" || fail "slice_table.txt is not the table read"

# WRONG PRODUCTS PASS THROUGH
run_bench "$cases/table_one_wrong.txt" || fail "bench on a table with one wrong entry exited non-zero"
expect_output $'cra_width_4 = 6\ncra_width_8 = 14\nwrong_products_8 = 54634\n' "one wrong entry"

# REFUSED TABLE
run_bench "$cases/table_short.txt" && fail "a short table passed"
[[ ! -s $work/out ]] || fail "a short table gave figures: $(cat "$work/out")"
grep -q "status 3" "$work/err" || fail "a short table: $(cat "$work/err")"

# NGSPICE FAILS
FAKE_STATUS=1 run_bench "$cases/table_ideal.txt" && fail "a failing ngspice passed"
[[ ! -s $work/out ]] || fail "a failing ngspice gave figures"

FAKE_LOG="Error: unknown subckt: xdut" run_bench "$cases/table_ideal.txt" && fail "an ngspice error passed"
FAKE_LOG="Unknown model type psp103va - ignored" run_bench "$cases/table_ideal.txt" && fail "missing models passed"
FAKE_LOG="doAnalyses: TRAN:  Timestep too small" run_bench "$cases/table_ideal.txt" && fail "a stopped transient passed"
run_bench "" && fail "a run without bkfa.dat passed"
[[ ! -s $work/out ]] || fail "a run without bkfa.dat gave figures"
run_bench "" "$cases/table_ideal.txt" && fail "a stale bkfa.dat passed"

# SETUP
rm "$work/kit/ihp-sg13g2/libs.tech/ngspice/osdi/"*.osdi
run_bench "$cases/table_ideal.txt" && fail "a kit without OSDI models passed"
touch "$work/kit/ihp-sg13g2/libs.tech/ngspice/osdi/"{psp103,r3_cmc}.osdi

(cd "$work/root" && env -u SIGNOFF_NETLIST PATH="$work/bin:$PATH" HOME= PDK_ROOT="$work/kit" SIGNOFF_DIR="$work/run" \
  SIGNOFF_HEADER="$work/run/header.spice" bash "$bench") >/dev/null 2>&1 && fail "a run without SIGNOFF_NETLIST passed"

# FIGURES COME FROM THE MODEL
stub 'case $1 in width) echo "cra_width = $(($2 + $3))";; check) echo "wrong_products_8 = 7";; esac'
run_bench "$cases/table_ideal.txt" || fail "bench on a passing stub exited non-zero"
expect_output $'cra_width_4 = 8\ncra_width_8 = 16\nwrong_products_8 = 7\n' "stub figures"

stub '[[ $* == *" --table '"$work/run/slice_table.txt"'" ]] || exit 2; echo "cra_width = 5"; echo "wrong_products_8 = 0"'
run_bench "$cases/table_ideal.txt" || fail "the model was not given the run's slice table"

stub 'echo "cra_width = 5"; echo "wrong_products_8 = 3"; exit 1'
run_bench "$cases/table_ideal.txt" || fail "a model run with a differing result failed the bench"
expect_output $'cra_width_4 = 5\ncra_width_8 = 5\nwrong_products_8 = 3\n' "differing results"

# BROKEN MODEL RUNS
stub 'echo "cra_width = 5x"; echo "wrong_products_8 = 0"'
run_bench "$cases/table_ideal.txt" && fail "a garbled cra_width passed"

stub 'echo "cra_width = 5"; echo "cra_width = 5"; echo "wrong_products_8 = 0"'
run_bench "$cases/table_ideal.txt" && fail "a repeated cra_width passed"

stub 'echo "cra_width = 5"'
run_bench "$cases/table_ideal.txt" && fail "a missing wrong_products_8 passed"
expect_output $'cra_width_4 = 5\ncra_width_8 = 5\n' "missing figure"

for status in 2 3 4 5; do
  stub 'echo "cra_width = 5"; echo "wrong_products_8 = 0"; exit '"$status"
  run_bench "$cases/table_ideal.txt" && fail "a model run with status $status passed"
  [[ ! -s $work/out ]] || fail "a model run with status $status gave figures"
done

# STALE BINARY
# A model source newer than the binary sends the bench to cmake, which has nothing to build in the
# stand-in root, so the bench must fail rather than print the old binary's figures.
stub 'echo "cra_width = 5"; echo "wrong_products_8 = 0"'
mkdir -p "$work/root/model/src"
touch -d '+1 minute' "$work/root/model/src/array.cpp"
run_bench "$cases/table_ideal.txt" && fail "a binary older than its sources was used"
[[ ! -s $work/out ]] || fail "a stale binary gave figures"
rm -rf "$work/root/model"

if ((failures)); then
  echo "$failures failures" >&2
  exit 1
fi
echo "model bench tests passed"
