#!/usr/bin/env bash
# flow bench (command bench, no corners): runs the kit's stock OpenROAD flow ($FLOW_HOME, ORFS)
# on wz_sar from rtl/wz_sar.sv to a routed GDS with the project's configuration (flow/config.mk,
# flow/wz_sar.sdc), then reads its reports and prints (flow/flow_figures.py)
#   violations = N       routing DRC (5_route_drc.rpt, with the router's last count), antenna
#                        nets (check_antennas after routing) and the markers of the kit's own
#                        KLayout DRC (run_drc.py: every rule and the antenna rules, the chip-level
#                        density rules aside) on 6_final.gds
#   slack_slow_ns = X    worst setup-type or hold-type slack (setup, recovery, clock gating,
#   slack_fast_ns = Y    path delay; hold, removal) from OpenSTA on 6_final.odb with the flow's
#                        parasitics (6_final.spef), one corner's Liberty loaded (flow/sta_corner.tcl)
# and more figures: the parts of each, electrical_slow and electrical_fast (slew, capacitance
# and fanout violations at each corner), cells, area_um2, die_area_um2, and netlist_equal (1 when
# yosys proves the routed netlist 6_final.v the same logic as the netlist of rtl/synth_sar.sh,
# which the whole-circuit benches simulate: flow/flow_equiv.sh), gates_failures and
# gates_reset_unknowns (the SAR's logic bench and reset test, tests/sar/sar_bench.sh, on 6_final.v).
# Works in $SIGNOFF_DIR if set, else build/flow; everything there is made afresh. Exits non-zero
# if a flow step, an STA run or a proof run fails or a report is missing or unread.
set -euo pipefail

ROOT=$(cd "$(dirname "$0")/.." && pwd)
cd "$ROOT"
: "${PDK_ROOT:?PDK_ROOT is not set}"
: "${FLOW_HOME:?FLOW_HOME is not set (the ORFS flow folder of the kit)}"
for tool in make yosys openroad klayout; do
    command -v "$tool" >/dev/null || { echo "error: $tool not found" >&2; exit 2; }
done
OUT=${SIGNOFF_DIR:-build/flow}
mkdir -p "$OUT"
OUT=$(cd "$OUT" && pwd)
WORK=$OUT/orfs
rm -rf "$WORK" "$OUT/kdrc" "$OUT/sta_slow" "$OUT/sta_fast" "$OUT/sar" "$OUT/equiv" "$OUT/gates" "$OUT/gates.txt"
PY=${PYTHON:-python3}
[ -x build/venv/bin/python ] && PY=build/venv/bin/python
export TMPDIR=${TMPDIR:-/tmp}
# two cores at most (ORFS's NUM_CORES sets OpenROAD's threads)
NUM_CORES=${FLOW_CORES:-2}

FLOWVARS=(DESIGN_CONFIG="$ROOT/flow/config.mk" WORK_HOME="$WORK" WZ_ROOT="$ROOT" NUM_CORES="$NUM_CORES")
run_make() {  # run_make TARGET LOG
    if ! make -C "$FLOW_HOME" "${FLOWVARS[@]}" "$1" >"$2" 2>&1; then
        tail -40 "$2" >&2
        echo "error: the flow's make $1 failed (log: $2)" >&2
        exit 2
    fi
}
run_make finish "$OUT/flow.log"

RES=$WORK/results/ihp-sg13g2/wz_sar/base
REP=$WORK/reports/ihp-sg13g2/wz_sar/base
LOG=$WORK/logs/ihp-sg13g2/wz_sar/base
for f in "$RES/6_final.odb" "$RES/6_final.spef" "$RES/6_final.v" "$RES/6_final.gds"; do
    [ -s "$f" ] || { echo "error: the flow left no $f" >&2; exit 2; }
done

# the kit's own KLayout DRC deck, all rules and its antenna rules, on two cores; its density rules
# (global density and 800 um windows) are the chip's, with its fill, and are left out
KDRC=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py
[ -f "$KDRC" ] || { echo "error: no $KDRC" >&2; exit 2; }
mkdir -p "$OUT/kdrc"
# exit 1 also for violations: the report database decides, and without one the run failed
"${PYTHON_EXE:-python3}" "$KDRC" --path="$RES/6_final.gds" --topcell=wz_sar --run_dir="$OUT/kdrc" --mp=2 \
    --no_density --antenna >"$OUT/kdrc.log" 2>&1 || true
mapfile -t LYRDB < <(find "$OUT/kdrc" -maxdepth 1 -name '*.lyrdb')
if [ ${#LYRDB[@]} -ne 1 ]; then
    tail -20 "$OUT/kdrc.log" >&2
    echo "error: the kit's DRC left ${#LYRDB[@]} report databases, not one (log: $OUT/kdrc.log)" >&2
    exit 2
fi

# OpenSTA at each corner, one Liberty loaded
LIBDIR=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
declare -A CORNER_LIB=([slow]=sg13g2_stdcell_slow_1p08V_125C.lib [fast]=sg13g2_stdcell_fast_1p32V_m40C.lib)
for c in slow fast; do
    mkdir -p "$OUT/sta_$c"
    if ! WZ_ODB=$RES/6_final.odb WZ_SPEF=$RES/6_final.spef WZ_LIB=$LIBDIR/${CORNER_LIB[$c]} \
         WZ_SDC=$ROOT/flow/wz_sar.sdc WZ_OUT=$OUT/sta_$c \
         openroad -no_init -no_splash -threads 1 -exit flow/sta_corner.tcl >"$OUT/sta_$c/sta.log" 2>&1; then
        tail -20 "$OUT/sta_$c/sta.log" >&2
        echo "error: OpenSTA at the $c corner failed" >&2
        exit 2
    fi
done

# the netlist that the whole-circuit benches simulate, made afresh from the same RTL, and the proof
bash rtl/synth_sar.sh "$OUT/sar" >"$OUT/synth_sar.log" 2>&1 || { cat "$OUT/synth_sar.log" >&2; exit 2; }
mkdir -p "$OUT/equiv"
set +e
bash flow/flow_equiv.sh "$OUT/sar/wz_sar_synth.v" "$RES/6_final.v" "$OUT/equiv" >"$OUT/equiv/run.log" 2>&1
eq_rc=$?
set -e
case $eq_rc in
    0) equal=1 ;;
    1) equal=0; echo "warning: the routed netlist is not proven the same logic (log: $OUT/equiv/equiv.log)" >&2 ;;
    *) cat "$OUT/equiv/run.log" >&2; echo "error: the equivalence proof did not run" >&2; exit 2 ;;
esac

# the SAR's logic bench and reset test (Icarus, kit cell models) on the routed netlist
SAR_SOURCES=$RES/6_final.v SAR_BENCH_DIR=$OUT/gates bash tests/sar/sar_bench.sh >"$OUT/gates.txt" 2>"$OUT/gates.err" \
    || { cat "$OUT/gates.err" >&2; echo "error: the logic bench on 6_final.v did not run" >&2; exit 2; }

"$PY" flow/flow_figures.py \
    --route-drc "$REP/5_route_drc.rpt" --route-log "$LOG/5_2_route.log" \
    --antenna-report "$REP/drt_antennas.log" \
    --klayout-drc "${LYRDB[0]}" \
    --metrics "$LOG/6_report.json" \
    --sta slow="$OUT/sta_slow" --sta fast="$OUT/sta_fast" \
    --netlist-equal "$equal" --gates "$OUT/gates.txt"
