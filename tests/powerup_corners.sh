#!/usr/bin/env bash
# The power-up over the kit's process corners (D26, D32), outside CI: the whole calibration at each
# condition of bench/powerup.toml, the nominal and two fixed-seed mismatch draws each, one
# `signoff sim` a condition (its three runs one after another), POWERUP_JOBS conditions at a time
# (GNU xargs: SIGUSR1 to its pid adds one, SIGUSR2 takes one away). Each condition's folder is
# build/signoff/powerup/COND; doc/gen/powerup_table.py writes the record from them.
# Usage: bash tests/powerup_corners.sh [COND ...]   (default: every condition, in the file's order)
set -u
cd "$(dirname "$0")/.."
jobs=${POWERUP_JOBS:-3}
out=build/signoff/powerup
mkdir -p "$out"
if [ $# -gt 0 ]; then
  conds=("$@")
else
  mapfile -t conds < <(sed -n 's/^name = "\([a-z][a-z]_\(cold\|hot\)_3v[06]\)"$/\1/p' bench/powerup.toml)
fi
[ ${#conds[@]} -gt 0 ] || { echo "powerup_corners: no condition found in bench/powerup.toml" >&2; exit 2; }
run_one() {
  local cond=$1 start end
  start=$(date +%s)
  signoff sim bench/powerup.toml powerup --corner "$cond" --samples 2 -j 1 --out "build/signoff/powerup/$cond" \
    > "build/signoff/powerup/$cond.log" 2>&1
  local rc=$?
  end=$(date +%s)
  echo "$cond rc=$rc wall_min=$(( (end - start + 30) / 60 ))" | tee -a build/signoff/powerup/done.txt
}
export -f run_one
printf '%s\n' "${conds[@]}" | xargs -P "$jobs" -I{} bash -c 'run_one {}'
