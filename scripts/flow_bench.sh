#!/usr/bin/env bash
# flow bench (command bench, no corners): runs the kit's stock OpenROAD flow ($FLOW_HOME, ORFS)
# on wz_sar from rtl/wz_sar.sv to a routed GDS with the project's configuration (flow/config.mk,
# flow/wz_sar.sdc), then reads its reports and prints (scripts/flow_figures.py)
#   violations = N       routing DRC (5_route_drc.rpt, with the router's last count), antenna
#                        nets (check_antennas after routing) and the kit's KLayout DRC markers
#                        (sg13g2_minimal) of every rule but the chip-level density ones
#   slack_slow_ns = X    worst setup-type or hold-type slack (setup, recovery, clock gating,
#   slack_fast_ns = Y    path delay; hold, removal) from OpenSTA on 6_final.odb with the flow's
#                        parasitics (6_final.spef), one corner's Liberty loaded (flow/sta_corner.tcl)
# and more figures: the parts of each, cells, area_um2, die_area_um2, and netlist_equal (1 when
# yosys proves the routed netlist 6_final.v the same logic as the netlist of scripts/synth_sar.sh,
# which the whole-circuit benches simulate: scripts/flow_equiv.sh), gates_failures and
# gates_reset_unknowns (the SAR's logic bench and reset test, scripts/sar_bench.sh, on 6_final.v).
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
rm -rf "$WORK" "$OUT/sta_slow" "$OUT/sta_fast" "$OUT/sar" "$OUT/equiv" "$OUT/gates" "$OUT/gates.txt"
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
run_make drc "$OUT/drc.log"

RES=$WORK/results/ihp-sg13g2/wz_sar/base
REP=$WORK/reports/ihp-sg13g2/wz_sar/base
LOG=$WORK/logs/ihp-sg13g2/wz_sar/base
for f in "$RES/6_final.odb" "$RES/6_final.spef" "$RES/6_final.v" "$RES/6_final.gds"; do
    [ -s "$f" ] || { echo "error: the flow left no $f" >&2; exit 2; }
done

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
bash scripts/synth_sar.sh "$OUT/sar" >"$OUT/synth_sar.log" 2>&1 || { cat "$OUT/synth_sar.log" >&2; exit 2; }
mkdir -p "$OUT/equiv"
set +e
bash scripts/flow_equiv.sh "$OUT/sar/wz_sar_synth.v" "$RES/6_final.v" "$OUT/equiv" >"$OUT/equiv/run.log" 2>&1
eq_rc=$?
set -e
case $eq_rc in
    0) equal=1 ;;
    1) equal=0; echo "warning: the routed netlist is not proven the same logic (log: $OUT/equiv/equiv.log)" >&2 ;;
    *) cat "$OUT/equiv/run.log" >&2; echo "error: the equivalence proof did not run" >&2; exit 2 ;;
esac

# the SAR's logic bench and reset test (Icarus, kit cell models) on the routed netlist
SAR_SOURCES=$RES/6_final.v SAR_BENCH_DIR=$OUT/gates bash scripts/sar_bench.sh >"$OUT/gates.txt" 2>"$OUT/gates.err" \
    || { cat "$OUT/gates.err" >&2; echo "error: the logic bench on 6_final.v did not run" >&2; exit 2; }

"$PY" scripts/flow_figures.py \
    --route-drc "$REP/5_route_drc.rpt" --route-log "$LOG/5_2_route.log" \
    --antenna-report "$REP/drt_antennas.log" \
    --klayout-drc "$REP/6_drc.lyrdb" \
    --metrics "$LOG/6_report.json" \
    --sta slow="$OUT/sta_slow" --sta fast="$OUT/sta_fast" \
    --netlist-equal "$equal" --gates "$OUT/gates.txt"
