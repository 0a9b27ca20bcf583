#!/usr/bin/env bash
# D22, outside CI (make model-offset): the model against the two large-offset calibrations.
# Each test case in tests/cases/offset_*.patch widens one device of the input quad in a copy of the
# project (as tests/cal_offset.sh does for the whole calibration, make cal-offset); the model's
# block runs (bench model_blocks) then run on the copy at tt on the schematic (--schematic: the
# patch is to the schematic), so the model reads the patched op-amp's offset and levels. The two
# runs go side by side, one core each. Prints each case's model figures (final code and signed
# post-trim offset, from the bench's run log) beside the whole calibration's, when make cal-offset
# has left them in build/cal_offset; fails if a run fails or a figure is missing.
# Usage: tests/model_offset.sh [CASE ...]   (default: every tests/cases/offset_*.patch)
set -euo pipefail
ROOT=$(cd "$(dirname "$0")/.." && pwd)
cd "$ROOT"
cases=("$@")
[ ${#cases[@]} -gt 0 ] || cases=(tests/cases/offset_*.patch)
out=build/model_offset
pids=()
for c in "${cases[@]}"; do
  name=$(basename "$c" .patch)
  dir=$out/$name
  bash tests/case_copy.sh "$c" "$dir"
  ln -s "$ROOT/build/venv" "$dir/build/venv"
  ( cd "$dir" && signoff sim signoff/weld_zero.toml model_blocks --corner tt --samples 0 --schematic \
      > run.log 2>&1 ) &
  pids+=($!)
done
rc=0
for p in "${pids[@]}"; do wait "$p" || rc=1; done
for c in "${cases[@]}"; do
  name=$(basename "$c" .patch)
  echo "---- $name"
  log=$out/$name/build/signoff/weld_zero.sim.model_blocks/spec/model_blocks/tt/command.log
  [ -f "$log" ] || { echo "model_offset: $name: no run log $log" >&2; rc=1; continue; }
  grep -E '^info: (tt: untrimmed|model: nominal)' "$log" \
    || { echo "model_offset: $name: no model figures in $log" >&2; rc=1; continue; }
  cal=build/cal_offset/$name/build/signoff/weld_zero.sim.cal/spec/cal/tt/run.log
  if [ -f "$cal" ]; then
    echo "whole calibration (make cal-offset):"
    grep -E '^(vos_before_mv|code_final|vos_after_mv) = ' "$cal" || true
  else
    echo "(no whole calibration in build/cal_offset; doc/design_notes.rst holds the recorded one)"
  fi
done
exit $rc
