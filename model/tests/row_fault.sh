#!/usr/bin/env bash
set -euo pipefail

source_dir=$1
cmake=$2
compiler=$3
patch_file=$source_dir/tests/faults/row_carry.patch
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

head -n 1 "$patch_file" | grep -q "^deliberate test bug" || { echo "FAIL: $patch_file is not marked as a deliberate test bug" >&2; exit 1; }

# FAULTED COPY
cp -r "$source_dir" "$work/model"
patch -s -p1 -d "$work/model" <"$patch_file"
"$cmake" -S "$work/model" -B "$work/build" -DBUILD_TESTING=OFF -DCMAKE_CXX_COMPILER="$compiler" >/dev/null
"$cmake" --build "$work/build" --target elv_model >/dev/null

# CHECK MUST CATCH IT
for bits in 4 8; do
  status=0
  "$work/build/elv_model" check "$bits" >"$work/check" 2>/dev/null || status=$?
  wrong=$(sed -n "s/^wrong_products_$bits = \([0-9][0-9]*\)$/\1/p" "$work/check")
  if [[ -z $wrong ]]; then
    echo "FAIL: faulted check $bits printed no wrong_products_$bits" >&2
    exit 1
  fi
  if [[ $status == 0 || $wrong == 0 ]]; then
    echo "FAIL: faulted check $bits passed (exit $status, $wrong wrong products)" >&2
    exit 1
  fi
  echo "faulted check $bits: $wrong wrong products, exit $status"
done
