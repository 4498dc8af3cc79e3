#!/usr/bin/env bash
set -uo pipefail

model=$1
cases=$2
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
failures=0

fail() {
  echo "FAIL: $*" >&2
  failures=$((failures + 1))
}

# value NAME FILE: the number printed as "NAME = value", exactly once
value() {
  local found
  found=$(grep -E "^$1 = -?[0-9]+$" "$2")
  [[ $(grep -c "^$1 = " "$2") == 1 && -n $found ]] && echo "${found##* }"
}

expect_figure() {
  local name=$1 expected=$2 file=$3 got
  got=$(value "$name" "$file") || { fail "$name missing or garbled in $file"; return; }
  [[ $got == "$expected" ]] || fail "$name = $got, expected $expected"
}

# expect_failure STATUS ARGS: elv_model ARGS exits with STATUS, a message on stderr and nothing on stdout
expect_failure() {
  local expected=$1 status
  shift
  "$model" "$@" >"$work/out" 2>"$work/err"
  status=$?
  [[ $status == "$expected" ]] || fail "elv_model $* exited $status, expected $expected"
  [[ -s $work/err ]] || fail "elv_model $* gave no message on stderr"
  [[ ! -s $work/out ]] || fail "elv_model $* wrote to stdout"
}

expect_refused() {
  expect_failure 2 "$@"
}

# run STATUS FILE ARGS: elv_model ARGS exits with STATUS and prints FILE
run() {
  local expected=$1 file=$2 status
  shift 2
  "$model" "$@" >"$file" 2>"$work/err"
  status=$?
  [[ $status == "$expected" ]] || fail "elv_model $* exited $status, expected $expected: $(cat "$work/err")"
}

# CRA WIDTHS
for bits in 4 8; do
  "$model" width "$bits" "$bits" >"$work/width" || fail "width $bits $bits exited non-zero"
  expect_figure cra_width $((2 * bits - 3)) "$work/width"
  expect_figure cra_lo 2 "$work/width"
  expect_figure cra_hi $((2 * bits - 2)) "$work/width"
  for weight in 0 1 $((2 * bits - 1)); do
    expect_figure "c${weight}_always_zero" 1 "$work/width"
  done
done

for shape in "4 8" "8 4"; do
  "$model" width $shape >"$work/width" || fail "width $shape exited non-zero"
  expect_figure cra_width 9 "$work/width"
done

# 1x1 has no carry, so its width 0 misses n+m-3 = -1 and must stop the build
"$model" width 1 1 >"$work/width" 2>"$work/err" && fail "width 1 1 passed"
grep -q -- "-1" "$work/err" && grep -q "width 0" "$work/err" || fail "width 1 1 did not print both numbers"

# PRODUCTS
"$model" check 8 >"$work/check" || fail "check 8 exited non-zero"
expect_figure wrong_products_8 0 "$work/check"
expect_figure pairs 65536 "$work/check"
"$model" check 4 >"$work/check" || fail "check 4 exited non-zero"
expect_figure wrong_products_4 0 "$work/check"

# LIMITS
"$model" width 10 10 >/dev/null || fail "width 10 10, at the search limit, was refused"
"$model" vectors 16 1 3 >"$work/wide" || fail "vectors 16 was refused"
[[ $(sed -n 3p "$work/wide") == "32769 65535 2147516415" ]] || fail "vectors 16 fixed pair is $(sed -n 3p "$work/wide")"
"$model" vectors 1 1 0 >"$work/narrow" || fail "vectors 1 was refused"
[[ $(sed -n 3p "$work/narrow") == "1 1 1" ]] || fail "vectors 1 fixed pair is $(sed -n 3p "$work/narrow")"
"$model" vectors 4 4294967295 1000000 >/dev/null || fail "largest SEED and COUNT were refused"

