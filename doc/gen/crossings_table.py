"""Writes the crossings record's table (reStructuredText) from the run logs of `make crossings`.

    python3 doc/gen/crossings_table.py build/signoff/crossings build/signoff/crossings_step

Each folder is a `signoff sim --out` folder of bench/crossings.toml; its runs are
spec/BENCH/CORNER/run.log. A figure is the last line 'NAME = number' of a run's log (what signoff
reads). Each figure gets its limit where the specification or a block's brief has one: 'met' or
'MISSED' then, else 'reported'. A run without the figure reads 'no value' and counts as a miss.
The script fails (exit 1) when no run log is found at all, never silently.
"""
import re
import sys
from pathlib import Path

# bench, figure, lower limit, upper limit, where the limit comes from (None: reported only)
FIGURES = [
    ("startup", "i_ratio", 0.5, 2, "startup_current"),
    ("startup", "settle_us", None, 10, "bias_startup"),
    ("trim", "range_mv", 10, None, "trim_range"),
    ("trim", "monotonic", 1, None, "trim_monotonic"),
    ("trim", "logic_ok", 1, None, "trim bench: lines at the rails"),
    ("ac", "gain_db", 85, None, "dc_gain"),
    ("ac", "pm_deg", 55, None, "phase_margin"),
    ("ac", "ugb_mhz", 10, None, "ugb (stretch)"),
    ("cmp", "offset_mv", None, None, None),
    ("cmp", "hyst_mv", None, None, None),
    ("cmp", "tdec_ns", None, None, None),
    ("cmp", "tup_ns", None, None, None),
    ("dac", "monotonic", 1, None, "dac_monotonic"),
    ("dac", "i_ua", None, 50, "DAC brief: divider current"),
    ("dac", "settle_ns", None, 110, "wz_fars_dac: 0.1 u within 110 ns"),
    ("dac", "logic_ok", 1, None, "dac bench: lines at the rails"),
    ("upshift", "delay_ns", None, None, None),
    ("upshift", "istat_na", None, None, None),
    ("upshift", "flip_ok", 1, None, "upshift bench: flips both ways"),
    ("step", "slew_vus", None, None, None),
    ("step", "settle_us", None, None, None),
    ("step", "recover_us", None, None, None),
]
VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$")


def figures(log):
    """{name: value} from a run log, the last value of each name."""
    found = {}
    for line in log.read_text(errors="replace").splitlines():
        match = VALUE.match(line)
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                pass
    return found


def main(folders):
    runs = {}  # (bench, corner) -> {name: value}
    for folder in folders:
        for log in sorted(Path(folder).glob("spec/*/*/run.log")):
            runs[(log.parent.parent.name, log.parent.name)] = figures(log)
    if not runs:
        sys.exit(f"no run.log under {folders}: run `make crossings` first")
    order = ("tt", "ss_cold", "ff_hot", "ss_3v6_cold", "ff_3v0_hot", "ss_cold_rbcs", "ff_hot_rwcs")
    corners = sorted({corner for _, corner in runs}, key=lambda c: (order.index(c) if c in order else len(order), c))
    header = ["bench.figure", "limit"] + corners
    rows, misses = [], []
    for bench, name, low, high, source in FIGURES:
        if not any(b == bench for b, _ in runs):
            continue
        limit = "reported"
        if source:
            parts = ([f">= {low:g}"] if low is not None else []) + ([f"<= {high:g}"] if high is not None else [])
            limit = " and ".join(parts) + f" ({source})"
        cells = []
        for corner in corners:
            if (bench, corner) not in runs:
                cells.append("-")
                continue
            value = runs[(bench, corner)].get(name)
            if value is None:
                cells.append("no value")
                misses.append(f"{bench}.{name} at {corner}: no value")
                continue
            text = f"{value:.4g}"
            if source and ((low is not None and value < low) or (high is not None and value > high)):
                text += " MISSED"
                misses.append(f"{bench}.{name} at {corner}: {value:.4g} ({limit})")
            cells.append(text)
        rows.append([f"{bench}.{name}", limit] + cells)
    widths = [max(len(str(r[i])) for r in [header] + rows) for i in range(len(header))]
    rule = "  ".join("=" * w for w in widths)
    print(rule)
    print("  ".join(h.ljust(w) for h, w in zip(header, widths)))
    print(rule)
    for row in rows:
        print("  ".join(str(c).ljust(w) for c, w in zip(row, widths)))
    print(rule)
    print()
    for miss in misses:
        print(f"miss: {miss}")


if __name__ == "__main__":
    main(sys.argv[1:] or ["build/signoff/crossings", "build/signoff/crossings_step"])
