#!/usr/bin/env bash
# D18, outside CI (make cal-offset): two whole-circuit calibrations at tt far from code 32.
# Each test case in tests/cases/offset_*.patch widens one device of the input quad in a copy of
# the project (never in the product), so that the untrimmed offset is about +8 or -8 mV; the cal
# bench then runs on the copy, on the schematic (--schematic: the patch is to the schematic, so a
# drawn core's extraction must not stand in for it). The two runs go side by side, one core each.
# Prints each case's figures and fails if a run fails, if a patch does not apply, or if the offset
# before trim is not at least 4 mV in magnitude (the case then did not do what it is for).
# Usage: scripts/cal_offset.sh [CASE ...]   (default: every tests/cases/offset_*.patch)
set -euo pipefail
ROOT=$(cd "$(dirname "$0")/.." && pwd)
cd "$ROOT"
cases=("$@")
[ ${#cases[@]} -gt 0 ] || cases=(tests/cases/offset_*.patch)
[ -f build/sar/wz_sar.sp ] || { echo "cal_offset: build/sar/wz_sar.sp is missing (make sar)" >&2; exit 2; }
out=build/cal_offset
pids=()
for c in "${cases[@]}"; do
  name=$(basename "$c" .patch)
  dir=$out/$name
  rm -rf "$dir"; mkdir -p "$dir/build/sar"
  git ls-files -z | xargs -0 cp --parents -t "$dir"
  cp build/sar/wz_sar.sp "$dir/build/sar/"
  patch -s -p1 -d "$dir" < "$c"
  ( cd "$dir" && signoff sim signoff/weld_zero.toml cal --corner tt --samples 0 --schematic \
      > run.log 2>&1 ) &
  pids+=($!)
done
rc=0
for p in "${pids[@]}"; do wait "$p" || rc=1; done
for c in "${cases[@]}"; do
  name=$(basename "$c" .patch)
  log=$out/$name/run.log
  echo "---- $name ($log)"
  # signoff sim prints the run's figures on one line: "cal tt: name=value, name=value, ..."
  line=$(grep -E '^cal tt: ' "$log" | tail -1 || true)
  [ -n "$line" ] || { echo "cal_offset: $name: no figures line in $log" >&2; rc=1; continue; }
  echo "$line"
  vb=$(grep -Eo 'vos_before_mv=[-+0-9.eE]+' <<<"$line" | sed 's/.*=//' || true)
  if [ -z "$vb" ] || ! awk -v v="$vb" 'BEGIN{exit !(v >= 4 || v <= -4)}'; then
    echo "cal_offset: $name: offset before trim '$vb' mV is not at least 4 mV in magnitude" >&2
    rc=1
  fi
done
exit $rc