# REFUSALS
expect_refused
expect_refused multiply 4
expect_refused check
expect_refused check 0
expect_refused check 17
expect_refused check 11
expect_refused check x
expect_refused check 8x
expect_refused check -8
expect_refused check +8
expect_refused check ""
expect_refused check 99999999999999999999999
expect_refused check 8 8
expect_refused width 4
expect_refused width 0 4
expect_refused width 4 17
expect_refused width 10 11
expect_refused width 11 10
expect_refused vectors 4 20261222
expect_refused vectors 17 20261222 50
expect_refused vectors 4 4294967296 50
expect_refused vectors 4 seed 50
expect_refused vectors 4 20261222 1000001
expect_refused vectors 4 20261222 -1

expect_refused check 8 --table
expect_refused --table "$cases/table_ideal.txt" check 8
expect_refused check 8 --table "$cases/table_ideal.txt" --table "$cases/table_ideal.txt"
expect_refused check 8 --tables "$cases/table_ideal.txt"
expect_refused width 4 --table "$cases/table_ideal.txt"
expect_refused vectors 4 1 5 --table "$cases/table_ideal.txt"

# SLICE TABLES
for table in table_ideal table_shuffled; do
  for bits in 4 8; do
    run 0 "$work/width" width "$bits" "$bits" --table "$cases/$table.txt"
    expect_figure cra_width $((2 * bits - 3)) "$work/width"
  done
  run 0 "$work/check" check 8 --table "$cases/$table.txt"
  expect_figure wrong_products_8 0 "$work/check"
done
run 0 "$work/check" check --table "$cases/table_ideal.txt" 8
expect_figure wrong_products_8 0 "$work/check"

# CO=1 where KI=0 at SI=1 CI=0 A=0 KI=0 M=1 moves a carry to C(1) and breaks products
wrong=$cases/table_one_wrong.txt
run 1 "$work/width" width 4 4 --table "$wrong"
expect_figure cra_width 6 "$work/width"
expect_figure c1_always_zero 0 "$work/width"
grep -q "width 6 differs from n+m-3 = 5" "$work/err" || fail "width 4 4 with one wrong entry did not print both widths"
grep -q "SI=1 CI=0 A=0 KI=0 M=1 gives CO=1" "$work/err" || fail "the wrong entry was not named"
run 1 "$work/width" width 8 8 --table "$wrong"
expect_figure cra_width 14 "$work/width"
run 1 "$work/check" check 8 --table "$wrong"
expect_figure wrong_products_8 54634 "$work/check"
grep -q "first MD=2 MR=6 gives P=16, expected 12" "$work/err" || fail "check 8 with one wrong entry: $(cat "$work/err")"

# expect_table_refused TABLE WHERE: both commands refuse TABLE with a message naming WHERE
expect_table_refused() {
  local table=$1 where=$2
  for command in "width 8 8" "check 8"; do
    expect_failure 3 $command --table "$table"
    grep -qF "$where" "$work/err" || fail "elv_model $command --table $table said: $(cat "$work/err")"
  done
}

expect_table_refused "$cases/table_garbled.txt" "table_garbled.txt:24: 1 field"
expect_table_refused "$cases/table_short.txt" "table_short.txt:33: the file ends with 31 of 32 input states, SI=1 CI=1 A=1 KI=1 M=1 missing"
expect_table_refused "$cases/table_repeated.txt" "table_repeated.txt:12: SI=1 CI=0 A=1 KI=0 M=0 repeats line 8"
expect_table_refused "$cases/table_field.txt" "table_field.txt:20: KO is '2'"
expect_table_refused "$cases/table_seven_fields.txt" "table_seven_fields.txt:15: 7 fields"
expect_table_refused "$cases/table_nine_fields.txt" "table_nine_fields.txt:15: 9 fields"
expect_table_refused "$cases/table_empty.txt" "table_empty.txt: no data line"

for missing in "$cases/nokit_table.txt" "$cases"; do
  for command in "width 8 8" "check 8"; do
    expect_failure 4 $command --table "$missing"
    grep -qF "$missing" "$work/err" || fail "elv_model $command --table $missing did not name the file"
  done
done

