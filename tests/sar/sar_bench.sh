#!/usr/bin/env bash
# sar bench (command bench): runs the SAR's self-checking Icarus bench (tests/sar/tb_wz_sar.sv,
# against its reference model of the search) and its reset test (tests/sar/tb_wz_sar_reset.sv)
# from the project root, and prints
#   failures = N         (sar.failures)
#   reset_unknowns = N   (sar.reset_unknowns)
# It exits non-zero if a build or a simulation fails or an expected line is missing.
# SAR_SOURCES may name other Verilog files in place of rtl/wz_sar.sv (e.g. the synthesised
# netlist build/sar_synth/wz_sar_synth.v) to run the same benches on gates.
set -euo pipefail

ROOT=$(cd "$(dirname "$0")/../.." && pwd)
cd "$ROOT"
: "${PDK_ROOT:?PDK_ROOT is not set}"
KITV=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
OUT=${SAR_BENCH_DIR:-build/sar_bench}
SOURCES=${SAR_SOURCES:-rtl/wz_sar.sv}
mkdir -p "$OUT"

# The kit's cell models, less the zero-delay delay cell (tests/sar/kit_timing.v times it).
awk '/^module sg13g2_dlygate4sd3_1 /{skip=1} !skip{print} skip&&/^endmodule/{skip=0}' \
    "$KITV/sg13g2_stdcell.v" > "$OUT/kit_cells.v"
grep -q '^module sg13g2_lgcp_1 ' "$OUT/kit_cells.v" || { echo "error: kit cell models not found" >&2; exit 2; }
CELLS=("$OUT/kit_cells.v" "$KITV/sg13g2_udp.v" tests/sar/kit_timing.v)

# The kit models draw "sorry: ifnone" notes from Icarus; any other message is shown.
build() {  # build OUTFILE TOP FILES...
    local out=$1 top=$2; shift 2
    if ! iverilog -g2012 -gno-specify -s "$top" -o "$out" "$@" >"$out.log" 2>&1; then
        grep -v 'sorry: ifnone' "$out.log" >&2 || true
        echo "error: iverilog failed for $top" >&2
        exit 2
    fi
}
build "$OUT/tb.vvp"    tb_wz_sar       tests/sar/tb_wz_sar.sv       $SOURCES "${CELLS[@]}"
build "$OUT/reset.vvp" tb_wz_sar_reset tests/sar/tb_wz_sar_reset.sv $SOURCES "${CELLS[@]}"

vvp -n "$OUT/tb.vvp"    > "$OUT/tb.log"    2>&1 || { cat "$OUT/tb.log" >&2;    echo "error: tb_wz_sar did not run" >&2; exit 2; }
vvp -n "$OUT/reset.vvp" > "$OUT/reset.log" 2>&1 || { cat "$OUT/reset.log" >&2; echo "error: tb_wz_sar_reset did not run" >&2; exit 2; }

# exactly one "NAME = integer" line each, or the bench fails
pick() {  # pick NAME LOG
    local lines
    lines=$(grep -E "^$1 = [0-9]+\$" "$2" || true)
    if [ "$(printf '%s' "$lines" | grep -c .)" != 1 ]; then
        echo "error: no single '$1 = N' line in $2" >&2
        exit 2
    fi
    printf '%s\n' "${lines##* = }"
}
grep '^FAIL' "$OUT/tb.log" | head -20 >&2 || true
grep '^UNKNOWN' "$OUT/reset.log" | head -20 >&2 || true
runs=$(pick runs "$OUT/tb.log")
[ "$runs" -gt 0 ] || { echo "error: tb_wz_sar ran no search" >&2; exit 2; }
fails=$(pick failures "$OUT/tb.log")
samples=$(pick reset_samples "$OUT/reset.log")
[ "$samples" -gt 0 ] || { echo "error: the reset test took no sample" >&2; exit 2; }
unknowns=$(pick reset_unknowns "$OUT/reset.log")
echo "failures = $fails"
echo "reset_unknowns = $unknowns"
