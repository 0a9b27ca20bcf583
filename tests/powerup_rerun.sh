#!/usr/bin/env bash
# D26's fix shown on the conditions where the power-up stopped ngspice in the supply ramp: the same
# calibration with a 20 ns maximum step (the cal deck's tmax, through signoff's --at), one
# condition after another; folders build/signoff/powerup_20n/COND (tests/powerup_corners.sh's
# layout). Usage: bash tests/powerup_rerun.sh SAMPLES COND ...  (SAMPLES 0: nominal only; 2: also
# the two seeds)
set -u
cd "$(dirname "$0")/.."
samples=$1; shift
mkdir -p build/signoff/powerup_20n
for cond in "$@"; do
  start=$(date +%s)
  signoff sim bench/powerup.toml powerup --corner "$cond" --samples "$samples" -j 1 --at tmax=2e-8 \
    --out "build/signoff/powerup_20n/${cond}_s$samples" > "build/signoff/powerup_20n/${cond}_s$samples.log" 2>&1
  rc=$?
  echo "$cond samples=$samples rc=$rc wall_min=$(( ($(date +%s) - start + 30) / 60 ))" | tee -a build/signoff/powerup_20n/done.txt
done