# VECTORS
seed=$(<"$cases/seed.txt")
[[ $seed =~ ^[0-9]+$ ]] || fail "seed.txt holds '$seed'"
for bits in 4 8; do
  "$model" vectors "$bits" "$seed" 50 >"$work/pairs" || fail "vectors $bits exited non-zero"
  cmp -s "$work/pairs" "$cases/pairs_${bits}x${bits}.txt" || fail "vectors $bits $seed 50 differs from pairs_${bits}x${bits}.txt"
  [[ $(wc -l <"$work/pairs") == 53 ]] || fail "vectors $bits gave $(wc -l <"$work/pairs") lines"
  grep -q "^# Generated by elv_model vectors $bits $seed 50" <(head -n 1 "$work/pairs") || fail "vectors $bits header"
  tail -n +2 "$work/pairs" | while read -r md mr product; do
    [[ $product == $((md * mr)) && $md -lt $((1 << bits)) && $mr -lt $((1 << bits)) ]] || echo "$md $mr $product"
  done >"$work/bad"
  [[ ! -s $work/bad ]] || fail "vectors $bits has wrong lines: $(head -n 1 "$work/bad")"
done
[[ $(sed -n 2,3p "$cases/pairs_4x4.txt" | tr '\n' ' ') == "0 0 0 9 15 135 " ]] || fail "4x4 fixed pairs"
[[ $(sed -n 2,3p "$cases/pairs_8x8.txt" | tr '\n' ' ') == "0 0 0 129 255 32895 " ]] || fail "8x8 fixed pairs"

"$model" vectors 8 $((seed + 1)) 50 >"$work/other"
cmp -s "$work/other" "$cases/pairs_8x8.txt" && fail "another seed gave the same pairs"

# CENSUS
# The hand-worked pairs are compared line by line, averages included.
for pair in "9 15" "0 0" "15 5"; do
  read -r md mr <<<"$pair"
  expected=$cases/census_4x4_md${md}_mr${mr}.txt
  run 0 "$work/census" census 4 "$md" "$mr"
  diff <(grep -v '^#' "$expected") "$work/census" >"$work/diff" || fail "census 4 $pair differs from $expected: $(cat "$work/diff")"
done

# Every 4x4 pair counted alone must add up to the census of all of them.
run 0 "$work/census_all" census 4
for md in {0..15}; do
  for mr in {0..15}; do
    "$model" census 4 "$md" "$mr"
  done
done | awk -F' = ' '$1 !~ /_avg$/ && $1 != "md" && $1 != "mr" { sum[$1] += $2 }
  END { for (name in sum) print name " = " sum[name] }' | sort >"$work/census_sum"
grep -v '_avg = ' "$work/census_all" | sort | diff - "$work/census_sum" >"$work/diff" ||
  fail "the 256 single-pair censuses do not add up to census 4: $(cat "$work/diff")"

run 0 "$work/census" census 8
expect_figure pairs 65536 "$work/census"
expect_figure adding_rows 262144 "$work/census"
expect_figure bypassing_rows 262144 "$work/census"
expect_figure adding_slices 2097152 "$work/census"
expect_figure bypassing_slices 2097152 "$work/census"
grep -qx "adding_rows_avg = 4.000" "$work/census" || fail "census 8 does not give adding_rows_avg = 4.000"
states=0
for state in 000 001 010 011 100 101 110 111; do
  count=$(value "state_s$state" "$work/census") || { fail "state_s$state missing from census 8"; continue; }
  states=$((states + count))
done
[[ $states == 2097152 ]] || fail "the census 8 states add up to $states, not 2097152 adding slices"

run 0 "$work/census" census 10 1023 1023
expect_figure adding_slices 100 "$work/census"
expect_refused census
expect_refused census 11
expect_refused census 0
expect_refused census 4 9
expect_refused census 4 9 15 1
expect_refused census 4 16 15
expect_refused census 4 9 16
expect_refused census 4 -1 15
expect_refused census 4 9 x
expect_refused census 4 --table "$cases/table_ideal.txt"

# the parser itself must fail on a garbled line
printf 'cra_width = 5x\n' >"$work/garbled"
value cra_width "$work/garbled" >/dev/null && fail "garbled figure parsed"

if ((failures)); then
  echo "$failures failures" >&2
  exit 1
fi
echo "model command tests passed"
