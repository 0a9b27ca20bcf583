#!/usr/bin/env bash
# D18, outside CI (make cal-offset): two whole-circuit calibrations at tt far from code 32.
# Each test case in tests/cases/offset_*.patch widens one device of the input quad in a copy of
# the project (never in the product), so that the untrimmed offset is about +8 or -8 mV; the cal
# bench then runs on the copy, on the schematic (--schematic: the patch is to the schematic, so a
# drawn core's extraction must not stand in for it). The two runs go side by side, one core each.
# Prints each case's figures and fails if a run fails, if a patch does not apply, or if the offset
# before trim is not at least 4 mV in magnitude (the case then did not do what it is for).
# Usage: tests/cal_offset.sh [CASE ...]   (default: every tests/cases/offset_*.patch)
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
  bash tests/case_copy.sh "$c" "$dir"
  mkdir -p "$dir/build/sar"
  cp build/sar/wz_sar.sp "$dir/build/sar/"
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
  # the deck's own figures, from its ngspice log in the copy's run folder
  figs=$out/$name/build/signoff/weld_zero.sim.cal/spec/cal/tt/run.log
  [ -f "$figs" ] || { echo "cal_offset: $name: no run log $figs" >&2; rc=1; continue; }
  grep -E '^(vos_before_mv|vos_after_mv|vos_after_abs_mv|code_final|done_us|timepoints) = ' "$figs" \
    || { echo "cal_offset: $name: no figures in $figs" >&2; rc=1; continue; }
  vb=$(sed -n 's/^vos_before_mv = *//p' "$figs" | head -1)
  if [ -z "$vb" ] || ! awk -v v="$vb" 'BEGIN{exit !(v >= 4 || v <= -4)}'; then
    echo "cal_offset: $name: offset before trim '$vb' mV is not at least 4 mV in magnitude" >&2
    rc=1
  fi
done
exit $rc
