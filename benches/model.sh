#!/usr/bin/env bash
set -euo pipefail

for variable in SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST PDK_ROOT; do
  [[ -n ${!variable:-} ]] || { echo "model.sh: $variable is not set" >&2; exit 1; }
done

build=build/cmake
model=$build/model/elv_model
kit=$PDK_ROOT/ihp-sg13g2
run=$SIGNOFF_DIR
table=$run/slice_table.txt

# MODEL BINARY
# Corners run this at once, so only one of them builds. A binary older than a model source is built
# again, because signoff can run without make after an edit.
stale() {
  [[ ! -x $model ]] || { [[ -d model ]] &&
    [[ -n $(find model -newer "$model" \( -name '*.cpp' -o -name '*.hpp' \) -print -quit) ]]; }
}
if stale; then
  mkdir -p "$build"
  exec 9>"$build/model.lock"
  flock 9
  if stale; then
    { [[ -f $build/CMakeCache.txt ]] || cmake -S . -B "$build"; cmake --build "$build" --target elv_model; } >&2
  fi
  exec 9>&-
fi

# DECK
# The stimulus is that of benches/bkfa.sp, read at every run, without its title and its stdcell include.
{
  echo "elv_bkfa slice table for the model bench, every SI, CI, A, KI and M"
  echo ".include $SIGNOFF_HEADER"
  echo ".include $SIGNOFF_NETLIST"
  echo ".include $kit/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
  sed -e 1d -e '/^\.include\s.*sg13g2_stdcell\.spice/Id' benches/bkfa.sp
} >"$run/slice_table.sp"

# NGSPICE INIT
# The kit's .spiceinit finds the OSDI models through $PDK, which can name another kit on this machine,
# and HOME is empty in CI. SPICE_USERINIT_DIR is read first, so the run folder gets an init of its own.
shopt -s nullglob
osdi_models=("$kit"/libs.tech/ngspice/osdi/*.osdi)
shopt -u nullglob
((${#osdi_models[@]})) || { echo "model.sh: no OSDI models under $kit/libs.tech/ngspice/osdi" >&2; exit 1; }
{
  echo "set num_threads=1"
  printf "osdi '%s'\n" "${osdi_models[@]}"
} >"$run/.spiceinit"

# SIMULATION
rm -f "$run/bkfa.dat" "$table"
log=$run/slice_table.log
if ! (cd "$run" && SPICE_USERINIT_DIR=$run OMP_NUM_THREADS=1 ngspice -b slice_table.sp) >"$log" 2>&1; then
  echo "model.sh: ngspice failed on $run/slice_table.sp:" >&2
  tail -n 20 "$log" >&2
  exit 1
fi
errors='^\s*(error|fatal)\b|^error:|timestep too small|interrupted due to error|unknown model type|unable to open|no such command'
if grep -Eiq "$errors" "$log"; then
  echo "model.sh: ngspice reported errors on $run/slice_table.sp:" >&2
  grep -Ei "$errors" "$log" | head -n 20 >&2
  exit 1
fi

# SLICE TABLE
python3 benches/slice_table.py "$run" >"$table" || { echo "model.sh: no slice table from $run/bkfa.dat" >&2; exit 1; }

# FIGURES
# The model exits 1 for a result that differs, which is a figure for its spec row, and above 1 when
# it can't compute one.
failed=0

# report NAME FIGURE ARGS: run the model on the table and print its FIGURE line as NAME
report() {
  local name=$1 figure=$2 output status=0 line
  shift 2
  output=$("$model" "$@" --table "$table") || status=$?
  if ((status > 1)); then
    echo "model.sh: elv_model $* --table $table failed with status $status" >&2
    failed=1
    return
  fi
  line=$(grep -E "^$figure = [0-9]+$" <<<"$output" || true)
  if [[ -z $line || $line == *$'\n'* ]]; then
    echo "model.sh: no single '$figure' line from elv_model $* --table $table" >&2
    failed=1
    return
  fi
  echo "$name = ${line##* }"
}

report cra_width_4 cra_width width 4 4
report cra_width_8 cra_width width 8 8
report wrong_products_8 wrong_products_8 check 8
exit $failed
