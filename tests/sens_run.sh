#!/usr/bin/env bash
# weld-zero: the D34 sensitivity record (bench/sens.sp) at the three corners, outside CI.
# Each corner's run folder under build/sens/ gets the kit's model sections of that corner (the
# same as the sign-off's: MOS, RES, CAP), the corner's temperature and supplies, and the deck
# with its includes made absolute; one ngspice run a corner, one thread each, two at a time.
# Usage: bash tests/sens_run.sh [CORNER ...]   (tt ss_cold ff_hot by default)
set -euo pipefail
cd "$(dirname "$0")/.."
root=$(pwd)
: "${PDK_ROOT:?PDK_ROOT is not set}"
models="$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models"
corners=("$@"); [ ${#corners[@]} -gt 0 ] || corners=(tt ss_cold ff_hot)
run_one() {
  local c=$1 mos res temp vdd vddl
  case $c in
    tt)      mos=tt; res=typ; temp=27;  vdd=3.3; vddl=1.2 ;;
    ss_cold) mos=ss; res=wcs; temp=-40; vdd=3.0; vddl=1.08 ;;
    ff_hot)  mos=ff; res=bcs; temp=125; vdd=3.6; vddl=1.32 ;;
    *) echo "sens: unknown corner $c"; return 1 ;;
  esac
  local d="$root/build/sens/$c"
  mkdir -p "$d"
  {
    echo "weld-zero sens bench at $c (tests/sens_run.sh)"
    echo ".lib $models/cornerMOSlv.lib mos_$mos"
    echo ".lib $models/cornerMOShv.lib mos_$mos"
    echo ".lib $models/cornerRES.lib res_$res"
    echo ".lib $models/cornerCAP.lib cap_$res"
    echo ".option method=gear reltol=1e-4"
    echo ".temp $temp"
    echo ".param vdd=$vdd"
    echo ".param vddl=$vddl"
    tail -n +2 bench/sens.sp | sed "s#^\.include cells/#.include $root/cells/#; s#\$PDK_ROOT#$PDK_ROOT#"
  } > "$d/run.sp"
  for m in psp103 psp103_nqs r3_cmc mosvar; do echo "osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/$m.osdi"; done > "$d/.spiceinit"
  echo "set ng_nomodcheck" >> "$d/.spiceinit"
  (cd "$d" && ngspice -b run.sp > run.log 2>&1) || { echo "sens: $c: ngspice failed (build/sens/$c/run.log)"; return 1; }
  if grep -q "ERROR" "$d/run.log"; then grep "ERROR" "$d/run.log"; return 1; fi
  grep -c "^code " "$d/run.log" | grep -qx 3 || { echo "sens: $c: not all three codes ran"; return 1; }
  echo "== $c"; grep "^code \|^point \|^  currents\|^  input_margin" "$d/run.log"
}
rc=0; pids=()
for c in "${corners[@]}"; do
  run_one "$c" > "build/sens_$c.out" 2>&1 &
  pids+=($!)
  if [ ${#pids[@]} -ge 2 ]; then wait "${pids[0]}" || rc=1; pids=("${pids[@]:1}"); fi
done
for p in "${pids[@]}"; do wait "$p" || rc=1; done
for c in "${corners[@]}"; do cat "build/sens_$c.out"; done
exit $rc
