#!/usr/bin/env bash
# Proves two gate-level netlists of wz_sar on sg13g2_stdcell the same logic with yosys:
#   GOLD  the netlist of rtl/synth_sar.sh (what the whole-circuit benches simulate)
#   GATE  the flow's routed netlist 6_final.v (buffers, resized cells, clock tree; no fillers)
# Cells take their functions from the kit's Liberty (flops with their asynchronous clear, as
# async2sync models them, on one clock), the clock gate from flow/lgcp_model.v. Registers and
# ports are paired by name (register names survive the flow), every wire that the tools name
# freely (_NN_, and cell-internal names after flattening) is left unpaired; equiv_simple and
# equiv_induct then prove every pair. Log: OUTDIR/equiv.log.
# Exit 0: proven; 1: the proof ran and some pair is not proven; 2: it could not run.
# Usage: flow/flow_equiv.sh GOLD.v GATE.v OUTDIR
set -uo pipefail
[ $# -eq 3 ] || { echo "usage: $0 GOLD.v GATE.v OUTDIR" >&2; exit 2; }
ROOT=$(cd "$(dirname "$0")/.." && pwd)
: "${PDK_ROOT:?PDK_ROOT is not set}"
LIB=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
for f in "$1" "$2" "$LIB"; do [ -s "$f" ] || { echo "error: no file $f" >&2; exit 2; }; done
mkdir -p "$3"
LOGF=$3/equiv.log
yosys -q -l "$LOGF" -p "
read_liberty -ignore_miss_func $LIB
read_verilog $ROOT/flow/lgcp_model.v
proc
read_verilog $1
rename wz_sar gold
read_verilog $2
rename wz_sar gate
hierarchy -check
flatten gold gate
splitnets gold gate
rename -hide gold/w:_*_ gate/w:_*_ gold/w:*.* gate/w:*.*
opt_clean gold gate
async2sync
equiv_make gold gate equiv
hierarchy -top equiv
equiv_simple -seq 5
equiv_induct -seq 5
equiv_status
" >/dev/null 2>&1
rc=$?
if [ $rc -ne 0 ]; then
    grep -m3 'ERROR' "$LOGF" >&2 || true
    echo "error: yosys failed (log: $LOGF)" >&2
    exit 2
fi
if grep -q '^  Equivalence successfully proven!' "$LOGF"; then
    grep -m1 -E '^  Of those cells' "$LOGF"
    echo "proven"
    exit 0
fi
if grep -q -E '^Found a total of [0-9]+ unproven' "$LOGF"; then
    grep -E '^  Unproven' "$LOGF" | head -20
    echo "not proven"
    exit 1
fi
echo "error: no verdict in $LOGF" >&2
exit 2
